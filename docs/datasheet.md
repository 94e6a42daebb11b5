# Hurdle: datasheet

## 1. Overview

Hurdle is a clock-multiplying integer-N charge-pump PLL for the core clock of a many-core
accelerator. It makes 4.0 to 6.0 GHz (N = 16 to 24, even) from a 250 MHz reference on ASAP7
predictive FinFET models at 0.7 V +- 5 %, from -40 to 125 C. It carries its own clock monitor
(lock, loss of lock, lost reference) and a glitch-free three-input output multiplexer that
selects the reference, the full-rate clock or the half-rate clock.

The oscillator is a three-stage single-ended inverter ring with a four-bit band code decoded
into 15 thermometer segments. A divide-by-two injection-locked ring, built from the
oscillator's own stage, follows the oscillator's band and control voltage, so no full-rate
digital divider is needed. A TSPC divider by M = 8 to 12 follows it.

The clock monitor also reads CLKOUT's duty cycle with a small charge-balancing sensor and
flags it outside 45 to 55 %. The control logic is synthesisable SystemVerilog and goes
through the stock OpenROAD flow of the ASAP7 platform to a routed layout.

The analog part is a pre-layout design: every figure comes from schematic netlists with the
wire loads of the corner conditions, and doubled wire loads stand in for extraction. Only a
`signoff run` that ends in SIGNOFF PASS is signed off; the present design ends in SIGNOFF
OPEN, with its open items in signoff/pending (section 16).

## 2. Corners and conditions

Three corners bound the speed. Resistors and capacitors are ideal and spread with the
corner, every net carries its wire load, and the output buffer drives the 50 fF input of the
core clock tree.

| corner | models | VDD | temperature | rscale | cscale |
|---|---|---|---|---|---|
| tt | tt | 0.700 V | 25 C | 1.00 | 1.00 |
| ss_hot | ss | 0.665 V | 125 C | 1.15 | 1.10 |
| ff_cold | ff | 0.735 V | -40 C | 0.85 | 0.90 |

## 3. Pins of hurdle_core

The analog core's pins are listed below; the control logic drives its inputs.

| pin | dir | function |
|---|---|---|
| VDD, VSS | supply | 0.7 V +- 5 % |
| REF | in | 250 MHz reference, rail to rail |
| BT0..BT14 | in | band, thermometer: code c sets BT0..BT(c-1) high; code 0 is the fastest band |
| DIV0..DIV2 | in | M = 8 + DIV (0..4 in use), N = 2 M |
| ICP0..ICP2 | in | pump current code; code 3 (45.4 uA at tt) is the loop's setting |
| PFDRST | in | high: phase detector held in reset, pump idle |
| PRESET | in | high: VCTRL tied to VREF (VDD/2) |
| FREEZE | in | high: both pump currents steered to the dump node, VCTRL holds |
| SELREF, SELFULL, SELHALF | in | one-hot output select |
| CLRREF | in | high: clears the reference path's enable at once, so a dead reference can be left |
| RSTB | in | low: withdraws every request, CLKOUT ends low after a whole pulse; an input whose clock has stopped is cleared 17 to 27 ns later |
| CLKOUT | out | core clock into the 50 fF clock-tree input |
| FB | out | divided clock, one rising edge per N output cycles, high for one HALF cycle |
| UPMON, DNMON | out | buffered copies of the pump's UP and DN |
| SLIP | out | steady while the divide-by-two is locked; toggles at each slip |

## 4. Operation

After reset the control logic holds the core on the reference (BYPASS) for 100 ns while the
bias starts, with the oscillator on band 0, the fastest. It then searches the band with the pump frozen, the filter preset to VDD/2 and
the phase detector in reset: a binary search from code 8 counts FB against the reference over
32 reference cycles, and over 64 for its last step and a final comparison, and keeps the
bracketing code whose count is nearer the target. The search runs the dividers at M = 8. The
loop then acquires at the chosen M; after four windows of exact counts with UPMON and DNMON
low at every phase strobe and SLIP steady, the logic declares lock and moves the core to the
full-rate clock through the glitch-free multiplexer. A change of M or of the band override,
and a restart, are served through BYPASS and a new search. A request or a lost reference that
comes during a search ends it at once with the band held, and a result that the search gives
in that same cycle is set aside. The registers refuse, with PSLVERR and FLAGS bit 8, a band
override on which FB at VREF would run too slow at the M in use for the watchdog to flag a
lost reference in time. They judge it from the watchdog's own lower bound of the oscillator's
rate (Hurdle control logic, section 8).

Loss of lock sends the core back to the reference and the search starts again. The band is
chosen only by a search and is not re-centred while locked. A band found at one end of the
supply and temperature ranges can fall out of reach of its target when both move together to
the other end (0.665 V and -40 C to 0.735 V and 125 C, or back). Such a move then loses lock
and starts a new search with the core on the reference. A lost
reference is flagged within four reference periods in every state, from the first reference
cycle after reset. The watchdog counts FB periods that hold no reference edge, and its
threshold follows HALF's rate, counted over 8 reference cycles and scaled at the very edge
of each change of band or M, so a change never leaves it on the faster setting's value. A
count that spans a change or a lost reference is dropped. Band 0, the fastest setting, lets
the widest threshold flag a loss before the first count after reset. The flag freezes the
pump, clears the reference path and hands the core the half-rate clock. It clears on an
acknowledge only once the reference has returned, the sequencer, clocked by it, reports the
hold state and the last FB window caught a reference edge. A reference that dies again in
the hold state is flagged as any other loss.

