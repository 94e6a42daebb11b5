# Hurdle: duty-cycle sensor

## 1. Function

The output multiplexer's glitch row holds only while CLKOUT's duty cycle stays within 45 to
55 % at 6 GHz. The duty-cycle sensor reads that duty cycle over 40 to 60 %, and the clock
monitor's logic flags a reading outside 45 to 55 %. The sensor is the leaf `duty`
(xschem/duty.sch), clocked by REF; the readout is duty_count in the control logic.

| pin | dir | function |
|---|---|---|
| VDD, VSS | supply | 0.7 V +- 5 % |
| CLK | in | CLKOUT, 4 to 6 GHz; its only load in the sensor is a 2-fin inverter |
| CK | in | REF, 250 MHz |
| EN | in | high: the sensor runs; low: parked, no static current |
| CH | in | chop: high swaps the comparator's inputs and outputs; changed on CK's falling edge |
| Q | out | one bit a REF cycle, changed about 0.1 ns after CK's rising edge; low while parked |

## 2. Circuit

The sensor is a first-order charge-balancing loop. B follows CLK through two inverters and
drives R1 into the integrating node X, which CX holds to VSS. F, the inverse of the decision
Q, drives R2 into X. At each rising edge of CK a StrongARM comparator compares X with M, made
at VDD/2 by two equal resistors, and an SR latch holds the decision for the cycle. With R1 =
R2 the charge into X balances when

    mean(B) + mean(F) = 2 mean(X),   so   mean(Q) = D - 2 (mean(X) - VDD/2) / VDD

where D is B's duty cycle. The loop keeps X at M, so the count of ones over a window reads
D. B, F and M all scale with VDD, so the reading does not depend on the supply. The bias
block's VREF is not used: it sits about 10 mV from VDD/2 at ss_hot and ff_cold, which would
read as 3 points.

Each device's size and its reason stand beside it in the schematic; the table below
collects them.

| part | size | reason |
|---|---|---|
| first inverter | 2 p and 2 n fins | the only load on CLKOUT besides its wire |
| second inverter | 4 p and 4 n fins | the first stage's p/n ratio, so each CLK edge passes one p and one n pull and stage 2 undoes stage 1's skew at every corner; twice the fins for its lighter load |
| gate on B | 2 + 2 fins, transmission gate | a few kilo-ohms in series with R1; opens B while parked |
| R1, R2 | 1 M each, times rscale | the drivers' resistances and their high-low difference stay under 0.1 % of them |
| CX | 400 fF, times cscale | RC = 400 ns: X moves 2.8 to 4.2 mV a REF cycle, so the loop's leak stays under 0.43 points |
| divider | 2 x 200 k; 16 p fins always on at the top, a 12 n fin switch at the foot | the two devices' resistances match, so M sits within 0.05 mV of VDD/2; 1.75 uA while on |
| CM | 400 fF, equal to CX | the comparator's kick moves M as it moves X |
| comparator | input pair 8 fins each, tail 8 fins, tail enable 16 fins | decides within 0.1 ns at a few millivolts |
| latch, F, Q | NAND latch; F = NAND(QI, EN); Q = NOT F | F and Q held high and low while parked |
| input chopper | four transmission gates of 2 + 2 fins | X and M reach the pair's gates through a few kilo-ohms, so the kick settles within picoseconds; each gate sees one equal switch in either position |
| output chopper | four transmission gates of 1 + 1 fins | OP and OM each load two equal switches; the latch's 3 fins of gate follow within picoseconds |
| chop delay | 100 k times rscale, 4 fF times cscale, two 1-fin inverters | CH reaches the switches about 0.3 ns after CK's falling edge, once OP and OM have reset, and long before the next decision |

The comparator's threshold offset shifts X's balance point, and the reading with it, by
2 Voff / VDD, 0.29 points a millivolt. At the specification's sigvt1 of 25 mV the 8-fin pair
alone spreads the offset by about 12.5 mV, 3.6 points, one sigma. The sensor therefore chops
the comparator. While CH is high, switches give the pair M where it had X and X where it had
M, and give the latch OM where it had OP and OP where it had OM. The decision keeps its sense,
but the offset now moves the balance point the other way. The logic holds CH high for half of
every window, so X sits at M - Voff for 64 decisions and at M + Voff for 64, and the window's
count holds the two equally. Over any whole window of the periodic pattern X starts and ends
in the same state, so the charge balance above gives the reading with the offset cancelled.
What is left grows as the offset squared. X crosses from one balance point to the other at
slopes set by D and by 1 - D, unequal away from 50 %, so the two crossings take unequal times
and shift mean(X) by about 0.04 points at 12.5 mV and 45 %, and 0.36 points at 37.5 mV.

