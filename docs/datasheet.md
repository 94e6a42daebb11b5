# Hurdle: datasheet (first cut, typical corner)

Hurdle is a clock-multiplying integer-N charge-pump PLL for a many-core accelerator's core
clock: 4.0 to 6.0 GHz (N = 16 to 24, even) from a 250 MHz reference, on ASAP7 predictive
FinFET models at 0.7 V, with a slip detector, monitor outputs for the clock monitor and a
glitch-free three-input output multiplexer. Pre-layout: every figure is from schematic
netlists with the specification's wire loads. Only a `signoff run` ending in SIGNOFF PASS is
signed off; this release ends in SIGNOFF OPEN (open items: signoff/pending).

## Pins of hurdle_core

| pin | dir | function |
|---|---|---|
| VDD, VSS | supply | 0.7 V +- 5 % |
| REF | in | 250 MHz reference, rail to rail |
| BT0..BT14 | in | band, thermometer: code c sets BT0..BT(c-1) high; code 0 is the fastest band |
| DIV0..DIV2 | in | M = 8 + DIV (0..4 in use), N = 2 M |
| ICP0..ICP2 | in | pump current, about 25 uA x 4^(code/7); code 3 (45.7 uA at tt, make review: cp_static) nominal |
| PFDRST | in | high: phase detector held in reset, pump idle |
| PRESET | in | high: VCTRL tied to VREF (VDD/2) through 85 ohm (tt, make review: cp_static) |
| FREEZE | in | high: both pump currents steered to the dump node, VCTRL holds |
| SELREF, SELFULL, SELHALF | in | one-hot output select (reference, full rate, half rate) |
| CLRREF | in | high: clears the reference path's enable at once (a dead reference can be left) |
| RSTB | in | low: clears every enable, CLKOUT low |
| CLKOUT | out | core clock, drives the 50 fF clock-tree input |
| FB | out | divided clock, one rising edge per N output cycles (a pulse one HALF cycle wide) |
| UPMON, DNMON | out | buffered copies of the pump's UP and DN |
| SLIP | out | steady while the divide-by-two is locked; toggles at each slip |

## Figures at tt (0.7 V, 25 C), each with the run that made it

| figure | value | run |
|---|---|---|
| lock at 6 GHz, N = 24 | locked; divided edges within 20 ps of REF | make lock (benches/loop.py), 2026-12-21 |
| static phase offset FB - REF | -4.40 ps | make lock |
| supply power, locked at 6 GHz, CLKOUT on FULL into 50 fF | 2.155 mW | make lock |
| duty cycle at CLKOUT on FULL | 50.04 % | make lock |
| band for 6 GHz | code 3, VCTRL 0.308 V | make lock |
| oscillator range, code 15 at 0.2 VDD to code 0 at 0.8 VDD | 2.02 to 8.51 GHz | make review (vco_tune) |
| band step, reach, least overlap | x1.088-1.090, 17.0-17.7 %, 47.6 % | make review (vco_tune) |
| fractional oscillator gain | 0.37 to 0.39 /V | make review (vco_tune) |
| vco and ilfd power at 6 GHz | 1.263 and 0.542 mW | make review (vco_tune) |
| divider locking, 6 GHz setting | locked with its own free-running frequency moved -10 % and +10 % from the setting | unit bench ilfd_lock, 2026-12-21 |
| pump up/down mismatch at 0.2/0.5/0.8 VDD | 0.007 / 0.092 / 0.42 % | make review (cp_static) |
| phase detector reset pulse | 40.6 ps | unit bench pfd_pulses, 2026-12-21 |
| output multiplexer, shortest pulse over switches (ideal input clocks) | 82.8 ps | unit bench clkmux_switch, 2026-12-21 |
| bias: IBIAS, VREF, start-up from 0 V | 4.89 uA, 0.3524 V, 11.6 ns | unit bench bias_start, 2026-12-21 |

Not yet characterised: the other corners (ss_hot, ff_cold), doubled wire loads, jitter,
loop bandwidth and phase margin, mismatch, and the control logic (sequencer, band search,
lock detect, watchdog, registers), which is not built yet. Plots: docs/plots/lock_tt.png,
docs/plots/tuning_tt.png.