presetn stops the output at once. The multiplexer withdraws its request and CLKOUT ends low
within about three cycles of the input in use, while the logic, and with it the band, PRESET
and DIV, takes the reset only at the third pclk edge after presetn falls, 8 to 12 ns later.
So a reset never speeds the ring while the core still sees it. presetn must stay low for at
least 40 ns (ten pclk cycles) with pclk running, so that band 0 and VREF are in place at the
release.

The logic's pins, timing exceptions, sequence, search, lock detection, watchdog and registers
are given in Hurdle control logic, sections 2 to 8.

## 5. Results by row

Every row of the specification and each of the project's own rows at every corner it names,
with its worst value, margin and status, stands in Hurdle: results by row and corner,
generated from the CI run of 2026-12-25 (.ci/run from a clean clone of commit 79e3a95,
started 11:11 UTC), whose figures all equal those of commit c98ca3a's run at 09:48 UTC. The
table below collects the main figures of that run.

| row | limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| vco_low: slowest band at 0.2 VDD | <= 4.0 GHz | 1.994 | 1.568 | 2.612 |
| vco_high: fastest band at 0.8 VDD | >= 6.0 GHz | 8.458 | 6.939 | 10.24 |
| vco_overlap: least overlap of adjacent bands | >= 10 % | 47.11 | 37.73 | 55.17 |
| div_window: largest offset locked, every code and VCTRL | >= 5 % | 5 | 5 | 5 |
| div_amplitude: range drops with amplitude | 0 | 0 | 0 | 0 |
| div_band_shift: centre drops over codes | 0 | 0 | 0 | 0 |
| div_band_width: widest over narrowest range | <= 1.5 | 1.043 | 1.045 | 1.054 |
| div_phase_transfer: output over input phase at 1 MHz | 0.45 to 0.55 | 0.499 | 0.500 | 0.500 |
| div_mismatch: offset locked by all 16 draws | >= 5 % | 5 | - | - |
| mux_glitch: shortest pulse at CLKOUT over every switch, stop by RSTB on each input and reset of the logic on FULL | >= 75 ps | 82.41 | 82.10 | 81.91 |
| loop_lock, loop_lock_corners: locked from a 50 ps start | 1 | 1 | 1 | 1 |
| loop_step: model against transistors over 100 cycles after the 50 ps step | <= 20 % | 1.87 | 2.55 | 1.48 |
| power: whole locked loop at 6 GHz | <= 18 mW | 3.312 | (2.714) | (4.420) |
| spur: reference spur at the full-rate output (stretch) | <= -40 dBc | -85.3 | -79.8 | -86.3 |
| bandwidth, every N | 4 to 16 MHz | 11.77 to 12.12 | 10.38 to 10.96 | 12.72 to 13.12 |
| phase_margin, every N | >= 50 deg | 59.94 to 60.06 | 60.23 to 60.55 | 59.13 to 59.17 |
| jitter and jitter_stretch, every N (estimate) | <= 4 ps and <= 3 ps | - | 2.77 to 2.85 | - |
| cp_match, every ICP code | <= 10 % | 0.60 | 1.13 | 0.33 |
| lock_time, every N | <= 4 us | 1.77 | 1.77 | 1.77 |
| watchdog, every state, loss instant and N, from reset, after every change of band and M and on the slowest override taken | <= 4 periods | 3.70 | 3.32 | 3.35 |
| logic_tests | 0 | 0 of 63 cases failed | - | - |
| flow_setup, flow_hold: routed logic, slow and fast corner | >= 0 ps | 38.38 and 15.59 | - | - |
| flow_drc: markers of the platform's DRC deck | 0 | 76, missed, out of reach | - | - |
| flow_route, flow_electrical | 0 | 0 and 0 | - | - |
| duty_reading: sensor's reading against the true duty cycle | <= 1.5 points | 0.812 | 0.779 | 0.812 |
| duty_flag: wrong out-of-band flags | 0 | 0 | 0 | 0 |

Power is a row at tt only; the other corners' figures stand in brackets. The rows of the
project's own (SLIP steady in the locked loop and in every locked divider run, the tspc at
the fastest and slowest HALF, and reset_race, at most 5.995, 5.994 and 5.996 GHz over ten
CLKOUT cycles after a reset on FULL against 6.12) are met at every corner they name. Every row is met except
flow_drc, which stands as out of reach with three recorded attempts (section 11).

## 6. Oscillator and divider

The oscillator's band steps are x1.082 to x1.096 and every band spans at least 14.1 % of its
frequency over the control window, so adjacent bands overlap by at least 37.73 % (vco bench,
ss_hot). The fractional gain is 0.376 to 0.390 /V at tt. The oscillator's bias mirrors 1:1
into the ring, which keeps its noise a quarter of what a 4:1 mirror gave (Hurdle design
failure "Jitter: the oscillator's own bias sets most of it"). Tuning curves of every band at
each corner are docs/plots/tuning_tt.png, tuning_ss_hot.png and tuning_ff_cold.png, written
by `make tuning`.

The divider free-runs 10 to 21 % above half the oscillator's frequency, by design. Over codes
and the control window that ratio spreads by 1.06 % at tt, 3.56 % at ss_hot and 2.71 % at
ff_cold, and every code still locks at 5 % on each side of the middle of the window. The
divider locks from 60.5 % below to 31.8 % above half the oscillator's frequency at the middle
band at tt, and its locking range rises with injection amplitude and moves with the band
without widening. These figures come from the divider bench in the CI run of commit 1be488c.
The ranges against amplitude and band code are plotted in docs/plots/divider_range_CORNER.png
(`make divider-plots`).

