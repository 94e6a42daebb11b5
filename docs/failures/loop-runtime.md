# Loop bench: 100 reference cycles take longer than 30 minutes

Run: signoff sim signoff/hurdle.toml loop at tt, ss_hot and ff_cold, the three corners side by
side (2026-12-22, started 00:31 and 00:45 UTC, bench of commit 64590be).

Seen: the bench took 41.9, 40.7 and 41.6 minutes of wall time and 39.2, 38.0 and 40.9
core-minutes at tt, ss_hot and ff_cold, against the 30 minutes a corner that the simulation
budget sets (DR-15). The loop run alone, 100 reference cycles (about 402 ns) of the whole
deck at trap with a 3.33 ps ceiling, cost 4.94, 4.69 and 4.91 CPU-s a simulated ns; the block
runs for the model took about 4 minutes and the preparation run about 2.

Cause: almost all the time is the evaluation of the BSIM-CMG devices through OSDI, at about
4.2 Newton iterations a time point, for the deck's ~700 devices. The ceiling of 3.33 ps is
the frequency guideline of 50 steps a 6 GHz cycle, and the 100 cycles are the step window
that loop_step judges, with the lock proof in its last 50.

Tried: KLU, gear, a looser reltol and vntol, and saving only the vectors the bench reads;
none changed the cost measurably. The machine's load was 8 to 12 during the runs, so the
wall times hold some sharing.

Fix: the loop bench keeps its 100 cycles and its step. Its block runs for the model's
parameters go in a second thread beside its preparation and loop runs. The full CI run of
commit 6617fbb (2026-12-22) gave 27.6, 26.0 and 28.9 minutes at tt, ss_hot and ff_cold,
within 30 a corner, and the run of commit 1be488c before it 31.1 at ff_cold, so the margin is
small and moves with the machine's load. The two-run alternative (a behavioural settling run
and ten cycles on transistors) was not built.