CH changes on CK's falling edge and reaches the switches through an RC delay of about 0.3 ns.
Had the output switches moved while one of OP and OM was still low, the latch would have taken
the other decision; by 0.3 ns both have reset high, so the switches only exchange two high
levels and the latch holds. The input switches move during the reset phase too, 1.7 ns before
the next decision.

Besides the window's one count, the input stages set most of the reading's error. R1 takes
B's area, while CLKOUT's duty
cycle is defined at its VDD/2 crossings. The unit deck duty_input, with X held at VDD/2 as
the loop holds it, puts B's mean within -0.17 to +0.10 points of CLK's duty cycle over 40, 50
and 60 % at tt, ss_hot and ff_cold. A first cut with a NAND in the second stage read 0.9 to
1.2 points high (failure note 'Duty sensor: the first input stages read 1 point high').

The 6 GHz ripple on X is under 0.1 mV, far below a few millivolts, since X's time constant is
set by the loop's leak rather than by the ripple. The loop's currents fall as X rises, so the
integrator leaks, and a reading can lock onto a nearby ratio by up to the step that X takes
in one REF cycle. The loop's ideal model in benches/duty.py (model_ones and leak_error, over
201 duty cycles from 40 to 60 % and 4096 decisions, run on 2026-12-22 at 22:10 UTC) gives the
largest leak error as 1.9 points at RC = 100 ns, 0.90 at 200 ns, 0.43 at 400 ns and 0.20 at
800 ns. 400 ns keeps the leak well under one count of the
window while X still settles within the first window after the enable.

EN low parks the sensor. The transmission gate opens B, the divider's foot opens, the
comparator's tail is off and F is held high, so X and M rise to VDD and no path carries static
current. Only the two input inverters still toggle with CLK. After EN rises, Q stays 1 until X
has fallen to M, RC/2 ln 3 at 50 %, and M settles to 0.1 mV in eight of its 40 ns time
constants, 420 ns at the slow corner. The readout drops its first window of 512 ns for both.

The unit deck duty_start parks the sensor with CLK still, then running at 60 %, and raises EN
at 60 ns. Its figures at each corner are below.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| supply while parked, CLK still (nW) | 0.97 | 14.02 | 0.46 |
| supply while parked, CLK at 6 GHz (uW) | 2.96 | 2.67 | 3.49 |
| highest Q while parked (mV) | 0.004 | 0.013 | 0.002 |
| X while parked (mV) | 699.9 | 662.2 | 735.0 |
| EN's rise to Q's first low (ns) | 265 | 333 | 201 |
| M minus VDD/2 at 533 to 541 ns (mV) | -0.010 | -0.041 | +0.019 |

The runs were `python3 -m hurdle.spice benches/unit/duty_start.sp --corner C` on 2026-12-22
at 22:29 UTC, and duty_input's at 22:33 UTC, with the leaf of commit 91411de. The parked
current is leakage, 14 nW at 125 C; with CLK running, the two input inverters draw about
3 uW. The slowest start, 333 ns at ss_hot, lies inside the dropped window.

## 3. Readout

duty_count (rtl/duty_count.sv, REF domain) counts Q over windows of 128 REF cycles. It takes
Q on REF's falling edge, 2 ns from the sensor's decision on the rising edge, so Q needs no
synchroniser and the flow times it as an input with 2 ns of setup and hold. One count is 0.78
points of duty cycle. A count of 58 to 70 (45.3 to 54.7 %) is in band: 0.45 x 128 = 57.6 and
0.55 x 128 = 70.4.

The registers hold the reading. MODE bit 2 turns the sensor on. DUTY (0x1C, read-only) gives
the last count in bits 7:0, valid in bit 8 and out of band in bit 9; it reaches the register
clock through two flops and is taken once two samples agree. FLAGS bit 7 is set while a valid
reading is out of band and clears on a write of one. The logic bench's case duty_readout
drives duty_q with patterns of 51, 56, 57, 58, 59, 64, 69, 70, 71, 72 and 77 ones in 128
and checks each count, the band bit, the flag and the enable.

## 4. Rows

The project holds the sensor to two rows of its own at every corner.

