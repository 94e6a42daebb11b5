# Divider bench: a coarser step stopped the divider's start

Run: benches/divider.py at tt, band code 7, VCTRL 0.5 VDD, with the step ceiling set to
1/25, 1/35, 1/50 and 1/100 of the input period (2026-12-21).

Seen: at 1/25 and 1/35 of the input period (9.2 and 6.6 ps) ngspice stopped at 0.66 and
1.02 ns, in the divider's start and first injected cycles, with "timestep too small" on the
ilfd's node ngd (the control transconductor's diode-connected load), after a
singular-matrix warning. At 1/50 and 1/100
the runs passed and agreed: locked phase 0.0930 and 0.0929 of an output cycle, free run
1.1439 and 1.1451 of f_vco / 2, locking-range edges -64.44 and +29.93 % at both.

Cause: ngd has a time constant far under the step (a small wire load on a large gm), the
same node that stops the loop bench at ff_cold with trap.

Fix: the bench keeps a ceiling of 1/50 of the input period (gear), the coarsest that ran;
its cost is about 1 s a simulated ns at the middle band.
