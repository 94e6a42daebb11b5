# Model bench: the oscillator deck's operating point did not converge

**Seen:** the model's tuning deck of the vco driving the ilfd, band code 3, VCTRL 0.35 V, tt,
stopped before its first time point with "Transient op failed, timestep too small ... trouble
with node xvco.ngd" (design run osc_c03_v0p3500, 2026-12-21). The deck had the slip detector
on FULL and HALF, as the core has.

**Cause:** with the slip detector's flip-flops in, the operating point of the two rings found
no solution (dynamic gmin, true gmin and source stepping all failed). The same deck with a
supply, VCTRL and band-code sources for each cell still failed with the slip detector in, and
converged with it out.

**Fix:** the model's oscillator deck leaves the slip detector out and puts the 2 fF stand-in
for its gates (and the mux's and the tspc's) on FULL and HALF, as the unit benches do; each
cell keeps sources of its own. Same code, VCTRL and corner: FULL 6.115 GHz, HALF at FULL / 2
(design run osc_c03_v0p3500, tt). The slip detector's own load on FULL and HALF is thus a
stand-in in the model's tuning curves.