## 7. Loop

The loop's crossover stays near 7.2 MHz at every N at tt, since the oscillator's gain over N
is held within 5 % (Kvco 1604 to 2461 MHz/V for N = 16 to 24, model bench, tt). The pump runs
at 44 to 46 uA (code 3, tt), R1 is 10 kohm, C1 10 pF and C2 0.5 pF at tt.

The static phase offset is set mostly by the phase detector's unequal input paths: FB reaches
DN about 4 ps later than REF reaches UP. Pump mismatch, the reset's unequal ends and the
pump's switching charge move it by less than 0.5 ps. The table below gives the split that the
model carries, FB minus REF, from the model bench's block runs in the CI run of commit
1be488c.

| corner | pump mismatch | reset ends | input path delays | switching charge | model | transistors (pfd and pump) |
|---|---|---|---|---|---|---|
| tt | -0.04 ps | -0.41 ps | -4.04 ps | +0.35 ps | -4.14 ps | -3.99 ps |
| ss_hot | -0.20 ps | -0.15 ps | -6.08 ps | +0.05 ps | -6.38 ps | -6.53 ps |
| ff_cold | -0.03 ps | -0.41 ps | -2.59 ps | +0.32 ps | -2.70 ps | -2.61 ps |

The phase detector's reset pulse is 39.0 ps at tt, 56.9 ps at ss_hot and 28.4 ps at ff_cold
(model bench in the CI run of commit 8ae1cc7, 2026-12-24 08:31 UTC). In the whole loop the mean phase offset over cycles 50 to 100 after the step
was -3.13 ps at tt, -6.41 ps at ss_hot and -2.33 ps at ff_cold (loop bench, CI run of commit e2346ab, 2026-12-23 13:35 UTC). The model's tuning runs start the band
capacitors that are switched off at the level where they settle in the core, and load FULL
and HALF with the core's own gates. The model then locks 0.57, 0.40 and 0.80 mV below the transistors at
tt, ss_hot and ff_cold (vctrl_gap_mv, loop bench, CI run of commit e2346ab, 2026-12-23 13:35 UTC). Started from the transistors'
own VCTRL, the model's step error is 9.11, 12.49 and 10.39 % (step_error_same_vctrl_pct, loop bench in
the CI run of commit 8ae1cc7, 2026-12-24 08:31 UTC), beside the row's 1.87, 2.55 and 1.48 %.
The lock transients at each corner, VCTRL and FB minus REF with the model overlaid, are
docs/plots/lock_CORNER.png, drawn from a signoff run's loop folders by
`benches/loop.py --replot` (`make lock CORNER=...` runs and draws one corner).

The loop bench runs the core without the output multiplexer and buffer for the 100
reference cycles after the step, since neither is in the loop. The multiplexer's input load
stands on REF, FULL and HALF as capacitors measured at the corner by a short run of the
multiplexer and buffer into cload (0.43, 0.63 and 0.38 fF at tt, beside each net's 2 fF of
wire). From the state that ends those cycles, 2 reference cycles of the whole deck, buffer
and cload included, give the power and CLKOUT's duty cycle. Against the whole deck over the
same 100 cycles at tt (the two benches side by side on 2026-12-23, commit ce9ae36 against
the whole deck of commit c5daa6e at 100 cycles), the step error moved from 1.23 to 1.47 %
and the power from 3.313 to 3.312 mW, since the capacitors load the ring a little differently from the multiplexer's
gates (Hurdle: simulation budget, section 6).

The reference spur at the full-rate output is read from FULL's own edges in the locked loop.
Over the last 50 reference cycles the rising edges' time-interval error, once a straight line
and a parabola are taken out, is read as phase at the output's period, and its component at
250 MHz through a Hann window gives the sideband. It is -85.3, -79.8 and -86.3 dBc at tt,
ss_hot and ff_cold (loop bench, CI run of commit e2346ab, 2026-12-23 13:35 UTC) against the stretch limit of
-40 dBc. The worst, -79.8 dBc, is a peak phase deviation of about 0.2 mrad, 5 fs at 6 GHz,
near the simulation's numerical floor. The multiplexer and buffer pass FULL's phase
unchanged: on the whole deck over the same 50 cycles at tt, FULL read -83.9 dBc and CLKOUT
-84.0 dBc.

## 8. Jitter

The rms jitter of the full-rate output from 10 kHz to 100 MHz at ss_hot is an estimate from
the ring's impulse sensitivity (30 charge kicks in one transient and its mirror) and device
noise (.noise at 24 bias points of the cycle), carried through the closed loop. The CI run of
commit 1be488c gave 2.85, 2.81, 2.78, 2.76 and 2.74 ps at N = 16, 18, 20, 22 and 24. The
table gives the share by source at three N from `make jitter` (2026-12-22, commit 5da8b3d),
whose totals differ from that run's by at most 0.05 ps.

| N | total | oscillator bias | ring thermal | ring flicker | pump | R1 | reference | dividers |
|---|---|---|---|---|---|---|---|---|
| 16 | 2.86 ps | 1.99 | 1.88 | 0.12 | 0.62 | 0.52 | 0.07 | 0.08 |
| 20 | 2.78 ps | 1.90 | 1.86 | 0.12 | 0.61 | 0.50 | 0.07 | 0.08 |
| 24 | 2.79 ps | 1.92 | 1.87 | 0.13 | 0.60 | 0.49 | 0.07 | 0.08 |

The phase noise by source at N = 24 is docs/plots/phase_noise_ss_hot.png (`make jitter`).

## 9. Output multiplexer and power

