# Jitter: the oscillator's own bias sets most of it

Run: `python3 -m model.jitter --corner ss_hot --params <the parameters model/blocks.py
measured at ss_hot> --jobs 2`, sources of commit 97e211f, 2026-12-22 00:01 UTC. The phase
noise plot at ss_hot now shows the run after the fix, further below.

Seen: the estimated jitter of the full-rate output, 10 kHz to 100 MHz, is 4.27 to 4.46 ps
at N = 16 to 24, over the 4 ps row at every N. The oscillator's bias gives 3.77 to 3.97 ps
of it, the ring's own devices 1.82 to 1.87 ps (thermal) and 0.12 ps (flicker), the pump
0.60 to 0.62 ps, R1 0.49 to 0.51 ps, the reference and the dividers under 0.1 ps each. The loop's
bandwidth is 10.0 to 10.6 MHz with these parameters, and the bias's noise peaks at the
output near 3 to 4 MHz, where the loop no longer holds it down.

Cause: the ring's tails and headers mirror VBN and VBP four to one from the diode devices
NNB and NPD, with nothing to filter them, so the diodes' channel noise, R0's thermal noise
and the VBP mirror's (NND) reach every stage at once, amplified by the mirror ratio, as a
noise of the ring's current. Of the bias's white noise, NNB gives 35 %, NND 22 %, NPD 16 %
and R0 11 %; the control transconductor's devices the rest. It moves the frequency at low
offsets (91 to 92 % of it through the sensitivity's mean, at N = 24 and 16), so it is frequency noise,
not noise converted from the harmonics.

Tried first: scaling the ring (fins and capacitors by s, resistors by 1 / s) lowers every
oscillator source's variance by s. The estimate puts s = 1.26 at 4 ps at every N (about
1.3 mW at ss_hot) and s = 2.32 at the 3 ps stretch (about 2.4 mW). A copy of the
oscillator's netlist scaled by s = 2, run through the same estimate at N = 24 (design run,
2026-12-22, sources of commit 74146d0; the copy is not part of the project), gave 3.07 ps
at 2.04 mW: the bias 2.67 ps, the ring 1.31 ps (thermal) and 0.09 ps (flicker). The ring
ran at 6.33 GHz there, since the fixed loads weigh less on it, and would have needed
another VCTRL.

Fix: the bias now runs at the ring's current and mirrors 1:1. NNB, NND, NPD and the control
transconductor's devices carry four times their fins at the same length, and R0, RN and RP
a quarter of their values, so the current density, VBN, VBP and the fractional gain stay
as they were. The diodes' gm rises four times while the noise currents of R0 and the
transconductor rise four times in power, so the bias's noise against the ring's current
falls by four in variance. The ilfd keeps its own bias, since injection holds its phase.
A filter on VBN was not used: the control current and R0's current meet in the VBN diode,
so a pole there would sit in the oscillator's tuning path inside the loop's bandwidth.
The variance of the bias's share goes with the mirror ratio, so 2:1 would leave it near
2.7 to 2.8 ps and the total near 3.3 to 3.5 ps, meeting 4 ps but not the 3 ps stretch. 1:1 meets both,
and the oscillator's power stays far under the power row.

Run after the fix: `python3 -m model.jitter --corner ss_hot --jobs 2 --plot
docs/plots/phase_noise_ss_hot.png`, which measures the blocks itself, sources of commit
5da8b3d with the work tree's model/blocks.py (the oscillator runs' ten settling cycles that
commit 08b1ae5 holds), 2026-12-22 00:21 UTC (13.5 minutes of wall time). The jitter is 2.78 to 2.86 ps
at N = 16 to 24, under the 4 ps row and the 3 ps stretch at every N. The table gives each
source's share at each N.

| N | jitter, ps | bias, ps | ring thermal, ps | ring flicker, ps | pump, ps | R1, ps | reference, ps | dividers, ps | vco power, mW |
|---|---|---|---|---|---|---|---|---|---|
| 16 | 2.859 | 1.992 | 1.879 | 0.124 | 0.620 | 0.517 | 0.066 | 0.082 | 1.880 |
| 18 | 2.801 | 1.930 | 1.861 | 0.123 | 0.616 | 0.504 | 0.066 | 0.080 | 1.917 |
| 20 | 2.778 | 1.901 | 1.862 | 0.123 | 0.606 | 0.495 | 0.066 | 0.079 | 1.939 |
| 22 | 2.779 | 1.904 | 1.862 | 0.124 | 0.601 | 0.490 | 0.066 | 0.077 | 1.945 |
| 24 | 2.792 | 1.919 | 1.868 | 0.125 | 0.600 | 0.488 | 0.065 | 0.076 | 1.940 |

