# Hurdle control logic through the asap7 flow

## 1. Overview

The control logic (rtl/, top module hurdle_ctrl) runs through the stock
OpenROAD-flow-scripts flow on its asap7 platform, from synthesis to the routed GDS and the
platform's KLayout DRC. The flow bench runs it and reads its figures from the flow's own
reports. The flow itself stays where it is installed ($FLOW_HOME), untouched; these files
configure and drive it.

| file | job |
|---|---|
| config.mk | design configuration: sources, constraints, corners, floorplan, repair |
| hurdle_ctrl.sdc | clocks, ports, crossings and derates, in ps and fF |
| post_cts.tcl | constraints read again on the built tree, then timing repair |
| corner_report.tcl | setup at the slow corner, hold at the fast one, check_setup |
| run.sh | a fresh run from synthesis to DRC into build/flow |
| plot_layout.py | docs/plots/logic_layout.png from the routed GDS |

## 2. Running

`make flow` runs `python3 benches/flow.py`, which runs flow/run.sh into build/flow (or into
$SIGNOFF_DIR under signoff) and prints the figures of section 5. `--reuse` reads a finished
run without running the flow again, for development only. `make flow-plot` draws the
routed logic from the last run with the klayout module of $PYTHON_EXE.

The flow takes a quarter of the cores it may use, one or two threads: two on eight cores,
one on two, since signoff keeps a bench run a core going beside it. Its own steps get that
NUM_CORES, and the platform's DRC deck, which asks for 8 threads, runs from a copy in
build/flow that asks for the same. The flow runs from
its work folder, since extraction writes a file into the current folder. Every run starts
afresh, because the flow's make would keep a finished step after the RTL or the SDC changed.

The flow's `make lvs` fails as installed, so nothing here runs it and the routed logic has
no LVS.

## 3. Configuration

The settings that differ from the platform's defaults are these.

