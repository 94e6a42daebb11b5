# ilfd: the vco's switches at half the current did not run at half the frequency

**Seen:** the divider built as the plan first put it (the vco's switches and bank, heads
and tails at half the vco's current, dummy loads for the tap and injection gates) ran free at
0.932-0.967 of f_vco / 2 over codes 0, 7 and 15 and VCTRL 0.2, 0.5, 0.8 VDD: a 3.7 % spread
(design ratio decks at tt, injection gates held at VDD).

**Cause:** at half the current the same switches need less overdrive, so the trip points
move and the delay is not twice the vco's; how much depends on the share of the node's
capacitance that is in devices, which falls as band segments are switched in.

**Fix:** every device of the divider is half of the vco's (same current density, so VBN,
VBP and the switches' trip points are the vco's), the bias resistors doubled, and 11.5 fF on
each node puts back the gate and drain capacitance of the switches' removed half. Same
decks with 12 fF: 0.992 at code 0 and 0.987 at code 15 (VREF); with 8 fF, 1.056 and 1.007;
11.5 fF was kept. With the final design the ratio spreads 1.5 % over codes 0, 7, 15 and the
window (unit bench ilfd_free, tt).
