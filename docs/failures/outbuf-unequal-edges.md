# outbuf: unequal rise and fall at CLKOUT

**Seen.** First cut of the outbuf schematic, equal n and p fins in every stage (2, 8, 24,
80), in `benches/unit/clkmux_steady.sp` at tt with FULL selected: CLKOUT rose in 13.0 ps and
fell in 10.9 ps (20-80 %), and the buffer moved the duty cycle from 50.03 % at the mux output
to 50.49 % at CLKOUT.

**Cause.** An ASAP7 rvt p fin drives about 12 % less current than an n fin at tt
(32 against 36 uA at 0.7 V), so equal fin counts give slower rising edges.

**Fix.** The last stage has 100 p fins for its 80 n fins (equal edges into cload), and stage
3 has 32 p fins for 24 n to cancel the rest of the chain's rise-fall skew. Now 10.9 ps rise,
10.7 ps fall and 50.26 % at CLKOUT, in the same bench at tt.
