# Duty bench: cost of the logic's window

**Seen.** The duty bench was planned at about 10 CPU minutes and 4 minutes of wall time a
corner, three ngspice runs at a time. Its first version (gear at 4 ps; tt, 2026-12-22 21:04
UTC, before the leaf's first commit) took 873 s of CPU and 366 s of wall time. Trap at 6 ps
took 780 s and 328 s at tt and 889 s and 353 s at ss_hot (21:20 to 21:32 UTC), but at
ff_cold six of the seven reading runs stopped with "timestep too small" and ran again with
gear at 4 ps: 1337 s and 483 s. The committed bench (gear at 4 ps, commit 8dfd4c6, from 21:49
UTC, with other jobs on the machine) took 1088 s and 452 s at tt, 1163 s and 470 s at ss_hot
and 1086 s and 451 s at ff_cold; at commit 91411de (from 22:36 UTC) it took 887 s and 367 s,
856 s and 353 s, and 917 s and 381 s.

**Cause.** Each reading simulates 131 REF cycles (524 ns) of 6 GHz edges through outbuf and
the sensor's 36 devices. ngspice takes about 250 steps a nanosecond, and each step costs
about 0.8 ms of CPU for the 44 BSIM-CMG devices, so a reading costs 100 to 170 s. Seven
readings on three workers take three rounds. No cheaper step held at every corner: trap at
5 and 6 ps and gear at 5 ps stopped at ff_cold, and trap at 8 ps moved B's mean by 0.4 points.

**Fix.** None within the budget. A bench window shorter than the logic's was not taken: one
count of a 64-cycle window is 1.56 points, more than the reading row's limit of 1.5. The
bench keeps the logic's 128 cycles and leaves the readings not yet begun once a reading is
more than 10 points off, so a planted fault that breaks the loop costs about one round.
