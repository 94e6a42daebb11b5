# vco bench: the off segments' floating nodes drifted the frequency

**Seen:** band 0 at 0.8 VDD, tt, with the divider on the ring, started from the operating
point. FULL's period over two cycles rose from 234.0 ps at 1 ns to 235.19 ps at 10 ns, 0.5 %
in all, and was still moving. Band 15, where every segment is on, held its period from 2.5 ns
on. These were design runs of the bench's own deck, 10 ns each, on the vco as it was
before its bias mirrors went 1:1 (the bank is the same in both).

**Cause:** in a segment that is off, the capacitor's lower plate floats on the off switch.
The operating point leaves that node at 0 V. The ring's swing then drives it about 0.2 V
below ground each cycle, the switch conducts, and the node is pumped up by a few mV a ns.
Its mean was 0.03 V in the first ns and 0.107 V in the eighth (vco, segment 14 of node P0),
and the switch's junction capacitance, and with it the frequency, followed.

**Fix:** the bench starts the floating node of every off segment, in the vco and in the
ilfd, at 0.3 VDD. Started at 0.15 V and at 0.25 V the node stayed where it was, and the
two-cycle period was 235.31 to 235.33 ps from the second pair of cycles on. The bench prints
the worst settling error over all runs (settle_ppm_worst, the first half of each measured
window against the second).