| row | figure | limit | reason |
|---|---|---|---|
| duty_reading | duty.error_pct | <= 1.5 points | the largest difference between reading and true duty cycle over the tested duty cycles; one count is 0.78 points, so 1.5 points leaves 0.7 for the circuit, and a reading 1.5 points off still flags right at 2 points from the band's edges |
| duty_flag | duty.flag_errors | 0 | the flag, from each count with the logic's thresholds, is raised at 40, 43, 57 and 60 % and clear at 47, 50 and 53 % |

## 5. Bench

benches/duty.py runs the leaf as CLKOUT drives it: an ideal 6 GHz pulse source with 10 ps
edges into outbuf, which drives cload, its wire and the sensor's CLK. REF comes from an ideal
250 MHz source with 20 ps edges, EN is high. The source's high time is set so that CLK's duty
cycle lands on 40, 43, 47, 50, 53, 57 and 60 %: a first run measures outbuf's widening of a
50 % pulse, and each duty cycle's own run measures CLK's duty cycle at VDD/2 crossings at
0.5 ps steps over 9 cycles, which is the true duty cycle. These true-duty runs hold outbuf
and only the sensor's input path (the EN inverter, both input inverters, the gate on B, R1
and CX), which carries all of CLK's load, and measure the cycles after 0.5 ns of a 2 ns run.
Side by side with the whole sensor measured after 1.5 ns of 3 ns (`python3 benches/duty.py
--corner C` at tt and ff_cold, 2026-12-24 from 06:22 UTC, commits 9ad85a0 and 5c17061), they
printed every figure the same and wrote the same reading decks. The reading runs themselves
keep their cost (design failure 'Duty bench: the reading runs keep their cost').

Each reading runs 575 ns, to 20 ps after the window's last sample, from X 2 mV above M, with
CH as the readout drives it. The first 16 decisions, chopped, let the loop take its pattern
at the chopped balance point, as the end of the window before would leave it; the next 128,
the logic's window, are counted, the first 64 unchopped and the last 64 chopped. X moves 3
mV or more a cycle, so 16 cycles reach the balance point from 2 mV above M for any offset
under 45 mV, 3.6 sigma at tt. Q is read at REF's falling edges, as the logic takes it. The
reading runs use gear at 4 ps, and run again at 3 ps if ngspice stops. Against a 1 ps run,
B's mean moves by -0.05 points at tt and +0.18 points at ss_hot (the reading deck run for
101 ns at 43 %, 2026-12-22 about 22:00 UTC, leaf of commit 0a94d2a), so the bench's own
error is about 0.2 points. A reading more than 10 points from its duty cycle stops the runs
not yet begun, each of which then counts as a wrong flag: a broken loop fails both rows
without the full cost.

The logic's window makes each run long. The bench takes 14 to 19 CPU minutes and 6 to 8
minutes of wall time a corner, more than the 10 CPU minutes and 4 minutes it was planned at
(failure note 'Duty bench: cost of the logic's window'). A window of 64 cycles would fit, but
one count of it is 1.56 points, beyond the reading row's limit.

## 6. Results

The three corners ran as `python3 benches/duty.py --corner C`, side by side, on the chopped
sensor of commit 93a8664 on 2026-12-23 from 18:03 to 18:16 UTC, three ngspice runs at a time
each. The table gives the true duty cycle at CLK and the reading in percent, with the count
in brackets.

| duty cycle | tt true | tt reading | ss_hot true | ss_hot reading | ff_cold true | ff_cold reading |
|---|---|---|---|---|---|---|
| 40 % | 40.00 | 39.84 (51) | 39.93 | 39.84 (51) | 40.00 | 40.63 (52) |
| 43 % | 43.00 | 42.19 (54) | 42.96 | 42.97 (55) | 43.00 | 42.19 (54) |
| 47 % | 47.00 | 47.66 (61) | 46.99 | 47.66 (61) | 47.00 | 46.88 (60) |
| 50 % | 50.00 | 50.00 (64) | 50.00 | 50.00 (64) | 50.00 | 50.00 (64) |
| 53 % | 53.00 | 52.34 (67) | 53.01 | 53.13 (68) | 53.00 | 52.34 (67) |
| 57 % | 57.00 | 56.25 (72) | 57.03 | 56.25 (72) | 57.00 | 56.25 (72) |
| 60 % | 60.00 | 59.38 (76) | 60.05 | 60.16 (77) | 60.00 | 59.38 (76) |

Every reading lies within 0.82 points of the true duty cycle, about one count of the window,
and every flag is right. The next table collects each corner's figures and the bench's cost.
The chopper's switches and the 16 cycles before the window nearly doubled the bench's CPU,
against 681 to 738 s before chopping.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| error_pct: largest of the seven (points) | 0.812 | 0.779 | 0.812 |
| flag_errors | 0 | 0 | 0 |
| power_uw: the running sensor at 50 % | 5.59 | 4.95 | 6.82 |
| outbuf's widening of a 50 % pulse (ps) | 0.16 | 0.70 | -0.13 |
| CPU of the bench's ngspice runs (s) | 1252 | 1286 | 1381 |
| wall time (s) | 692 | 700 | 764 |

### Under threshold mismatch

benches/duty_mm.py (`make duty-mismatch`) gives every device of the leaf a DELVTRAND drawn
from a normal distribution of sigma sigvt1 / sqrt(fins), one seeded generator a draw (seeds
7300 to 7315, draws dm00 to dm15), and reads 45 and 55 % at tt through the duty bench's own
decks against the true duty cycle of the sensor without mismatch. It first checks that
DELVTRAND moves a device: +25 mV and -25 mV scale a 1-fin device's drain current by 1.64 and
0.55. The table gives both sensors' figures, from runs of commit 72e65d0 (unchopped, three
ngspice runs at a time) and commit 93a8664 (chopped, four at a time), both on 2026-12-23 from
16:19 UTC.

