# vco bench: gear steps read the ring slow

**Seen:** the bench's first full run at tt used gear with steps of at most 2 ps and read
band 0 at 0.8 VDD as 8.4833 GHz. The same deck with smaller steps gave 8.4979 GHz at 1 ps,
8.5010 GHz at 0.8 ps and 8.5045 GHz at 0.5 ps, so the error fell as the square of the step
and was still 0.1 % at 1 ps (design runs at tt, on the vco as it was before its bias
mirrors went 1:1).

**Cause:** gear's second-order formula damps the ring's swing and lengthens its period by
an amount that grows with the step squared. The unit bench vco_tune, which runs gear at 1 ps,
reads every band about 0.1 % slow for the same reason.

**Fix:** the bench integrates with trap, at most a hundredth of the band's period a step (the
period guessed from band 0's run and the plan's step). Trap gave 8.5046 GHz at 1 ps and
8.4978 GHz at 2 ps on the same deck, as gear does at a quarter of the step. At ss_hot, band 15
at 0.2 VDD read 1.58122 GHz at a hundredth of its period (6.3 ps) against 1.58164 GHz at 2 ps,
so the bench reads about 0.03 % slow at every band.
