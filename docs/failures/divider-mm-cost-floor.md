# Divider mismatch bench: its time steps are its judged cycles

Run: benches/divider_mm.py at tt with one ngspice run at a time (2026-12-23, 05:05 to
05:48 UTC, sources of commit c5daa6e); a 12 ns cut of its deck mm_mm00_c12 run alone with
`rusage all` and with other solver settings; the settling read again from the same run's
waveforms.

Seen: the 64 draw runs took 2549 s of CPU for 6701.5 simulated ns, and the 16 recordings
42 s, 43.2 CPU minutes in all, with every condition locked (drift at most 0.0015 of a
cycle). Each run took the time points that its step ceiling sets: 24,163, 24,074, 24,019
and 31,952 on average for the runs from band codes 0, 4, 8 and 12, against 24,105, 24,019,
23,922 and 31,868 from the ceilings alone. In the cut deck 2.83 of 3.03 s went to device
loads, at 3.6 Newton iterations a time point. The sparse solver's choice (KLU) changed
nothing, and reltol = 5e-3 with vntol = 1e-5 took 7 % off.

The table below gives the largest drift of each shorter settling, read from the same
waveforms over the 20 output cycles that would then be judged.

| settling before the 20 judged cycles | output cycles | largest drift over 16 draws |
|---|---|---|
| after the free start, 10 now | 10, 8, 6, 4 | 0.0013, 0.0030, 0.0070, 0.0158 |
| after a move, 2 now | 2, 1, 0 | 0.0015, 0.0036, 0.0066 |

Cause: the 20 judged output cycles of 32 conditions at 50 steps an input cycle (5.1 ps at
most) are 80,000 of the 104,000 time steps of a draw, and the 86 devices of the ilfd and
HALF's loads set the cost of each step. Chaining more codes a run saves at most 3 % of the
steps (the ceiling then follows the fastest input of a longer run), and one settling cycle
less after each move and two less after the start save under 5 % while the drift rises to
a third of its limit.

Fix: none. The bench keeps its settling and its four runs a draw. Run again with two
ngspice runs at a time and only HALF kept in memory (05:53 to 06:18 UTC, with more load on
the machine), it printed the same figures to the last digit and took 2958 s of CPU.