Each input has an enable synchronised on its own rising edges and gated through a latch, so
neither a switch nor a reset cuts a pulse. RSTB low withdraws every request, so each enable
falls on its own input's flip-flops and latch as at a select change, and CLKOUT ends low after
a whole pulse within 3.4 cycles of the running input and stays low until RSTB rises. A clear
delayed by 17 to 27 ns after RSTB falls (ff_cold to ss_hot) empties the path of an input whose
clock has stopped, and releasing it leaves both flip-flops at no request, so a stuck-high
input cannot bring its old request back. The stop within 3.4 cycles comes from the mux
bench's stops (its CI run named below), and the delayed clear's 17 to 27 ns from the review
run clkmux_deadclock at each corner on commit 8082127 (2026-12-23).

With FULL and HALF taken from the ring and divider themselves, the shortest pulse at CLKOUT
over every ordered switch at four instants of a cycle, leaving a stopped reference, and twelve
stops by RSTB (four across a HALF cycle, eight across a FULL cycle) is 82.41, 82.10 and 81.91
ps at tt, ss_hot and ff_cold (mux bench in the CI run of commit 8ae1cc7, 2026-12-24 08:31
UTC). The duty cycle at CLKOUT on FULL is 50.07 % (tt), 50.47 % (ss_hot) and 49.52 %
(ff_cold) in the same run.

A second run of the same bench stops the output on REF seven times, with RSTB low for 41 ns,
past every delayed clear: once during a switch from FULL to REF, while the enables move, at
four instants of a REF cycle and at two seeded ones, each released onto REF with FULL and
HALF running. Every stop ended CLKOUT low after a whole pulse within 2.53 REF cycles, REF's
enable fell at most 10.03 ns after RSTB, and CLKOUT ran on REF again within 3.03 cycles of
the release, its shortest pulse 1995.5 ps (signoff sim mux at each corner, 2026-12-24,
commit 4e9cc8e; 1995.5 to 1997.4 ps in the CI run).

