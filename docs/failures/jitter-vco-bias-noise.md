# Jitter: the oscillator's own bias sets most of it

Run: `python3 -m model.jitter --corner ss_hot --params <the parameters model/blocks.py
measured at ss_hot> --jobs 2`, sources of commit 97e211f, 2026-12-22 00:01 UTC; its plot is
docs/plots/phase_noise_ss_hot.png.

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

Open: the oscillator schematic is unchanged. Scaling the ring (fins and capacitors by s,
resistors by 1 / s) lowers every oscillator source's variance by s: s = 1.26 meets 4 ps at
every N (oscillator 0.99-1.03 mW now at ss_hot, so about 1.3 mW), s = 2.32 meets the 3 ps
stretch (about 2.4 mW). A copy of the oscillator's netlist scaled by s = 2, run through the
same estimate at N = 24 (design run, 2026-12-22, sources of commit 74146d0; the copy is not
part of the project), gave 3.07 ps: the bias 2.67 ps, the ring 1.31 ps (thermal) and
0.09 ps (flicker), each its share over the square root of 2, at 2.04 mW; the ring ran at
6.33 GHz there, since the fixed loads weigh less on it, and would take another VCTRL. A
bias whose diode noise is filtered before the mirrors would act on the largest term alone.
