# Divider bench: the PWL injection doubled the time steps

Run: design decks of the divider bench at tt, band code 7, VCTRL 0.5 VDD, input 5 % above
the oscillator's 4.34 GHz, 30 output cycles (2026-12-21).

Seen: with the ring's cycle played by PWL sources at 48 points an input cycle, the run
took 16,190 time points over 14.8 ns with a 3 ps step ceiling and 24,060 with 1 ps, 3.0 s
a simulated ns with HALF's loads. A larger `trtol` changed nothing, and 24 points a cycle
with a 5 ps ceiling took 7,423 points. The step count followed the PWL points, not the
circuit.

Cause: ngspice takes every corner of a PWL source as a breakpoint and cuts the next step
to a tenth of the spacing, at every point of every cycle.

Fix: the same template is played by B-sources as a piecewise-linear function of the
drive's phase within its cycle, which sets no breakpoints. The same run took 2,859 points
(0.73 s a simulated ns), and the locked phase of HALF moved from 0.0915 to 0.0921 of an
output cycle.