A reset of the logic while the core runs on FULL is run with the ring, divider, pump, bias
and filter live at the 6 GHz setting, RSTB dropped at eight instants of a FULL cycle and two
seeded ones, and the core's controls following at the logic's own lag. CLKOUT ends low within
1.9 to 3.2 FULL cycles, before the band moves, and its shortest pulse is 82.91, 82.36 and
82.14 ps at tt, ss_hot and ff_cold. The highest CLKOUT frequency over any ten cycles that end
after a drop is 5.994 to 5.996 GHz, against the project's row reset_race of 6.12 GHz
(mux bench, same CI run). With the controls changed
at once, as the logic did before, the same drops left pulses of 62.13, 74.68 and 48.82 ps and
up to 6.20 GHz, since FULL reaches 7.85, 6.46 and 9.49 GHz on band 0 (design failure 'Reset:
the ring sped up before the output stopped').

The whole locked loop draws 3.31 mW at 6 GHz at tt with CLKOUT on FULL into 50 fF (loop
bench, same run).

## 10. Duty-cycle sensor

The clock monitor reads CLKOUT's duty cycle, since the multiplexer's glitch row holds only
while it stays within 45 to 55 % at 6 GHz. The sensor is the leaf duty, a first-order
charge-balancing loop clocked by REF. CLKOUT passes two small inverters into a 1 Mohm
resistor onto an integrating node of 400 fF, the inverse of the last decision drives an equal
resistor onto the same node, and a StrongARM comparator compares the node with a VDD/2 made
inside the leaf at each REF rising edge. The density of ones then equals the duty cycle, in
a ratio that does not depend on the supply. The sensor loads CLKOUT with one 2-fin inverter,
draws 5.0 to 6.8 uW while running and no static current while parked.

The control logic counts the decisions over windows of 128 REF cycles (0.78 points a count)
and raises an out-of-band flag for a count outside 58 to 70, that is outside 45.3 to 54.7 %.
MODE bit 2 turns the sensor on, DUTY (0x1C) holds the last count, its valid bit and the
out-of-band bit, and FLAGS bit 7 is its sticky flag (Hurdle control logic, sections 8 and 9).

The project holds the sensor to two rows of its own at every corner. Its reading may differ
from the true duty cycle, measured at CLKOUT's VDD/2 crossings, by at most 1.5 points over
40 to 60 %, so that a reading still flags right 2 points from the band's edges. The flag
must be set at 40, 43, 57 and 60 % and clear at 47, 50 and 53 %. The duty bench drives the
sensor through outbuf with its cload from 6 GHz sources of those seven duty cycles and counts
Q over the logic's own window, as the logic takes it. The table gives its figures in the
CI run of commit 854da91, 2026-12-23 18:18 UTC.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| error_pct: largest of the seven readings (points) | 0.812 | 0.779 | 0.812 |
| flag_errors | 0 | 0 | 0 |
| power_uw: running sensor at 50 % | 5.59 | 4.95 | 6.82 |

The comparator's offset enters the reading as 0.29 points a millivolt, so the sensor chops
it. For half of every window switches give the comparator's pair its two inputs swapped and
the latch its two inputs swapped, and the offset then moves the balance point the other
way. The logic drives the chop signal from the window's own count, changed on REF's falling
edge, so the count holds both halves equally and the offset cancels.

The mismatch bench draws a threshold offset on every device of the sensor (16 seeded draws,
sigvt1 = 25 mV) and reads 45 and 55 % at tt, outside CI since it costs about 90 CPU minutes.
The table gives its figures for the sensor before and after chopping, from `make
duty-mismatch` runs of commits 72e65d0 and 93a8664 on 2026-12-23 from 16:19 UTC.

| figure | unchopped | chopped |
|---|---|---|
| worst error over the 16 draws (points) | 12.97 | 2.031 |
| spread at 45 and 55 %, one sigma (points) | 4.05, 3.96 | 0.99, 1.08 |
| draws more than 1.5 points off | 10 | 3 |
| CPU of the bench (s) | 3424 | 5433 |

The chopped sensor still misses the 1.5 points in three draws, and duty_mismatch stands
open with three attempts (section 16). At doubled wire loads the unchopped sensor read 1.573
points off at ss_hot, from a systematic offset of its comparator and latch, and the chopped
sensor reads within 0.812 points at every corner (section 12).

Circuit, sizes, readout and the bench's method are in Hurdle: duty-cycle sensor. No
whole-core deck includes the sensor: the loop bench carries CLKOUT's cload alone, to which the
sensor's input adds about 0.1 fF.

## 11. Control logic on ASAP7

The control logic goes through the stock OpenROAD-flow-scripts flow of the asap7 platform,
from synthesis through yosys's SystemVerilog reader to the routed GDS and the platform's
KLayout DRC deck, with the project's configuration and constraints in flow/. Synthesis maps
at the slow corner, and every later step times and repairs at the slow and fast corners
together. The flow bench reads its five figures from the flow's own reports, and a missing
report or an unread line fails it.

The constraints give each clock its real waveform. REF and the register clock run at 4.0 ns.
FB is timed at 1.2 ns, its fastest during the search, and is high for 156 ps only, one HALF
cycle at the fastest band, so the watchdog's flop on FB's falling edge is timed over that
half cycle. The watchdog runs on FB itself and has no faster clock. Every crossing is bounded
by a maximum delay on its data path and has no hold check, and a derate of 5 % applies at
both corners. The table gives the flow bench's figures on the logic with the override's
bound and the live acknowledge in the CI run of commit c98ca3a (2026-12-25 09:48 UTC).

| figure | limit | value |
|---|---|---|
| setup_slack_ps, slow corner | >= 0 | 38.38 |
| hold_slack_ps, fast corner | >= 0 | 15.59 |
| drc_violations | 0 | 76 |
| route_violations | 0 | 0 |
| electrical_violations | 0 | 0 |

The tightest setup path is that FB half cycle, from the watchdog's first synchroniser flop
on FB's rising edge to its second on the falling edge. The router reports no violation, but
the platform's deck marks places on the routed GDS: most lie in the routing, whose
parallel-run, corner and via-width rules the router's technology file does not carry, and
the rest inside the kit's own tie cells and its one flip-flop with an asynchronous reset, as
drawn. The routing's share follows the placement: the logic before the abort gave 67 markers
in the CI runs of commits e5d9320 and 8ae1cc7, and the logic with the abort 91 in that of
commit 8e4390f. The platform's example design gcd shows 41
markers of the same kinds through the same flow and deck. The row stands as out of reach,
each of its three attempts a record of its own (Flow DRC, attempts 1 to 3), and signoff
reports it so. The flow's `make lvs` fails as installed, so the routed logic has no LVS and
nothing here depends on it. The routed logic is drawn in docs/plots/logic_layout.png
(`make flow-plot`, from the GDS of the last flow run, which is not kept). Configuration,
clocks, exceptions and the markers by rule are in Hurdle control logic through the asap7
flow.

## 12. Margins at both wire loads

Every transistor and model row is also run with doubled wire loads (wire = 2), which stand in
for extraction. The rows at wire = 2 would double CI's cost, which already misses its budget
(Hurdle: simulation budget), so all of them run outside it: `make wire2` runs every bench at
every corner through `signoff sim --at wire=2`, which judges each of its rows at doubled
loads. Both columns come from one commit, 854da91, before the fourth round's repairs: the
mux bench's stops on REF and resets on FULL, the row reset_race and the watchdog's cases
after every change have not run at wire = 2 yet, an item on the list of open items. The
table names the two runs.

| label | run | rows |
|---|---|---|
| S | .ci/run from a clean clone of commit 854da91, 2026-12-23 18:18 UTC | every row at wire = 1 |
| W | `make wire2` at commit 854da91, 2026-12-23 from 19:08 to 20:45 UTC | every row at wire = 2 |

Run W ran beside a release run until 20:18 UTC, on more than three times as many processes
as cores. Under that load the model bench at ss_hot and ff_cold, the duty bench at every
corner and the multiplexer's bench at every corner passed their time-outs, and each ran
again by the same `signoff sim` command of the same commit once the machine was quieter
(from 19:56, 20:12 and 20:36 UTC); the figures of W at those benches come from the second
runs. Run W judged loop_step over 100
cycles of the whole deck.

The table of every row at both wire loads and every corner, each figure with its run, is
Hurdle: margins at both wire loads, generated by benches/margin_table.py. Every row is met at
wire = 2 at every corner it names. The whole loop's, the divider's and the duty sensor's
figures at wire = 2 follow.

| row | tt | ss_hot | ff_cold |
|---|---|---|---|
| loop_lock, loop_lock_corners | 1 | 1 | 1 |
| power | 3.303 mW | (2.738 mW) | (4.350 mW) |
| loop_step | 0.84 % | 1.66 % | 2.32 % |
| spur | -80.4 dBc | -79.3 dBc | -90.9 dBc |
| slip_steady | 0 | 0 | 0 |
| div_window | 5 % | 5 % | 5 % |
| div_amplitude, div_band_shift | 0 | 0 | 0 |
| div_band_width | 1.043 | 1.045 | 1.057 |
| div_phase_transfer | 0.500 | 0.500 | 0.500 |
| slip_locked_divider | 0 | 0 | 0 |
| div_mismatch | 5 % | - | - |
| duty_reading | 0.812 points | 0.757 points | 0.750 points |
| duty_flag | 0 | 0 | 0 |

The doubled loads slow the ring, so the loop locks one band lower at each corner (band 2 at
tt, 0 at ss_hot, 5 at ff_cold) with 1.2 to 3.7 ps more static phase offset. Over all rows the
largest losses are the fastest band's, 0.52 to 0.63 GHz lower (vco_high still reads 6.42 GHz
at ss_hot), the spur's 4.9 dB at tt (-80.4 dBc against -40), loop_step's 0.81 points at
ff_cold, the watchdog's 0.21 periods at ss_hot (3.44 periods) and the multiplexer's 1.25 ps
at ss_hot (80.85 ps).

