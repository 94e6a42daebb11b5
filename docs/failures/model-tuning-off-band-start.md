# Model bench: the model tuned below the transistors because its off band capacitors started low

Run: benches/loop.py at tt, commit 5db0a62 (2026-12-23 10:38 UTC), with the CI run of commit
47fab59 at ss_hot and ff_cold; design runs of the oscillator deck at tt, ss_hot and ff_cold
(2026-12-23 10:40 to 10:52 UTC).

Seen: the model's tuning runs gave 6 GHz at VCTRL 0.33035, 0.36483 and 0.42028 V at tt,
ss_hot and ff_cold, while the transistor loop locked at 0.33177, 0.36724 and 0.42127 V (mean
over the lock window). Started from the transistors' VCTRL, the model ran 3.4 MHz fast at
tt, and its step error read 20.86, 43.43 and 12.96 % against the row's 1.47, 2.39 and 3.08 %.

Cause: the tuning runs start from the operating point, where each band capacitor whose switch
is off sits near 0 V on the switch's drain. With the ring running, the switch conducts a little
at the low end of each swing and the node creeps up over hundreds of ns, slowing FULL all the
while. Band 3 at tt and VCTRL 0.33172 V read 6.0070, 6.0029, 6.0013 GHz after 2, 10 and 96
ns, the nodes at 0.095, 0.12 and 0.17 V. The tuning counts its points 7 to 17 ns after the
start, so every point read fast. In the whole deck the same nodes start from 0 V with the
rings and sit at 0.32 to 0.33 V through the loop run. Started at 0.20, 0.25 or 0.30 V, the
nodes stayed within 0.003 V and FULL within 0.15 MHz of 6.0010 GHz for 40 ns.

The 2 fF that stood on FULL and HALF for the slip detector's, the multiplexer's and the tspc's
gates was not the cause. Those cells themselves draw 0.845 fF on FULL and 1.335 fF on HALF at
tt, and in their place the same run read FULL within 0.1 MHz of the 2 fF run at every count.

Fix: every tuning run and the jitter estimate's kick runs start the off band capacitors'
nodes at 0.33 VDD by `.ic`, and load FULL and HALF with the gates those nets drive in the
core as devices (within 6 % of the cells' own charge at every corner). The divider and phase
detector runs load HALF the same way beside the tspc. The loop bench prints both locked VCTRLs
over the lock window and their gap (benches/loop.py at tt, ss_hot and ff_cold, 2026-12-23
11:20 to 12:30 UTC): the model locked 0.57, 0.40 and 0.80 mV below the transistors, and
from the transistors' VCTRL its step error read 9.06, 12.69 and 10.41 %, against 1.93, 2.36
and 1.42 % from its own.