| figure | unchopped | chopped |
|---|---|---|
| worst error (points) and its draw | 12.97, dm08 | 2.031, dm14 |
| mean error at 45 and 55 % (points) | -0.42, -0.41 | -0.13, -0.17 |
| spread at 45 and 55 %, one sigma (points) | 4.05, 3.96 | 0.99, 1.08 |
| draws more than 1.5 points off | 10 of 16 | 3 of 16 |
| CPU (s) and wall time (s) | 3424, 1181 | 5433, 1373 |

Chopping cut the spread by four, and what is left comes from parts that it cannot reach.
The draws that fail, run again with their offsets on one part of the leaf at a time
(`--part`), move the count by about one each through the input inverters, the chopper's
switches and the comparator, on top of the window's rounding (design failure 'Duty sensor:
threshold mismatch moves the reading by several points', with the sizings tried since).

### At doubled wire loads

benches/duty_wire.py (`make duty-wire`) runs the readings at 43, 47, 53 and 57 % at wire = 2
with each group of the leaf's wire capacitors back at wire = 1 in turn. On the unchopped
sensor at ss_hot it traced the 1.573 points of its wire = 2 run to the comparator and the
latch: with either group back at wire = 1 the readings at 53 and 57 % came within 0.11
points. The chopped sensor reads within 0.757 points at wire = 2 and ss_hot, with every flag
right (design failure 'Duty sensor: a comparator offset at doubled wire loads and ss_hot').

## 7. Planted fault

The patch tests/faults/duty_feedback_inverted.patch feeds F from the latch's QB instead of QI,
so F follows the decision instead of its inverse. The loop's feedback turns positive and Q
sticks low. Applied to a copy of commit 91411de and run as `python3 benches/duty.py --corner
ss_hot` (2026-12-22, 22:59 to 23:03 UTC), the bench read 0 % at 40, 43, 47 and 50 %, printed
error_pct = 49.998 and flag_errors = 5 (two wrong flags and three readings left), and took
487 s of CPU and 234 s of wall time. Both rows fail.

## 8. Limits of this design

- Under threshold mismatch the chopped sensor reads up to 2.03 points off at tt over 16
  draws, past duty_reading's 1.5 points in three of them (section 6). Chopping removed the
  pair's offset, and what is left comes about equally from the input inverters' pulse skew,
  the chopper's switches and the comparator's residue, a count each on top of the window's
  rounding. Four times the fingers on those devices met the limit over the same draws, but
  ngspice then found no time step at ff_cold in outbuf's first node, and that sizing was not
  kept (design failure 'Duty sensor: threshold mismatch moves the reading by several
  points'). The mismatch bench costs about 90 CPU minutes and runs outside CI.
- The sensor is not yet placed in hurdle_core, so no whole-core run includes it. The loop
  bench loads CLKOUT with cload alone, to which the sensor's first inverter adds about 0.1 fF.
- At doubled wire loads the bench runs outside CI, its cost being beyond CI's budget beside
  the rest. The unchopped sensor missed duty_reading there at ss_hot by a systematic offset
  of its comparator and latch, which chopping cancels (section 6).