## 13. Corner crossings

The three corners pair slow devices with slow passives and heat, and fast devices with fast
passives and cold. Four crossings that the supply, temperature and process ranges also
allow were run once outside CI, each leaf block on its shortest bench (`make crossings`,
benches/crossings.py). The table below names them.

| crossing | devices | temperature | supply | rscale, cscale |
|---|---|---|---|---|
| ss_cold | ss | -40 C | 0.665 V | 1.15, 1.10 |
| ff_hot | ff | 125 C | 0.665 V | 0.85, 0.90 |
| ss_fast_rc | ss | 125 C | 0.665 V | 0.85, 0.90 |
| ff_slow_rc | ff | -40 C | 0.735 V | 1.15, 1.10 |

Every block works at every crossing, and no figure that a row of the specification judges
misses there. The results below come from the run of 2026-12-22, 05:10 to 05:52 UTC, at commit
c316b39, with the tspc ends that the oscillator bench left short completed by the same decks
run alone (05:53 to 06:00).

| block | figure and its rule | ss_cold | ff_hot | ss_fast_rc | ff_slow_rc |
|---|---|---|---|---|---|
| pfd | reset pulse, ps | 49.31 | 40.20 | 54.24 | 31.48 |
| cp | worst up and down mismatch, % (at most 10) | 0.19 | 1.26 | 1.03 | 0.29 |
| bias | start from rest, ns (at most 100) | 10.9 | 16.7 | 19.2 | 7.3 |
| bias | VREF less VDD/2, mV (within 1 % of VDD) | 4.53 | -3.94 | -8.46, missed | +9.65, missed |
| lpf | C1 settled to VREF, ns (at most 600) | 518 | 304 | 310 | 512 |
| vco | lowest frequency, GHz (at most 4.0) | 1.455 | 2.600 | 2.320 | 1.674 |
| vco | highest frequency, GHz (at least 6.0) | 6.866 | 9.703 | 9.158 | 7.203 |
| vco | least band overlap, % (at least 10) | 37.18 | 49.71 | 35.71 | 53.48 |
| ilfd | free-run spread over half the ring, % (at most 3) | 3.88, missed | 4.71, missed | 2.93 | 1.40 |
| ilfd | four lock probes 6 to 9 % off the ring | locked | locked | locked | locked |
| div23 | divides by 8 and 12 at the fastest and slowest HALF | yes | yes | yes | yes |
| slipdet | SLIP toggles in lock | 0 | 0 | 0 | 0 |
| clkmux | shortest pulse over two rounds of switches, ps (at least 75) | 77.83 | 80.09 | 79.27 | 79.85 |
| outbuf | CLKOUT duty on FULL, % (50 +- 5) | 53.21 | 51.88 | 52.36 | 51.94 |

Slow devices run slowest when cold here, so ss_cold is the slowest oscillator (1.455 to
6.866 GHz) and its slowest HALF, 0.727 GHz, still divides exactly. Passives move the
oscillator more than devices do. Two checks missed. The divider's free run spreads over
codes by 3.9 and 4.7 % at ss_cold and ff_hot against its 3 % tracking budget, although it
still locks 7.5 to 8.2 % off the ring at the codes probed. Its compensation capacitors are
ideal capacitors that follow cscale only, while the ring's matching load is devices, and
building them from devices is the mend proposed. VREF sits up to 9.7 mV off VDD/2 at the
crossings, as it does at ss_hot and ff_cold, against a 1 % rule that no row of the
specification sets. Both stand in the list of open items.

## 14. Planted faults

Ten slips that a designer could make are planted by `signoff run`, each as a patch applied
to a copy of the project, and each must turn a passing check into a failing one. The table
names them, the check that catches each and what it read with the fault.

