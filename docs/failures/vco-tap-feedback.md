# vco: the self-biased tap sliced off the node's mean

**Seen:** first tap on P0: 10 fF into an inverter whose input was biased by 500 k from its
own output, then a second inverter. FULL's duty cycle was 58.7 % over the last ten cycles
of a 6 ns run, and the mean of the slicer's input was still falling (0.59 V at 1 ns, 0.37 V
at 6 ns) (design deck of the first cut, band 0, VREF, tt); 3 ns runs at ss_hot and ff_cold
showed 64-68 %.

**Cause:** two faults. The loop's time constant (500 k against the input's capacitance,
lowered only by the inverter's gain) was several nanoseconds. And even when settled, such a
loop holds the input where the output's average equals the input's average, not at the
inverter's trip point: with a swing A at the input it slices off the mean by about
(Vtrip - VDD/2) / (A + VDD) of a cycle, some 2 % for a 30 mV offset of the trip point.

**Fix:** the slicer's input is biased through 100 k (50 k in the end) from a replica
inverter with its input tied to its output, which sits at the slicer's own trip point (one
replica for the three taps): the input is centred on the trip point whatever the output's
duty, and with 50 k the time constant is about 0.6 ns. The next run (with a smaller fixed capacitor as well) gave 49.4 %
(tt) and 49.6 % (ss_hot); the rest of the error was the output inverter's edges (the note
on FULL's duty cycle following its load).
