# vco bench: FULL's crossings scattered at 50 steps a cycle

Runs: trial decks of the vco bench's one-run-a-band form at tt, 2026-12-22 04:38 to 04:42 UTC
(build/run/vco_proto), band codes 0 and 15 with VCTRL stepped through 0.2, 0.5 and 0.8 VDD.

Seen: at a step ceiling of a fiftieth of the band's fastest cycle (7.8 ps at band 15),
FULL's successive periods at 0.8 VDD read 427.44, 426.04, 425.93, 425.88, 426.91 ps, while P0's
alternated cleanly between 426.45 and 425.71 ps (the divider lengthens every other cycle). At
a hundredth of the cycle FULL's periods alternated as P0's do, within 0.1 ps. The mean
frequency moved by 0.1 % between the two ceilings, as trap's step error predicts (design
failure 'vco bench: gear steps read the ring slow').

Cause: FULL's edges (about 15 ps) got two or three time points at that step, and the crossing
interpolated between them moved by up to a picosecond; P0, the ring's own node, swings
slowly enough to be read at that step.

Fix: the bench reads each frequency from P0, crossing the middle of its swing, and prints
FULL's frequency over the same cycles against it (full_p0_ppm_worst, 379 ppm at tt) and FULL's
duty cycle as before. The ceiling stays at 50 steps a cycle of the band's fastest level, where
the bench reads about 0.1 % slow.
