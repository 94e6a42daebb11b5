# Hurdle: review table

## 1. Scope

This table names, for each finding of the design reviews (Hurdle: design review of the
plan, DR-1 to DR-25 and the fifth round's DR-27) and each case of the second review of the
plan, the test or run that covers it in the project and what that run showed. A run is
named by its command, date and the commit of its sources. "signoff sim" runs are `signoff
sim signoff/hurdle.toml BENCH --corner C`, one bench at one corner as signoff runs it; the
logic cases live in tests/logic/cases.py and run as bench logic.

## 2. Design review of the plan

The table below holds the first round, DR-1 to DR-11.

| finding | what it guards | covered by | status and figures |
|---|---|---|---|
| DR-1 divider at half the oscillator's frequency | ilfd as the vco's stage at half current, same node capacitance at every code | bench divider (free-running HALF over f_vco/2 at every code and both window ends, each corner); benches/unit/ilfd_free.py | built. The ratio tracks the band within 1.5 to 2.7 % at each corner (tt 1.139 to 1.156, ss_hot 1.111 to 1.139, ff_cold 1.178 to 1.210; divider bench, 2026-12-22, commits 7a07b6c and 69a0850). It is centred above f_vco/2 on purpose, since a pull-down injection can only slow a ring; the divider locks from about -61 % to +30 % of the oscillator's frequency at tt. div_window holds at every code and control voltage. |
| DR-2 equal band steps | 15-segment thermometer bank, x1.087 a step | bench vco (every code at 0.2, 0.5 and 0.8 VDD, each corner) | built. Steps x1.0821 to x1.0963, least span 15.2 %, least overlap 37.85 % (ss_hot); vco_low, vco_high and vco_overlap met at every corner (signoff sim vco, 2026-12-22, bench f14b0d1, cells 5da8b3d) |
| DR-3 search end and ACQUIRE exit | band_search, pll_seq | logic cases dr3_acquire_timeout_steps, dr3_acquire_gives_up, dr3_timeout_side_fb_slow, dr3_timeout_side_fb_fast; every case checks that SEARCH holds PRESET, FREEZE and PFDRST; cold_start_n16 to n24 in the model with logic | built. All pass (signoff sim logic, 2026-12-21, commit 17d0089) |
| DR-4 lost reference hands the core HALF | watchdog, hurdle_ctrl, clkmux CLRREF | logic cases ref_stuck_high and ref_stuck_low in bypass, search, acquire and locked, ref_returns_auto_ack; bench mux (REF stopped high and low, CLRREF, move to HALF, each corner) | built. Logic cases pass; the mux leaves a stopped REF at every corner, its shortest pulse there 159.8 to 161.2 ps (signoff sim mux, 2026-12-22, bench 1535719) |
| DR-5 register writes reach the running loop | regs | logic cases dr5_mult_rejected (M = 7, 13, 15), dr5_override_while_locked, dr5_mult_change_while_locked, reg_errors | built. All pass (signoff sim logic, commit 17d0089) |
| DR-6 loop gain within budget | vco's resistor-degenerated control path | bench model prints Kvco at the locked point for every N (kvco_mhz_per_v_nNN); rows bandwidth and phase_margin | built. Kvco 1607 to 2458 MHz/V at tt over N = 16 to 24 (Kvco/N 100 to 105 MHz/V); bandwidth 10.5 to 13.1 MHz and phase margin 59.1 to 60.5 deg at every N and corner (signoff sim model, 2026-12-22, commits 404ed9d, c417dcc, 1ec2e08) |
| DR-7 up and down matched across the window | cp replica leg and amplifier | bench model (cp_mismatch_pct at every ICP code, 0.1 to 0.9 VDD) | built. At most 0.60 % (tt), 1.13 % (ss_hot), 0.33 % (ff_cold) against 10 % (signoff sim model, same runs) |
| DR-8 duty-cycle chain budget | vco tap, clkmux, outbuf | bench mux (steady duty of each path at CLKOUT, FULL and HALF from the ring); bench loop (duty at CLKOUT, locked) | built. CLKOUT on FULL 50.06 / 50.45 / 49.52 % (tt / ss_hot / ff_cold, mux bench, full CI run of commit 1be488c); 50.02 / 50.39 / 49.49 % in the locked loop (signoff sim loop, bench 64590be) |
| DR-9 slipping divider gives a false lock | slipdet, lock_detect | project rows slip_steady (bench loop) and slip_locked_divider (bench divider, every code and control voltage); logic cases dr9_slip_no_lock, dr9_slip_in_lock | built. SLIP 0 toggles in every locked divider run and in the locked loop; it toggles once lock is lost (divider bench); the logic refuses lock while SLIP moves |
| DR-10 simulation cost | every bench | each bench prints runtime_s and its CPU time; `make times` prints them after the signoff run; Hurdle: simulation budget | built; the loop bench met its 30-minute share in the full CI run of commit 6617fbb, by 1.1 minutes at ff_cold. In the CI run of commit 2d02a93, its run after the step cut to 75 reference cycles, it took 31.6, 29.8 and 34.5 minutes at tt, ss_hot and ff_cold, with two cores held by a flow run outside CI for the first 12 minutes, and the whole run went past its hour (Hurdle: simulation budget, section 3) |
| DR-11 top of the range at ff_cold | tspc and ilfd divide at every band | project row tspc_extremes (bench vco: the tspc by 8 and 12 at the corner's fastest and slowest HALF); bench divider (highest input divided at code 0) | built. The tspc divides exactly at 5.12 GHz of HALF at ff_cold and at 0.78 GHz at ss_hot (vco bench), and the ilfd divides up to 13.19 GHz at ff_cold (divider bench), both in the full CI run of commit 1be488c |

The second round, DR-12 to DR-15, was made on the first loop as built.

| finding | what it guards | covered by | status and figures |
|---|---|---|---|
| DR-12 phase checks at FB's falling edge | lock_detect | logic cases dr12_ref_leading_locks, dr12_ref_leading_refused, dr12_ref_lagging_locks, dr12_ref_lagging_refused, with FB one HALF cycle wide; fault logic_strobe_on_fb_fall (the strobe moved back to FB's falling edge) | built. The strobe is REF's falling edge; the planted fault fails three cases (dr12_ref_leading_refused, dr12_ref_lagging_locks, review2_case1_slow_output) on a patched copy (2026-12-21, commit 6b8c003). The flow's SDC draws FB high for 156 ps, and the watchdog's flop on FB's falling edge meets that half cycle with 39.63 ps at the slow corner (flow bench, CI run of commit 2d02a93, 2026-12-22 23:53 UTC) |
| DR-13 watchdog within 4 periods in every state | watchdog | logic cases dr13_fb_207mhz, dr13_fb_250mhz_coincident, dr13_fb_500mhz, dr13_fb_800mhz, dr13_search_slow_corner, dr13_search_fast_corner; model with logic at every corner, each state, every N | built. At most 2.68 (tt), 3.03 (ss_hot), 2.74 (ff_cold) reference periods (signoff sim model, same runs) |
| DR-14 count windows cut at coincident edges | fb_count, lock_detect | logic cases dr14_random_edges_seed11, 12 and 13 (REF and FB edges moved by seeded random few ps, so that coincident edges fall either way) | built. Windows are cut on REF's falling edge; all pass |
| DR-15 simulation budget | loop bench, divider bench | bench loop runs 100 reference cycles from its 50 ps start; the divider alone with injection replayed from the ring's own cycle; Hurdle: simulation budget | met in the full CI run of commit 6617fbb: the loop bench took 27.6, 26.0 and 28.9 minutes at tt, ss_hot and ff_cold against 30 a corner (31.1 at ff_cold in the run of commit 1be488c), and the divider bench 26.4 to 32.6 |

## 3. Second review of the plan

Five cases found by reading the plan and the specification; the first three are now built in
the logic.

| case | where | what the project does |
|---|---|---|
| 1. A loop up to 3 % slow is never declared unlocked | lock_detect | built: in LOCKED, UPMON or DNMON high at the phase strobe declares loss of lock. Logic case review2_case1_slow_output passes |
| 2. Acknowledging a lost reference while it is dead releases the pump | pll_seq, watchdog, hurdle_ctrl | built: LOSTREF clears only when pll_seq, on the returned reference, reports HOLD with HALF and FREEZE; an acknowledge while the reference is dead is dropped. Logic case review2_case2_ack_dead_ref passes |
| 3. The watchdog calls a live reference lost with FB near 125 MHz | watchdog | built: REF's edges are caught in flops that REF sets and the FB domain clears after reading. Logic case review2_case3_fb_at_half_ref passes |
| 4. SLIP can toggle while the divider is locked | slipdet | fixed in the first loop; held at every code, control voltage and corner by the project's row slip_locked_divider |
| 5. The divider mismatch budget tests 3 of 16 codes | divider_mm | built: every one of 16 draws runs all 16 band codes at the control window's middle, 5 % each side, judged over 20 output cycles. All 16 draws locked in the full CI run of 2026-12-22 (.ci/run, clean clone of commit 1be488c), row div_mismatch met |

## 4. Third round

The third round, DR-16 to DR-21, was made on the built design before its release. The
table names what the project has done on each so far.

| finding | what it guards | covered by | status and figures |
|---|---|---|---|
| DR-16 watchdog blind for its first count after reset and after an override | watchdog, pll_seq, band_search | model bench (model with logic) at every corner and N, and the logic bench at tt: the reference lost 8 and 24 ns after reset's release, 10 ns after an override's BYPASS entry and after its band load, at 8 instants across one FB period in BYPASS and in SEARCH, stuck high and low; planted fault logic_reset_band8 | built. Band 0 after reset, thresholds from its counts at each change of band. watchdog 3.17, 3.24 and 3.37 periods at tt, ss_hot and ff_cold, worst over every case (CI run of commit e2346ab, 2026-12-23 13:35 UTC) |
| DR-17 a reset of the control logic cuts the output pulse in progress | clkmux | mux bench at every corner: RSTB dropped at 8 instants across a FULL cycle and 4 across a HALF cycle, every pulse in the row, CLKOUT checked low after each stop; review run clkmux_deadclock for a dead input | built. RSTB withdraws each request, a delayed clear empties a dead input. mux_glitch 82.41, 82.10 and 81.91 ps at tt, ss_hot and ff_cold (CI run of commit e2346ab, 2026-12-23 13:35 UTC); the old schematic read 16.63 ps at tt in the same bench |
| DR-18 phase step judged over 75 reference cycles | loop bench, row loop_step | bench loop runs 100 reference cycles after the step at every corner, the lock rows on the last 50 | built. loop_step 1.47, 2.39 and 3.08 % at tt, ss_hot and ff_cold over the 100 cycles, every corner locked (CI run of commit 47fab59, 2026-12-23 06:31 UTC) |
| DR-19 sign-off too costly for the smallest machine | every bench, CI | Hurdle: simulation budget; workers from the cores present; faults aimed at short tests of their own; the loop's step run without multiplexer and buffer; every bench but the loop at lower priority | open, in the list of open items as ci_budget. On eight cores 55.6 minutes and 6.12 core-hours (same CI run) and 43.8 and 4.64 (CI run of commit 523d2b7, every value equal), against 64.3 and 7.0 before and 45 minutes of budget; on two cores (taskset, .ci/run of commit 5db0a62, every value equal) 142.0 minutes and 4.63 core-hours, against 110 |
| DR-20 duty-cycle sensor reads its comparator's offset | duty | not yet: no bench draws mismatch on the sensor | open, in the list of open items as duty_mismatch |
| DR-21 model tunes about 10 mV away from the transistors | model's block runs, loop bench, row loop_step | the loop bench prints both locked VCTRLs, their gap and step_error_same_vctrl_pct beside the row's figure at every corner | built. The off band capacitors start where they settle and FULL and HALF carry the core's gates: gap 0.57, 0.40 and 0.80 mV, same-VCTRL error 9.08, 12.69 and 10.42 % beside the row's 1.89, 2.37 and 1.51 % at tt, ss_hot and ff_cold (CI run of commit e2346ab, 2026-12-23 13:35 UTC) |

## 5. Fourth round

The fourth round, DR-22 to DR-25, read the repairs of the third and the plan of relock on
HALF. The table names what the project has done on each. Relock on HALF is not built, so
DR-24 waits for it.

| finding | what it guards | covered by | status and figures |
|---|---|---|---|
| DR-22 watchdog threshold stale after a change of band or ratio | watchdog, band_search, pll_seq | model bench (model with logic) at every corner and N, both stuck levels: REF lost every 5 ns over the first 60 ns after each of the search's five band loads and after the entry to acquisition, and at 100 instants a corner drawn from a fixed seed between reset's release and 0.5 us after lock, beside the earlier cases, 1120 losses a corner; logic bench cases dr22_ref_lost_after_search_loads, dr22_ref_lost_after_acquire_entry, dr22_ref_lost_after_ratio_step, dr22_ref_lost_after_timeout_step and dr22_ref_lost_after_return; planted fault logic_watchdog_ratio_stale | built. The threshold follows HALF's rate, scaled at the edge of each change, and no count is taken while LOSTREF is set. On the old logic the same losses gave 4.04, 4.02 and 4.26 periods at tt, ss_hot and ff_cold; on the mended one 3.20, 3.32 and 3.24 (model bench in the CI run of commit e5d9320, 2026-12-24 03:29 UTC), the worst in the search at M = 8. A second loss in the first 60 ns after the return's acquisition gave up to 6.46 periods before the outage rule and 2.82 after it (logic bench, 2026-12-24, commit 0c4b392) |
| DR-23 no bench stops or restarts the output on REF | clkmux | mux bench at every corner: a run of its own with seven stops by RSTB on REF, each 41 ns low and released onto REF, one during a switch from FULL to REF, four across a REF cycle and two at seeded phases, FULL and HALF running | built, no change to the circuit. Every stop ended CLKOUT low within 2.53 REF cycles and came back on REF within 3.03; the shortest pulse of the run was 1995.5 ps. REF's enable fell at most 10.03 ns after RSTB and the delayed clear rose 17.2 to 27.4 ns after it (signoff sim mux at each corner, 2026-12-24, commit 4e9cc8e) |
| DR-25 a reset speeds the ring before the output stops | hurdle_ctrl, clkmux | mux bench at every corner (benches/mux_reset.py): ring, divider, pump, bias and filter live at the 6 GHz setting, RSTB dropped at eight instants of a FULL cycle and two seeded ones, the core's controls at the logic's lag; project row reset_race; logic case dr25_reset_waits_for_stop; planted fault logic_reset_at_once | built. RSTB follows presetn at once and the logic's reset comes at the third pclk edge after it, 8.7 to 12.3 ns later in the logic case; presetn must stay low 40 ns. With the controls at once, as before, the drops left 62.13, 74.68 and 48.82 ps at tt, ss_hot and ff_cold and up to 6.20 GHz over ten cycles (make reset-today, 2026-12-24, commit e869249); with the logic's lag 82.90, 82.36 and 82.10 ps and at most 5.996 GHz (benches/mux_reset.py, same date and commit) |


## 6. Fifth round

The fifth round, DR-26 to DR-30, read the control logic and its harness. The table holds the
three findings built so far. DR-28 and DR-30 are not built yet.

| finding | what it guards | covered by | status and figures |
|---|---|---|---|
| DR-26 acknowledge clears LOSTREF on a dead reference | watchdog, pll_seq | logic cases dr26_ref_dies_near_own_ack, dr26_ack_written_on_dead_ref; fault logic_ack_on_dead_ref | built. 42 of 72 stops and 6 of 6 writes cleared it before; none after, flagged within 2.84 periods (logic bench, commit c98ca3a) |
| DR-27 band search runs on after the sequencer leaves it | band_search, pll_seq | logic cases dr27_mult_write_late_search_n24, _n16, dr27_ref_lost_late_search_n24, _n16; fault logic_search_no_abort | built. Cycle 221 parked before; all 160 cases relock (logic bench, commit 9d3adeb) |
| DR-29 accepted override too slow for the watchdog | regs, watchdog | model cases lost_after_far_override, lost_after_slowest_override; logic case dr29_override_bound; fault logic_override_unbounded | built. Up to 7.34 periods before; 3.70 at worst after (model with logic, commit 50715d3) |
