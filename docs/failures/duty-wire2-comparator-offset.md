# Duty sensor: a comparator offset at doubled wire loads and ss_hot

**Seen.** The unchopped sensor at wire = 2 and ss_hot (`make wire2 WIRE2_RUNS="duty:tt
duty:ss_hot duty:ff_cold"`, commit f874a39) read 53 and 57 % low by 1.45 and 1.57 points,
past duty_reading's 1.5, while the readings at and below 50 % stayed within 0.11 points.

**Cause.** benches/duty_wire.py runs the sensor at wire = 2 and ss_hot with one group of its
wire capacitors put back to wire = 1 at a time, at 43, 47, 53 and 57 %. Run on the unchopped
sensor of commit 72e65d0 (`python3 benches/duty_wire.py --corner ss_hot --jobs 6`,
2026-12-23 from 16:42 UTC, 2157 s of CPU), with every group at wire = 2 it gave the errors of
the make wire2 run exactly. The table gives the error in points with each group at wire = 1.

| group at wire = 1 | nets | 43 % | 47 % | 53 % | 57 % |
|---|---|---|---|---|---|
| none | | +0.02 | -0.10 | -1.45 | -1.57 |
| input stages | ENB, C1, C2, B | +0.02 | -0.10 | -0.67 | -1.57 |
| integrator and divider | X, M, F, DT, DB | +0.02 | -0.10 | -1.45 | -1.57 |
| comparator | TE, T, DP, DM, OP, OM | +0.02 | -0.10 | +0.11 | -0.01 |
| latch and feedback | QI, QB, QS, RS, FS | -0.76 | -0.10 | +0.11 | -0.01 |

The integrator does not move the error and the input stages barely do. The loss lies in the
comparator and the latch it drives. The latch's QI side also drives F's gate, so OP and OM
see unequal loads, and at ss_hot with the doubled capacitances on the comparator's and the
latch's nodes the regeneration ends in a systematic offset of a few millivolts. At 0.29 points
a millivolt that moves the balance point by a count or two above 50 %, where the count's
rounding already sat low.

**Fix.** The chopped comparator. Its output switches give the latch OM where it had OP for
half of each window, so the unequal loads swap sides with the input pair, and the offset
they cause cancels with the pair's own. The chopped sensor at wire = 2 and ss_hot (`signoff
sim signoff/hurdle.toml duty --corner ss_hot --at wire=2`, commit 93a8664, 2026-12-23 from
16:20 UTC, 1219 s of CPU) reads within 0.757
points over 40 to 60 %, with every flag right.