| fault | patch | caught by | with the fault |
|---|---|---|---|
| phase strobe moved back to FB's falling edge | tests/faults/logic_strobe_on_fb_fall.patch | logic cases dr12_* and review2_case1_slow_output | 3 of 5 cases failed |
| band 8 after reset in place of band 0 | tests/faults/logic_reset_band8.patch | logic case dr16_ref_lost_after_reset | a reference lost 8 or 24 ns after reset flagged 4.86 to 5.38 periods late |
| the logic's reset straight from presetn | tests/faults/logic_reset_at_once.patch | logic case dr25_reset_waits_for_stop | the core's controls moved within a gate delay of presetn's fall |
| the watchdog's threshold no longer following M | tests/faults/logic_watchdog_ratio_stale.patch | logic cases dr22_ref_lost_after_acquire_entry and dr22_ref_lost_after_ratio_step | losses after the ratio step flagged up to 4.45 periods late |
| the band search never told that the sequencer left SEARCH | tests/faults/logic_search_no_abort.patch | logic case dr27_ref_lost_late_search_n24 | the band moved from 4 to 3 in HOLD after the first loss |
| every band override taken | tests/faults/logic_override_unbounded.patch | logic case dr29_override_bound | the override on code 15 taken at M = 12 right after reset |
| an acknowledge taken with no REF edge in the last FB window | tests/faults/logic_ack_on_dead_ref.patch | logic case dr26_ack_written_on_dead_ref | every written acknowledge cleared LOSTREF on a dead reference |
| replica amplifier's inputs swapped in both input pairs | tests/faults/cp_replica_inputs_swapped.patch | benches/pump_match.py, cp_match's measurement | 151 to 192 % mismatch at every code and corner |
| feedback divider's programming bits in reverse order | tests/faults/tspc_div_bits_reversed.patch | benches/tspc_ends.py, tspc_extremes' checks | M = 12 divided by 9 at all four ends |
| duty sensor's feedback driver fed from the latch's other output | tests/faults/duty_feedback_inverted.patch | `benches/duty.py --fault-check`, one reading of duty_reading | reading 100 % at a true 50 %, 50 points off (tt) |

With the strobe on FB's falling edge the UP side of the phase checks goes blind. With band 8
after reset, FB runs at about half of band 0's rate, and the watchdog's widest threshold
before its first count waits too long. A reset taken at once moves the band while the
multiplexer still passes FULL. A threshold that keeps M = 8's value after the entry to
acquisition waits too long where FB has slowed 1.5 times. A search that is never told to
stop runs on after a lost reference and moves the band under the core on HALF. Registers
that take every override let the loop acquire on a band where FB runs too slow for the
watchdog. An acknowledge taken with no REF edge in the last window clears LOSTREF on a
reference that died again. The swapped amplifier drives the
replica node to a rail, so the up current stays near its largest value while the down
current follows its code. The reversed bits set the first div23 cell from DIV2, so M = 12
divides by 9. The duty sensor's feedback, fed from the wrong side of its latch, turns
positive, so the integrating node runs to a rail and the reading sticks.

A fault planted against a row reruns that row's whole bench at every corner, so every fault
is caught by a short test of its own, through the bench's own code and against the row's own
limit. The seven logic faults run only the logic cases that guard each repair
(`benches/logic.py --fault-check`), about 5 s each in place of the whole logic bench.
pump_match runs the pump's DC sweeps at every ICP code and corner, as the model bench
measures cp_match, and fails past 10 %. tspc_ends runs the tspc by 8 and by 12 at the fastest
and slowest HALF of each corner that tspc_extremes names. `duty.py --fault-check` takes one
reading at 50 % at tt over the logic's window and fails past 1.5 points. Each passes on the
clean project and fails on the patched copy. The circuit faults' figures come from those
tests run on patched copies of commit 92f162e (pump and tspc) and 36718d7 (duty sensor), on
2026-12-23, and the logic faults' from patched copies of commit 0c4b392 on 2026-12-24, but
the search's, which comes from a patched copy of commit 9d3adeb on 2026-12-25 (design failure
'Logic: the band search ran on after the sequencer left it'). The override's and the
acknowledge's come from patched copies of the code of commits 50715d3 and c98ca3a on
2026-12-25.

## 15. Sign-off

Only a `signoff run` that ends in SIGNOFF PASS is signed off. CI runs pytest, then `signoff
run signoff/hurdle.toml`, then prints the open items. The last CI run (.ci/run from a clean
clone of commit 79e3a95, 2026-12-25 11:11 UTC, eight cores, empty HOME, beside the project's
shared lock) exited 0 and ended in SIGNOFF OPEN. The lock compared equal. Of the 32 rows of
the specification and the project's own, 31 were met at every corner they name and flow_drc,
out of reach with its three records, stood in the list of open items, and all 10 planted
faults were caught. The run took 67.1 minutes of wall time and 7.41 core-hours of CPU, within
CI's 120 minutes but past the project's budget of 45 minutes on eight cores. Every figure but
the watchdog's at tt and ff_cold and the routed logic's equals the run of commit 8e4390f,
which took 51.8 minutes and 5.88 core-hours, and every figure equals the run of commit
c98ca3a at 09:48 UTC, which took 67.1 minutes and 7.09 core-hours. Every bench that the change left alone took 11
to 27 % more CPU in all than in that run (Hurdle: simulation budget, sections 3 and 10). The run of
commit e57cd86 printed the same figures as that of 8e4390f in 62.4 minutes and 6.84
core-hours, with every bench slower. The run of commit e5d9320 took 72.9 minutes and 8.17
core-hours. Since then every ngspice run holds one of the run's shared cores, so runs never outnumber the
cores, and the divider, mux, duty and model benches run cheaper decks with every row's
figure kept (Hurdle: simulation budget, sections 2, 3 and 6). The same CI of
commit 5db0a62 on two cores (`taskset -c 0,1`, 2026-12-23 10:31 UTC) took 142.0 minutes and
4.63 core-hours, past the two-core budget of 110 minutes and past CI's 120. A CI run of
commit f5ac8ae (2026-12-24 14:44 UTC, eight cores) let every bench fill the free cores and
gave the loop's runs the next free core first. It took 57.5 minutes and 6.66 core-hours, with
the same rows met and faults caught, and was reverted.

