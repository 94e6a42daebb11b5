# Duty sensor: threshold mismatch moves the reading by several points

**Seen.** benches/duty_mm.py draws DELVTRAND on every device of the sensor (16 seeded draws,
sigma sigvt1 / sqrt(fins), sigvt1 = 25 mV) and reads 45 and 55 % at tt against the true duty
cycle. The sensor as first built, with an unchopped comparator (commit 72e65d0, `python3
benches/duty_mm.py --corner tt --jobs 3`, 2026-12-23 from 16:19 UTC, 3424 s of CPU), read
up to 12.97 points off (draw dm08), and 10 of the 16 draws more than 1.5 points off. The
signed error spread by 4.05 points (one sigma) at 45 % and 3.96 at 55 %, with means of -0.42
and -0.41.

**Cause.** The loop holds the integrating node at the comparator's threshold, so the pair's
offset enters the reading as 2 Voff / VDD, 0.29 points a millivolt. The 8-fin pair alone
spreads the offset by about 12.5 mV, 3.6 points, and the rest of the comparator adds to it.

**Attempt 1: chop the comparator.** Switches swap the pair's inputs and the latch's inputs
for half of every window, so the offset moves the balance point one way for 64 decisions
and the other way for 64, and cancels in the count (commit 108cbef). Run as `python3
benches/duty_mm.py --corner tt --jobs 4` (commit 93a8664, 2026-12-23 from 16:19 UTC, 5433 s of
CPU), the worst
error fell to 2.03 points (dm14) and the spread to 0.99 and 1.08 points at 45 and 55 %, with
means of -0.13 and -0.17. Three draws still read more than 1.5 points off: dm08 and dm13 by
1.88, dm14 by 2.03.

The same three draws, run with their offsets kept on one part of the sensor at a time
(`--part`, 2026-12-23 from 16:46 UTC), show where the rest comes from. Without mismatch the
sensor counts 57 at 45 % and 70 at 55 %, 0.47 and 0.31 points low, since 0.45 and 0.55 of 128
are 57.6 and 70.4. The table gives each draw's counts away from those.

| offsets on | dm08 at 45 / 55 % | dm13 at 45 / 55 % | dm14 at 45 / 55 % |
|---|---|---|---|
| every device | -1 / -2 | -1 / -2 | -2 / -1 |
| input stages | 0 / 0 | -1 / -1 | 0 / 0 |
| divider | 0 / 0 | 0 / 0 | 0 / 0 |
| comparator | +1 / -1 | 0 / 0 | +1 / 0 |
| chopper | -1 / -1 | 0 / -1 | 0 / 0 |
| latch and feedback | 0 / 0 | 0 / 0 | 0 / 0 |

No part alone takes a draw past the limit. The input stages' pulse-width skew, which no
comparator chop can cancel, the chopper's own switches and what is left of the comparator's
offset after chopping each move the count by about one, and a count lost on top of the 0.47
points of rounding at 45 % already makes 1.25 points. The residual spread is near one point,
about 3 mV at the comparator's input.

**Attempt 2: every finger of the signal path doubled.** The input inverters, the comparator
(pair, tail, its enable, cross-coupled pairs and resets) and the chopper's eight switches
were each given twice their fingers, so each threshold's sigma falls by the square root of
two. The same 16 draws (`python3 benches/duty_mm.py --corner tt --jobs 4` on a copy of the
netlist so scaled, 2026-12-23 from 17:01 UTC, 5702 s of CPU) read up to 2.03 points off
(dm00 and dm13), with a spread of 0.97 and 0.79 points, and three draws failed.

**Attempt 3: four times the fingers.** The same 32 devices at four times their fingers
(same run setup and time, 5729 s of CPU) read within 1.25 points at every draw, a spread of
0.73 and 0.64 points, no draw failing. Built into the schematic on top of commit 93a8664 and
run as `python3 benches/duty.py --corner C` at the three corners side by side (2026-12-23
from about 17:41 UTC), this sensor read within 0.751 points at tt and 0.681 at ss_hot with
every flag right, at 11.7 uW against 5.5. At ff_cold the bench stopped: ngspice found no time step at outbuf's first node
in the reading at 40 %, at 4 ps and again at 3 ps, and the unit deck duty_start stopped there
at 30 ns at 2, 3 and 4 ps (`python3 -m hurdle.spice benches/unit/duty_start.sp --corner
ff_cold`, about 17:50 UTC). With the input inverters at their first size and the rest at four
times, duty_start stopped at ff_cold in its operating point, at the same node; with the input
inverters at twice their size and the rest at four times, it ran. The stops come from the
solver rather than from the circuit, but a sensor whose bench cannot run at a corner is not
kept, and the design stays at attempt 1 with its best figure of 2.03 points.

**Next.** The sizing of attempt 3 with the input inverters at twice their first size is the
candidate: it ran duty_start at ff_cold, and its mismatch run and its duty bench at the three
corners come first. A second cure for the residual is a window of 256 decisions, averaging
two chopped windows of 128, which halves the count's step.
