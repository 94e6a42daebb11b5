# vco: FULL's duty cycle followed its load

**Seen:** with the replica-biased slicer, FULL's duty cycle at band 0, VREF, tt was 48.8 %.
An output inverter of 10 p and 8 n fins brought it to 50.2 % into 1 fF but 50.9 % into
10 fF (design decks duty_1f_0 and duty_10f_0, tt); 11 p fins gave 50.6 % and 51.8 %.

**Cause:** the skew was being corrected with unequal edges of the output stage, whose rise
and fall times scale with the load that the level above puts on FULL; the error grows with
the frequency (a fixed time skew), so band 0 shows it most.

**Fix:** 9 p and 8 n fins, the sizes at which the output's rise and fall match: 49.9 % into
1 fF and 49.9 % into 10 fF at band 0 (design decks duty2_9_4_1f and duty2_9_4_10f, tt). Over every band code and
the window's ends and middle FULL now lies at 49.75-50.04 % (unit bench vco_tune, tt, with
cw_block + 2 fF on FULL).
