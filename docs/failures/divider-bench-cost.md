# Divider bench: its cost sits in the judged cycles

Run: benches/divider.py at tt, one ngspice run at a time, beside other benches on the same
eight cores (2026-12-23, 05:04 to 05:29 UTC, sources of commit c5daa6e); the same bench with
only the written vectors kept (05:28 to 05:56); single decks of the first run again with
ngspice's options or step ceiling changed (05:10 to 06:04).

Seen: 76 runs took 1489 CPU seconds for 3379 simulated ns. This table gives the cost of each
kind of run.

| runs | count | simulated ns | CPU s |
|---|---|---|---|
| window chains | 16 | 1400 | 800 |
| phase transfer | 1 | 1006 | 314 |
| band ramps | 32 | 632 | 192 |
| recordings | 16 | 103 | 96 |
| amplitude ramps | 8 | 175 | 60 |
| half-rate ramps | 2 | 60 | 21 |
| clock driver | 1 | 3 | 6 |

Every divider run steps at its ceiling (5,937 points in the first 30 ns of the phase-transfer
deck at 5.09 ps), with 3.9 Newton iterations a point and 94 % of the time in the devices'
load. The window conditions' judged cycles fill 1068 of the window runs' 1400 ns; with each
condition at its own ceiling they would still take 241,000 of the 337,000 time points. The
phase-transfer run is one 1 MHz period after 20 input cycles at 50 steps an input cycle,
197,514 points. The ramps run 138 of their 867 ns after the lock is lost.

Tried:
- Only the written vectors kept: the 76 waveforms equal bit for bit, every figure equal, the
  largest ngspice 61 MB against 496 MB. Three pairs of the band-8 window deck run side by
  side took 48.9, 52.9 and 54.9 CPU s with every vector and 55.2, 56.3 and 50.9 with two, so
  the CPU time did not move beyond the load's spread.
- reltol 2e-3, vntol 1e-5 and abstol 1e-10: 12 % fewer Newton iterations, but pm_ratio moved
  from 0.4994 to 0.5034; abstol 1e-10 alone moved it to 0.5014. At half the step ceiling
  (2.55 ps) it read 0.49995, its fit's residual 0.00006 rad against 0.00066.
- The band-15 window run at 8.7 ps (50 steps of its fastest input) stopped with "timestep too
  small" on xilfd.ngd at 14.02 ns, and again with itl4 = 100.

Cause: the judged cycles that the specification sets, at 50 steps an input cycle and the
divider's 5.1 ps ceiling, hold most of the cost. The phase-transfer period, the window
conditions' judged cycles at their own ceilings and the ramps up to their lock losses come
to about 1200 of the 1489 CPU s.

Fix: the bench keeps only the vectors it writes and takes its workers from the cores
present (a quarter of them, at most three). Its CPU time stays about 25 minutes a corner.
