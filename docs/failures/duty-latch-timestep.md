# Duty sensor: reading runs stopped at the latch

**Seen.** First cut of the sensor with wire loads on the input's nets only. Reading runs
(outbuf, the sensor, 43 %, tt, gear at 4 ps and trap at 4 ps, 2026-12-22 about 21:00 UTC,
before the leaf's first commit) stopped with "timestep too small" at 53.15 and 117.15 ns,
each about 50 ps after a rising edge of CK, while the SR latch switched; QI rose 33 mV above
VDD in the last steps before the stop. The same run passed at 3 ps.

**Cause.** The comparator's and the latch's internal nets (T, DP, DM, QI, QB and the stack
nodes) carried only their devices' capacitance, so the cross-coupled pairs switched in about a
picosecond, stiffer than a 4 ps step can follow.

**Fix.** Every internal net of the leaf carries its wire load, as in the other leaves. The
runs then passed at 4, 5 and 6 ps with gear and at 4 ps with trap. The bench still runs a
reading again at 3 ps if a run stops.
