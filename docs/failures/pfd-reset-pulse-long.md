# pfd: reset pulse longer than the plan's

**Seen:** unit deck pfd_pulses, corner tt, on the first netlist, which had two 1-fin inverters
between A = NAND(QU, QD) and the reset gate R = NAND(AD, RSTB). UP and DN were both high for
51.6 ps at zero offset (reset_pulse_ps), against the plan's ~30 ps (architecture, "Analog
blocks"). Before the wire loads and the pump's gate loads were on the outputs, a deck of the bare
circuit had given 34 ps.

**Cause:** the inverters were sized for bare nets. cw_local (0.15 fF) on every net inside the
block is as large as a 1-fin gate, and the outputs drive cw_block and the pump's 4-5 fins of
steering gates; every stage of the loop Q -> NAND -> delay -> NAND -> NOR -> Q slowed, and the two
inverters added about 11 ps on their own.

**Fix:** the two inverters were taken out; R = NAND(A, RSTB). Same deck and corner: 40.6 ps, and
UP minus DN still follows the offset within 1.3 ps from 10 ps up (updn_ps_10 = 11.25,
updn_ps_500 = 501.4). Still longer than ~30 ps (only tt was run); it is reported as measured,
not trimmed with weaker gates, since the reset pulse only has to be long enough for the pump.