A release run, `signoff run signoff/hurdle.toml --release`, checks the release bars as well,
which allow no open item but rows marked out of reach with three recorded attempts each.
It ran once to its end, on a clean clone of commit 47fab59 from 2026-12-23 07:28 to 08:13
UTC, and ended in SIGNOFF FAIL with every row but flow_drc met and all 4 planted faults
caught. flow_drc did not stand as out of reach: its three attempts are written in the row as
text, which signoff reads as the paths of record files, so the row stopped with "there is no
file attempt 1" and counted as a check that could not run. The items of section 16 are open
as well, and none of them may stand at a release. The same run took 44.7 minutes of wall
time and 4.92 core-hours of CPU for the sign-off alone, with every figure equal to that
commit's CI run (Hurdle: simulation budget, section 3). The lock now names three record files for
flow_drc, and the CI run of commit 8ae1cc7 reports the row as unmet and recorded as out of
reach.

A release run of commit 854da91 was started on a clean clone at 19:08 UTC on 2026-12-23,
beside the make wire2 run of the same commit, and stopped unfinished at 20:18 UTC, with its
transistor benches still running, so that the wire = 2 runs could end. It gave no result,
and the release of the design as it stands has not been run.

## 16. Open items

Items not met or not built yet stand in signoff/pending, which CI prints, each with its best
figure. The table below groups them with the attempts made on each so far.

| item | best figure and its run | attempts |
|---|---|---|
| flow_drc, out of reach | 55 markers (CI run of commit e2346ab), with the larger watchdog logic at placement density 0.50; 67 with the duty readout's chop output (CI run of commit 854da91) and with the mended watchdog and reset (CI runs of commits e5d9320 and 8ae1cc7); 91 with the search's abort (CI run of commit 8e4390f); 76 with the override's bound and the live acknowledge (CI run of commit c98ca3a, section 11) | three, each a whole flow run, recorded in design failure 'Flow: markers of the platform's DRC deck on the routed logic': pins spaced, 80; two cells left out as well, 57, adopted; five more left out, 62; then, with the watchdog's logic, 86 at density 0.60, 59 at utilisation 40 % and 55 at density 0.50, adopted |
| CI's time and CPU | on two cores 142.0 minutes and 4.63 core-hours (.ci/run of commit 5db0a62 under taskset -c 0,1), against 110 minutes and CI's 120; on eight cores 67.1 minutes and 7.41 core-hours (CI run of commit 79e3a95) and 67.1 and 7.09 (CI run of commit c98ca3a, with the override's bound and the live acknowledge, every untouched bench 11 to 27 % slower than in the run before), 51.8 minutes and 5.88 core-hours (CI run of commit 8e4390f, with the search's abort) and 62.4 and 6.84 for the same code an hour before (commit e57cd86), 56.4 minutes and 6.24 core-hours (CI run of commit 8ae1cc7, with shared cores and cheaper decks), 72.9 minutes and 8.17 core-hours (CI run of commit e5d9320, with the fourth round's repairs), 49.2 minutes and 5.59 core-hours (CI run of commit 854da91, with the chopped duty sensor), 45.7 minutes and 5.06 core-hours (CI run of commit e2346ab), 43.8 and 4.64 (CI run of commit 523d2b7) and 55.6 and 6.12 (CI run of commit 47fab59), against 45 minutes | five, recorded in design failure 'CI: the run went past its budget': rows at wire = 2 out of CI, 64.3 minutes; faults' own tests, the loop's step run without multiplexer, priorities and workers, 55.6 minutes; ngspice's options and cheaper stimulus, none kept; shared cores and cheaper decks, 56.4 minutes; every bench's workers up to its cap with the loop's runs first, 57.5 minutes, reverted |
| the divider's free-run spread | 3.56 % at ss_hot (CI run of commit 1be488c) and up to 4.71 % at the crossings against a 3 % budget, every row still met (sections 6 and 13) | none: compensation capacitors built of devices are the proposed mend |
| VREF against VDD/2 | up to 10.1 mV off, against a 1 % rule that no row sets (section 13) | none aimed at the offset |
| duty_mismatch | 2.031 points worst over 16 threshold draws at tt with the chopped sensor, against 1.5; 12.97 unchopped (section 10) | three, recorded in design failure 'Duty sensor: threshold mismatch moves the reading by several points': chopping, 2.03, kept; fingers doubled, 2.03; four times the fingers, 1.25, not kept since its duty bench stopped at ff_cold on ngspice's time step |
| the model with logic's watchdog figures | 3.139 for 3.204 periods at tt and 3.216 for 3.243 at ff_cold with four workers in place of two (CI run of commit f5ac8ae), within the limit of 4 | none yet: recorded in design failure 'Model with logic: watchdog figures follow the worker count' |

## 17. Plots

Each plot is generated by the command beside it.

| plot | what it shows | made by |
|---|---|---|
| docs/plots/tuning_tt.png, tuning_ss_hot.png, tuning_ff_cold.png | frequency of every band against VCTRL | `make tuning` |
| docs/plots/lock_tt.png, lock_ss_hot.png, lock_ff_cold.png | VCTRL and FB minus REF after the 50 ps start, model overlaid | `benches/loop.py --replot` on a signoff run's loop folder, here the CI run of commit 8ae1cc7 |
| docs/plots/phase_noise_ss_hot.png | phase noise by source at N = 24 | `make jitter` |
| docs/plots/divider_range_tt.png, divider_range_ss_hot.png, divider_range_ff_cold.png | the divider's locking range against injection amplitude and band code | `make divider-plots` |
| docs/plots/mux_switch_tt.png | one switch of the output multiplexer | `make mux-plot` |
| docs/plots/logic_layout.png | the routed control logic | `make flow-plot` |
