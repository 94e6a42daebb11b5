# Logic bench: a reference stuck high still fed the model's pfd

**Run:** pytest tests/test_logic_bench.py (case test_stuck_high_misses_both_edges), 2026-12-21,
on the bench of commit fc145b4.

**Seen:** with REF stuck high, every later rising edge of the reference's grid was passed on as
an edge: the logic saw no change (REF was already high), but the model's pfd took each one as
a reference edge, so the loop kept its frequency after the reference was lost.

**Cause:** the reference source let through every edge to the stuck level, including those that
found REF already there.

**Fix:** only an edge that moves REF to the stuck level passes; every other edge counts as
missing (commit 0e7a10f). The stuck-high cases now let FB slow as the pump's DN pulls VCTRL;
their watchdog delays moved by up to 0.06 periods (LOCKED 1.50 to 1.56, ACQUIRE 1.53 to 1.58,
N = 24, logic bench), all still under 4.
