# Model bench: a run stopped at its final time point

**Seen:** the first model bench run at tt (2026-12-21) stopped in its tuning deck of band code
0 at VREF: "Timestep too small; time = 3.1875e-09, timestep = 1.25e-24: trouble with node
vbt12#branch". The run had reached its final time, 3.1875 ns, computed from the expected
frequency, and the waveform up to it was complete.

**Cause:** the final time lay off the grid of the print step (1 ps), so the last step that
ngspice took to land on it was vanishingly short, and gear's error test failed on it. The
unit benches' note on the same cells ("some runs stopped at the final time point") points
the same way.

**Fix:** every transient of the model bench ends on a multiple of 10 ps. The same deck ending
at 3.19 ns ran through: FULL 7.910 GHz (design run osc_c00_v0p3500, tt). One run is the
evidence; a deck that stops this way still fails the bench.
