# Crossings: clkmux_steady's duty measure starts on a high CLKOUT

**Seen:** the unit deck clkmux_steady at the crossing of ss devices, -40 C and 0.665 V
(rscale 1.15, cscale 1.10), run by benches/crossings.py on 2026-12-22, printed
duty_full_pct = -46.78 while the mux output's own duty, muxout_duty_full_pct, was 52.74 %.
At ss, 125 C, 0.665 V with the fast corner's passives it printed -47.63.

**Cause:** the deck measures each high time from CLKOUT's k-th rising crossing after t0f to
its k-th falling crossing after t0f, where t0f is a rising crossing of the FULL source. That
holds only while CLKOUT is low at t0f, so while the delay from the source through the clock
driver, the mux and the buffer is under half a FULL period (83.3 ps). At this crossing the
delay is 100.1 ps, and 104.0 ps at the second (CLKOUT's rising crossings against the
source's, in the same runs; 61.4 and 73.6 ps at the two ff crossings): CLKOUT
is high at t0f, each falling crossing comes before its rising one, and the sum is minus the
low time. The circuit is not at fault. Measured over whole cycles of CLKOUT's own rising
edges (hurdle.measure.duty on the written waveform), the duty is 53.21 %, which is 100 less
46.78; at the second crossing it is 52.36 %.

**Fix:** benches/crossings.py writes CLKOUT out and measures each duty from CLKOUT's own
rising edges in each select window. The deck itself should start each measure at CLKOUT's
first rising crossing after t0f, not at t0f.
