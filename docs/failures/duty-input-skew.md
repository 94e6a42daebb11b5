# Duty sensor: the first input stages read 1 point high

**Seen.** First cut of the sensor's input: the 2-fin inverter on CLK, then a NAND of its
output and EN driving R1, each stage with equal p and n fins. In exploratory runs of outbuf
with cload driving the sensor's input (6 GHz at 50 %, 0.5 ps steps, 3 ns, 2026-12-22 about
20:45 UTC, before the leaf's first commit) B's mean over VDD stood 1.11 points above CLK's
duty cycle at tt, 1.20 at ss_hot and 0.90 at ff_cold. The loop reads B's mean, so the reading
would carry this error at every duty cycle.

**Cause.** The NAND pulls B up through one p device but down through two n devices in series.
CLK's rising edge passes the inverter's n device and the NAND's p device, its falling edge the
inverter's p device and the NAND's n stack, so the two paths differ by more than one stage's
p/n skew, and by an amount that follows each corner's p/n strength.

**Fix.** Two inverters of the same p/n ratio (2 and 2 fins, then 4 and 4), so each edge
passes one p and one n pull and stage 2 undoes stage 1's skew at every corner; EN gates B by
a transmission gate in series with R1 instead. The unit deck duty_input now puts B's mean
within -0.17 to +0.10 points of CLK's duty cycle over 40, 50 and 60 % at tt, ss_hot and
ff_cold.
