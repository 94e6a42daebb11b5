# Divider bench: a coarse step stopped the divider

Run: benches/divider.py at tt, band code 7, VCTRL 0.5 VDD, with the step ceiling set to
1/25, 1/35, 1/50 and 1/100 of the input period; then the whole bench at tt with 1/50
(2026-12-21, run of 23:35 to 00:02).

Seen: at 1/25 and 1/35 of the input period (9.2 and 6.6 ps) ngspice stopped at 0.66 and
1.02 ns, in the divider's start and first injected cycles, with "timestep too small" on the
ilfd's node ngd (the control transconductor's diode-connected load), after a
singular-matrix warning. At 1/50 and 1/100 these runs passed and agreed: locked phase
0.0930 and 0.0929 of an output cycle, free run 1.1439 and 1.1451 of f_vco / 2,
locking-range edges -64.44 and +29.93 % at both. In the whole bench at 1/50, the slow
bands' runs have ceilings of 5.9 to 10.5 ps, and 16 of them stopped the same way (on ngd,
VBN or VBP), at times from 0.34 to 19 ns; every run with a ceiling of 5.8 ps or less passed.

Cause: the stopping depends on the absolute step, not on the period: the divider's bias
nodes have time constants far under the step (small wire loads on large gm), the same node
that stops the loop bench at ff_cold with trap.

Fix: the ceiling is 1/50 of the input period and never over 5.1 ps (gear), and a run that
still stops is run once more at half its ceiling; the bench prints how many did. Its cost
is about 1 s a simulated ns at the middle band.
