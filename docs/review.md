# Hurdle: review table

Each finding of the plan's design review (Hurdle: design review of the plan, DR-1 to DR-11)
with the test or run that covers it in this project, or "not built yet". Figures name the
run that printed them; "make review" runs the unit benches named below at tt.

| finding | what it guards | covered by | status |
|---|---|---|---|
| DR-1 divider at half the oscillator's frequency | ilfd = vco stage at half current, same node capacitance | `make review` (DR-1 run) | RESULT_DR1 |
| DR-2 equal band steps | 15-segment thermometer bank, x1.087 steps | `make review` (DR-2 run) | RESULT_DR2 |
| DR-3 band search end and ACQUIRE exit | logic (band_search, pll_seq) | not built yet (signoff/pending: band_search, pll_seq) | open |
| DR-4 lost reference hands the core HALF | logic (watchdog, hurdle_ctrl), clkmux CLRREF | clkmux CLRREF: unit bench of the clkmux; logic not built yet | partly built |
| DR-5 register writes reach the running loop | logic (regs) | not built yet (signoff/pending: regs) | open |
| DR-6 loop gain within budget | vco's degenerated VCTRL path | DR-2 run prints each band's reach; Kvco at lock needs the model bench, not built yet | partly built |
| DR-7 up and down matched across the window | cp replica leg and amplifier | `make review` (DR-7 run) | RESULT_DR7 |
| DR-8 duty-cycle chain budget | vco tap, clkmux, outbuf | `make lock` prints duty_pct at CLKOUT on FULL | RESULT_DR8 |
| DR-9 slipping divider gives a false lock | slipdet | `make lock` (slip_toggles while locked) and `make review` (DR-9 run) | RESULT_DR9 |
| DR-10 simulation cost | every bench | `make lock` prints runtime_s; CI's log prints each step's time | RESULT_DR10 |
| DR-11 top of the range at ff_cold | tspc and ilfd divide at every band | tspc unit bench at tt; the corners are not run yet | partly built |
