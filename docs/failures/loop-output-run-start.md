# Loop bench: the multiplexer's operating point did not converge

**Seen.** The loop bench with the multiplexer and buffer out of its step run (2026-12-23,
work folders under build/h_loop) failed twice before its first figures. The output run, the
whole deck from the step run's end with RSTB low at its start and no initial condition on
the multiplexer, stopped at tt with "Transient op failed, timestep too small" and every node
at NaN. The multiplexer's own load run, started from its operating point with RSTB low,
stopped the same way at ff_cold after dynamic gmin, true gmin and source stepping had
failed. The same load run had passed at tt and ss_hot.

**Cause.** ngspice's operating point does not converge with the flip-flops of clkmux left
free, in reset and with their clocks at fixed levels: at ff_cold in the load run alone, and
at tt beside the core's clamped nodes. Giving those nodes a start removed both failures.

**Fix.** The load run starts from 0 V with uic, the supplies' nodes at their sources'
values, as the preparation run starts, and resets the multiplexer with RSTB in its first
0.5 ns. The output run gives every node of the multiplexer and buffer the load run's final
voltage, FULL selected, beside the core's state from the step run, so that no node is left
to the operating point. The load run's input capacitances at tt were the same to four
digits from either start (0.4286, 0.6311 and 0.3767 fF on REF, FULL and HALF).
