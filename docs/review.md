# Hurdle: review table

Each finding of the plan's design review (Hurdle: design review of the plan, DR-1 to DR-11)
with the test or run that covers it in this project, or "not built yet"; then the cases of
the second review of the plan. Figures name the run that printed them: "make review" runs
the unit benches named below at tt, "make lock" the whole loop at tt (both runs of
2026-12-21, on the sources of commit 7e8c0e6).

## Design review of the plan

| finding | what it guards | covered by | status and figures |
|---|---|---|---|
| DR-1 divider at half the oscillator's frequency | ilfd = the vco's stage at half current, same node capacitance at every code | make review: benches/unit/ilfd_free.py (free-running ilfd over f_vco/2 at codes 0, 7, 15 and 0.2, 0.5, 0.8 VDD) | built. The ratio is 1.136 to 1.153 over all nine points (spread 1.48 %): it tracks the band and VCTRL as the fix asks, but it is centred 14-15 % above f_vco/2 on purpose. Injection through a pull-down can only slow a ring, so a divider free-running at exactly f_vco/2 locked from -50 % to only +10 % (design failure 'ilfd: the locking window was one-sided'); raised 1.156x, it locks from beyond -40 % to +25.6 % of offset (ilfd_lock at tt). The plan's literal f_free = f_vco/2 is therefore not followed. |
| DR-2 equal band steps | 15-segment thermometer bank, x1.087 a step | make review: benches/unit/vco_tune.py | built: steps x1.0879 to x1.0900, reach 17.0 to 17.7 % a band, least overlap 47.6 % (tt). The rows vco_low, vco_high, vco_overlap need every corner: pending. |
| DR-3 band search end and ACQUIRE exit | logic (band_search, pll_seq) | not built yet (signoff/pending: band_search, pll_seq) | open |
| DR-4 lost reference hands the core HALF | watchdog, hurdle_ctrl; clkmux CLRREF | clkmux part: benches/unit/clkmux_deadref.sp (REF stopped high or low, CLRREF: HALF within 2.4 HALF cycles, no pulse under 166 ps); the logic is not built yet | partly built |
| DR-5 register writes reach the running loop | regs | not built yet (signoff/pending: regs) | open |
| DR-6 loop gain within budget | vco's resistor-degenerated VCTRL path | vco_tune prints the mean fractional gain of each band (0.37 to 0.39 /V at tt); Kvco at the locked point for every N and corner needs the model bench, not built yet | partly built |
| DR-7 up and down matched across the window | cp replica leg and amplifier | make review: benches/unit/cp_static.sp | built: mismatch 0.007, 0.092, 0.42 % at 0.2, 0.5, 0.8 VDD (code 3); at most 0.60 % at codes 0 and 7 (tt). Row cp_match needs the model bench at every corner: pending. |
| DR-8 duty-cycle chain budget | vco tap, clkmux, outbuf | make lock (duty at CLKOUT on FULL, whole loop); make review: benches/unit/clkmux_steady.sp (each mux path through the buffer from ideal inputs) | built: 50.04 % at CLKOUT in the locked loop; FULL duty 49.91 % at the 6 GHz setting (vco_tune); through mux and buffer 50.26 % (FULL), 50.14 % (HALF), 50.01 % (REF) (tt) |
| DR-9 slipping divider gives a false lock | slipdet | make lock (SLIP in the locked loop, the project's row slip_steady); make review: benches/review_dr9.py and benches/unit/slipdet_lock.sp | built: 0 toggles in the locked loop; 0 with the divider locked and 22 in 20 ns with its input outside its window (review_dr9); 0 at each of 16 phases of HALF at 4, 6 and 12 GHz (slipdet_lock, 223 s) |
| DR-10 simulation cost | every bench | make lock prints runtime_s; make review prints run_time_s for each run; CI's log prints the whole run's time | loop 1744 s on one core at tt; review runs: ilfd_free 140 s, vco_tune 410 s (two workers), cp_static 8 s, clkmux_steady 35 s, review_dr9 93 s, slipdet_lock 223 s |
| DR-11 top of the range at ff_cold | tspc and ilfd divide at every band | benches/unit/tspc_fmax.sp (M = 8 and 12 exact up to 12 GHz of HALF, the top of its list, at tt) | partly built: the corners are not run yet (signoff/pending: tspc_corners) |

## Second review of the plan

Five cases found by reading the plan and the specification, each checked here against the
plan's own words and numbers, and the shortest run where a built part could show it.

| case | where | held for the plan? | what the project does |
|---|---|---|---|
| 1. A loop up to 3 % slow is never declared unlocked | lock_detect, watchdog | yes, by arithmetic: at 5.88 GHz FB makes 31.4 cycles in a 32-cycle window, counts read 31 or 32, loss of lock needs 2; SLIP is steady and the watchdog reads only DNMON | not built yet: the rule (in LOCKED, UPMON high at an FB falling edge also declares loss of lock) stands in signoff/pending under lock_detect |
| 2. Acknowledging a lost reference while it is still dead releases the pump | pll_seq, watchdog, hurdle_ctrl | yes, by reading: the watchdog row holds LOSTREF "until acknowledged", and pll_seq has no clock while REF is dead | not built yet: the rule (clear LOSTREF only when pll_seq, on the returned reference, reports HOLD with HALF and FREEZE) stands in signoff/pending under watchdog |
| 3. The watchdog calls a live reference lost with FB near 125 MHz | watchdog, band_search | yes, by arithmetic: REF/2 sampled at 126 MHz moves 0.063 ns a sample, 0.5 ns in 8 samples, across a 4 ns half-period | not built yet: the rule (REF edges caught in a flop set by REF and cleared by the FB domain) stands in signoff/pending under watchdog |
| 4. SLIP can toggle while the divider is locked | slipdet | yes for the plan's form: in lock, a sampler whose edge meets HALF's edge is random at every cycle | fixed: slipdet samples HALF at the rising edges of two non-slipping divide-by-two copies of FULL, half a FULL period apart, and a C-element changes SLIP only when both samples change. benches/unit/slipdet_lock.sp (16 phases at 4, 6, 12 GHz: 0 toggles), slipdet_wobble.sp (phase swung across each point: the single samples inside toggled 80 times, SLIP none) and the loop's own row slip_steady; the corner bench is pending (slipdet_corners) |
| 5. The divider mismatch budget tests 3 of 16 codes | divider_mm budget | yes, by the plan's own budget line (16 draws at 3 codes) | not built yet: the divider_mm row's pending reason carries the rule (all 16 codes for every draw, at the 5 % offset each side) |