The bias's share halved in rms (3.77 to 3.97 ps before), as the quarter in variance gives,
and the ring's own share did not move. The oscillator's power at ss_hot rose from 0.99 to
1.03 mW to 1.88 to 1.95 mW. The bias and the ring's thermal noise now weigh about alike.
Scaling the ring would lower both of them together from here.

The ring runs 0.5 % (band 0) to 1.4 % (bands 8 to 10) slower at tt with the same VBN and
VBP (vco bench at tt, below). The ring's switching kicks VBN and VBP through the tails'
and heads' gate-drain capacitance, and the stiffer 1:1 diodes cut that ripple from 2.2 to
0.9 mV rms on VBN at band 9 (mean VBN and VBP unchanged to 0.1 mV). The kicks come in step
with each stage's switching, so the smaller ripple most likely lowers the ring's mean
current a little; no run has separated this further. The locked VCTRL at ss_hot rose by
about 20 mV (0.260 V at N = 16, 0.237 V before), near what a ring 0.4 to 0.9 % slower at a
fractional gain of 0.38 /V asks. The parameters before came from oscillator runs without
the settling cycles, so a part of the rise may be theirs.

Checks of the oscillator after the fix, sources of commit 5da8b3d, 2026-12-22, each beside
the same bench's run on the 4:1 bias (schematic of commit a5a86f2, runs of 2026-12-21 at
23:16 UTC at tt and 23:39 UTC at ff_cold; the ilfd's ratio from make review of 2026-12-21).

| Check | 4:1 | 1:1 | Run |
|---|---|---|---|
| FULL over all 48 points, tt | | 0.5 to 1.4 % slower | `python3 benches/vco.py --corner tt`, 00:06 UTC |
| band step, tt | x1.0879 to x1.0899 | x1.0872 to x1.0912 | the same |
| reach a band, 0.2 to 0.8 VDD, tt | 17.1 to 17.7 % | 17.2 to 17.9 % | the same |
| fractional gain, tt | 0.374 to 0.388 /V | 0.376 to 0.391 /V | the same |
| least overlap, tt | 47.7 % | 47.2 % | the same |
| range, tt | 2.019 to 8.505 GHz | 1.996 to 8.465 GHz | the same |
| FULL over all 48 points, ff_cold | | 0.4 to 1.6 % slower | `python3 benches/vco.py --corner ff_cold`, 00:36 UTC |
| range, ff_cold | 2.652 to 10.283 GHz | 2.613 to 10.245 GHz | the same |
| FULL over all 48 points, ss_hot | | 0.4 to 0.9 % slower | `python3 benches/vco.py --corner ss_hot`, 01:05 UTC |
| range, ss_hot | 1.581 to 6.971 GHz | 1.569 to 6.946 GHz | the same |
| least overlap, ss_hot | 38.2 % | 37.9 % | the same |
| ilfd free run over f_vco/2, codes 0, 7, 15, tt | 1.136 to 1.153 | 1.150 to 1.161 | `python3 benches/unit/ilfd_free.py --corner tt`, 00:42 UTC |
| vco and ilfd power at 6 GHz, tt | 1.263 and 0.542 mW | 2.412 and 0.549 mW, code 3 at 0.467 VDD | `python3 benches/unit/vco_tune.py --corner tt`, 00:47 UTC (4:1 from make review) |
| ilfd locked at the 6 GHz setting, tt | -40.4 % and +25.6 %, not +29.6 % | -40.6 % and +24.9 %, not +28.8 % | `python3 benches/unit/ilfd_lock.py --corner tt`, 00:57 UTC |
| vco power, code 3 at VREF, tt | 1.292 mW at 6.112 GHz | 2.428 mW at 6.057 GHz | a vco and ilfd pair from the operating point, 00:46 UTC |
| vco power, code 1 at VREF, ss_hot | 1.027 mW at 5.975 GHz | 1.926 mW at 5.948 GHz | the same, 00:47 UTC |

The ff_cold run covers codes 0 and 15 at both ends of VCTRL and every code between. None of
the runs at the three corners (52 at tt, 50 at ff_cold, 50 at ss_hot) stopped on a time
step too small. The ilfd's own
schematic did not change, so its free run is the same and the ratio rises by the ring's
slowing. In the last two rows both figures come from one deck, run on the 4:1 and on the
1:1 netlist.
