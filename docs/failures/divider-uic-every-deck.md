# Divider bench: decks started from 0 V stopped at ff_cold

Run: signoff sim signoff/hurdle.toml divider --corner ff_cold --out
build/signoff/sim_divider2_ff_cold (2026-12-22, 01:30 to 01:52, sources of commit d8b858f),
stopped by hand once the failures were seen; the failed deck again alone (01:50 to 01:53).

Seen: with every divider deck started from 0 V (uic, supply ramped, no operating point
searched), ten of the 32 band ramps stopped with "timestep too small" on the divider's node
ngd, at their step ceiling and again at half of it. Five of them (band codes 11 to 15, input
5 % slow) stopped 17 ps after the injection began (0.617 ns), after singular-matrix warnings
on the thermal node of a mux stand-in gate device. In the run before (commit 7a07b6c, the
same decks from 0 V after the first one failed its operating point), four runs stopped once
and passed at half the ceiling. The deck of band code 13 that had stopped at 0.617 ns, run
again alone, in a copy of its folder and in the same way as the bench runs it, passed 30 ns
without a warning.

Cause: not found. The same deck stops in one run and passes in another, so the stopping
depends on more than the deck's text; the 0 V start makes it far more frequent at ff_cold.

Tried: the decks searching for their operating point again, and starting from 0 V only after
one had failed (commit 8bd8c74). At ff_cold that bench stopped at its first run, the clock
driver's delay, whose operating point failed with "timestep too small" at the initial time
point on the divider's node ngd (signoff sim divider at ff_cold, 2026-12-22 02:27 to 02:40,
in a clean clone of commit f1e1ed0), so it was taken back.

Fix: every divider deck keeps its 0 V start, and a run that stops at half its step ceiling
runs once more at a quarter of it, so that one more stop does not end the bench. In the full
signoff run of 2026-12-22 (CI from a clean clone of commit 689a8a2, which had the 0 V start
without the quarter step) 29 runs at ff_cold stopped once and all passed at half the
ceiling, and every divider row was met there.
