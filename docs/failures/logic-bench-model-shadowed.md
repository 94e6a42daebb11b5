# Logic bench: the model package shadowed under signoff's fault run

**Run:** signoff run signoff/hurdle.toml --only faults (out build/signoff/logic_faults),
2026-12-21, commit 1be4611.

**Seen:** both the clean and the patched runs of bench logic exited 1: "cannot import name
'blocks' from partially initialized module 'model' (benches/model.py)".

**Cause:** the cocotb runner hands the simulator's Python the path of the calling process,
which starts with benches/; once the model bench's script benches/model.py existed, it came
before the model package of the project's root.

**Fix:** benches/logic.py puts the project's root and tests/logic first and leaves benches/ out
of the simulator's path, and the plant puts the root first again (commit a029802).

**Mended at its cause:** the model bench's script is now benches/model_bench.py, so no file of
benches/ carries the package's name, and the stand-in import that the script had grown for
the same reason is gone.