| setting | value | reason |
|---|---|---|
| VERILOG_FILES | rtl/*.sv | every module of the logic, a new one included |
| SYNTH_HDL_FRONTEND | slang | SystemVerilog through yosys's read_slang |
| CORNER | WC | synthesis maps at the slow corner |
| CORNERS | slow fast | every step after synthesis times and repairs both |
| SLOW_LIB_FILES, FAST_LIB_FILES | WC and BC NLDM lists | SS at 0.63 V and 100 C, FF at 0.77 V and 25 C |
| ABC_CLOCK_PERIOD_IN_PS | 1200 | FB's period, the fastest clock |
| CORE_UTILIZATION | 50 % | 57 % after repair and the tree; the die's area sets the DRC deck's run time |
| CORE_MARGIN | 2 um | routing room between the 117 signal pins and the rows |
| PLACE_PINS_ARGS | -min_distance 0.48 | pins ten M5 tracks apart, so that their M4 stubs do not meet |
| DONT_USE_CELLS | the platform's list, AND3x1, OR3x1 | their output pins take the router's V1 with an M1 notch |
| SKIP_CTS_REPAIR_TIMING | 1 | repair runs in post_cts.tcl instead |
| POST_CTS_TCL | post_cts.tcl | SDC read again, repair, detailed placement |
| HOLD_SLACK_MARGIN | 20 ps | hold repair aims past zero |
| POST_FINAL_REPORT_TCL | corner_report.tcl | writes 6_corners.rpt |

The port budgets count from each clock's mean arrival at its registers, which the SDC
measures once the tree is built (`at_mean_arrival` of /opt/signoff/sdc.tcl). The flow's own
repair after the tree would see the budgets of the ideal clock, so post_cts.tcl sets
`clock_tree_built`, reads the SDC again and then repairs.

## 4. Clocks and exceptions

Three clocks reach the logic, each with its own reset synchroniser.

| clock | port | period (ps) | high (ps) | note |
|---|---|---|---|---|
| REF | ref_clk | 4000 | 2000 | reference, 250 MHz |
| FB | fb | 1200 | 156 | fastest band of the search at the fast corner, one HALF cycle high |
| PCLK | pclk | 4000 | 2000 | register bus |

The watchdog has no faster clock of its own and runs on FB. Its caught flop takes
caught_meta on FB's falling edge and so gets FB's real high time of 156 ps. REF's
falling-edge flops (up_strobe, dn_strobe, fb_count's g_fall) feed REF's rising-edge flops
over half a period and are timed as such. A 5 % derate, 0.95 early and 1.05 late, applies at
both corners.

Each crossing is synchronised in the logic. The SDC bounds its data path with
`set_max_delay -ignore_clock_latency` and removes its hold check, which has no meaning
between unrelated clocks.

| from | to | bound (ps) | what crosses |
|---|---|---|---|
| FB | REF | 1200 | Gray count into g_fall, LOSTREF into u_lost and the core controls it forces, turn clearing the REF catches |
| REF | FB | 1200 | threshold thermometer, arm, hold_ready and pll_seq's acknowledge into u_levels, catches into caught_meta |
| PCLK | FB | 1200 | acknowledge toggle into u_levels, the logic's reset (low_seen, three pclk edges after presetn falls) into u_fb_rst |
| PCLK | REF | 4000 | request toggle and the settings it holds, the duty-cycle sensor's enable, the logic's reset into u_ref_rst |
| REF | PCLK | 4000 | status and the duty reading, taken once two samples agree, and event toggles |
| FB | PCLK | 4000 | LOSTREF into u_status and u_events |

The bound from FB is one FB period although REF is slower: a Gray bit must settle before the
next one may move.

Ports are budgeted at 20 % of their clock's period, driven by BUFx2 (clocks BUFx4) and
loaded with 4 fF.

| ports | clock | delay (ps) | note |
|---|---|---|---|
| psel, penable, pwrite, paddr, pwdata, presetn | PCLK | 800 in | |
| prdata, pready, pslverr, rstb | PCLK | 800 out | rstb follows presetn |
| upmon, dnmon, slip | REF | 800 in | asynchronous, no hold check |
| duty_q | REF | 800 in | launched by REF's rising edge in the sensor, taken on the falling edge |
| bt, div, icp, pfdrst, preset, freeze, selref, selfull, selhalf, lock, duty_en, duty_chop | REF | 800 out | duty_chop launched by REF's falling edge |
| lostref, clrref | FB | 240 out | straight from the watchdog's lost flop |

## 5. What the bench reads

The bench prints five figures and its run time. A missing report, an unread section or a
failed step of the flow makes it exit non-zero, and a figure it could not read is not printed.

| figure | report | what |
|---|---|---|
| setup_slack_ps | reports/.../6_corners.rpt | least slack of setup and recovery checks at the slow corner, routed and extracted |
| hold_slack_ps | reports/.../6_corners.rpt | least slack of hold and removal checks at the fast corner |
| drc_violations | reports/.../6_drc.lyrdb | markers of the platform's KLayout deck on 6_final.gds |
| route_violations | reports/.../5_route_drc.rpt | the detailed router's final violations, checked against its metric |
| electrical_violations | reports/.../6_finish.rpt | slew, capacitance and fanout violations at either corner |

Both slacks count only while check_setup is clean in 6_corners.rpt, since an unconstrained
port or endpoint would be missing from them. The deck runs hierarchically, so a marker
inside a kit cell stands once for every placement of that cell in the same surroundings.

## 6. Results

These figures come from the flow bench in the CI run of commit c98ca3a (2026-12-25 09:48 UTC),
on the RTL with the override's bound and the live acknowledge, and the pin spacing and cell
list of section 3.

| figure | value | bound |
|---|---|---|
| setup_slack_ps | 38.38 | 0 or more |
| hold_slack_ps | 15.59 | 0 or more |
| drc_violations | 76 | 0 |
| route_violations | 0 | 0 |
| electrical_violations | 0 | 0 |

The run took 1656 s of wall time and 1598 s of CPU beside the other benches of the sign-off,
720 s of it for the DRC deck. The routed logic holds 3650 cells besides fill and taps, 459 of
them flip-flops, on 469 um2 at 56 % utilisation. The picture
docs/plots/logic_layout.png is drawn from this run's GDS by flow/plot_layout.py, with the
cell rows' outlines, M1 to M7 and their vias.

The worst setup path is the watchdog's FB half cycle: caught_meta, on FB's rising edge,
through its output inverter to caught, on the falling edge 156 ps later, with 38.4 ps to
spare at the slow corner. The recovery of caught from FB's reset synchroniser over the same
half cycle follows with 47.6 ps. Both hold, so the RTL needs no change, but a quarter of the
half cycle is all the margin there is. The worst REF path, from the FB count's synchroniser
through the band's scaling to the watchdog's threshold, has 575 ps to spare, and the
override's check from paddr to pslverr 720 ps. The worst hold check, 15.6 ps at the fast
corner, is the register bus's data input to the flag of a loss of lock.

## 7. DRC

The router's report is clean, while the platform's deck marks 76 places. They fall into
three kinds.

| where | rules | markers |
|---|---|---|
| the routing and placement of hurdle_ctrl | M4.S.5 16, M1.S.6 11, V1.S.4 10, M1.S.2 2, M1.S.4-5 1 | 40 |
| kit cells as drawn (TIEHIx1, TIELOx1, DFFASRHQNx1, AO211x2) | LIG.LISD.S.7 16, V0.S.1 6, V1.S.4 4, LIG.SDT.S.8 2, GATE.ACTIVE.S.4 2 | 30 |
| via masters of the power grid | V2.M3.AUX.2 1, V4.M5.AUX.2 2, V5.M6.AUX.2 3 | 6 |

The same flow on the RTL with the search's abort gave 91 markers, 56 of them in the routing
(flow bench in the CI run of commit 8e4390f), on the RTL before the abort 67 (CI runs of
commits e5d9320 and 8ae1cc7), and on the RTL of commit 747a05e 57, of which 23 in the
routing.
The kit cells' and the via masters' markers stay nearly the same from one RTL to the next,
while the routing's follow the placement.

The router's technology LEF carries none of the deck's parallel-run, corner-to-corner and
via-width rules, so it neither avoids nor reports these. Two settings keep the largest groups
away. With the placer's default of two M5 tracks between pins, the pins on the bottom edge
stood side by side and the router dropped each to a short M4 stub, on adjacent tracks. Ten
tracks apart, 6 of the 14 M4.S.5 markers of the run of commit 747a05e were left at the pins. AND3x1 and OR3x1 take the
router's V1 on a short output stub with an M1 pad that leaves a notch under the pin's own leg.
Left out of synthesis, they give way to AND3x2 and OR3x2, and the 29 M1.S.2 markers they
carried are gone.

The kit offers one flip-flop with an asynchronous reset, DFFASRHQNx1, and each of the 410
takes a tie cell on its unused set or reset input, so the tie cells' markers come with every
register. The one-site filler stays in the filler list: without it each one-site gap breaks
the deck's exact gate pitch.

The platform's own example design gcd, run through the same flow and deck on the same day
outside the project, shows 41 markers: GATE.S.1 22, M1.S.2 9 and V1.S.4 1 in its top cell,
4 inside its DFFHQx4 flip-flop, and 5 in the same three via masters of the grid. The DRC figure
therefore stays above zero with the stock flow and deck.
