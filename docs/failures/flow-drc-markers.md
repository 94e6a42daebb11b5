# Flow: markers of the platform's DRC deck on the routed logic

**Seen.** The flow bench on commit 4152fe3 (`python3 benches/flow.py --work
/work/main/build/flow`, from 2026-12-22 22:30 UTC, CORE_UTILIZATION 50) ended with a clean
router report, no electrical violations, slacks of 39.63 ps (setup) and 19.88 ps (hold), and
125 markers of the platform's KLayout deck. Of these, 90 lay in the routing and placement of
hurdle_ctrl (M4.S.5 44, M1.S.2 29, GATE.S.1 11, V1.S.4 4, M1.S.6 2), 29 inside the kit's
TIEHIx1, TIELOx1, DFFASRHQNx1 and AO211x2 as drawn, and 6 in the via masters of the power
grid and the router.

**Cause.** The router's technology LEF carries none of the deck's parallel-run,
corner-to-corner and notch rules, so it neither avoids nor reports these. Each top-cell marker
of that run was traced to the cell under it in the GDS. Three places held most of them.

| rule | markers | where |
|---|---|---|
| M4.S.5 | 22 of 44 | within 3 um of the bottom edge, where 36 M5 pins stood two tracks apart and the router dropped each to a short M4 stub |
| M1.S.2 | 29 | on the output pin of AND3x1 (11) and OR3x1 (18), whose short stub takes the router's V1 with an M1 pad wider than the stub, 20 nm under the pin's own leg |
| GATE.S.1 | 11 | one place at the start of the first row, a one-site filler between two TIELOx1 |
| M1.S.6, V1.S.4 | 2, 4 | pins of AOI21x1 (M1.S.6), NAND2x1 and OA22x2 (V1.S.4) |

The one-site filler itself was kept. A probe on a 7 um square clip of that run's GDS around the
GATE.S.1 place (the deck at one thread, 2026-12-22 23:21 UTC) gave 11 GATE.S.1 markers with the
74 one-site fillers of the clip in place and 135 with them taken out: an empty one-site gap
breaks the deck's exact gate pitch wherever it falls, so the filler list stays as the platform
has it.

**Attempts.** Each attempt ran the whole flow and deck with the flow's two threads, under
`nice -n 19` beside a sign-off run that held the other cores, as `nice -n 19 python3
benches/flow.py --work /work/flowtry/N/build/flow` in an export of commit 747a05e (the RTL of
4152fe3) with the attempt's flow/config.mk. Each attempt kept the change before it.

| attempt | change | aimed at | run from (UTC) |
|---|---|---|---|
| 1 | PLACE_PINS_ARGS = -min_distance 0.48, pins ten M5 tracks apart instead of two | M4.S.5 at the bottom edge | 2026-12-22 23:19 |
| 2 | AND3x1 and OR3x1 added to DONT_USE_CELLS | M1.S.2 on their output pins | 2026-12-22 23:34 |
| 3 | AOI21x1, OAI21x1, AOI22x1, OAI22x1 and AO211x2 added to DONT_USE_CELLS | M1.S.6 and V1.S.4 at the x1 AOI and OAI pins, AO211x2's marker as drawn | 2026-12-22 23:48 |

The platform's config.mk sets DONT_USE_CELLS after the design's config is read, so the
design's list is set with `override` and repeats the platform's own entries.

The runs gave these figures. Step times are the flow's own, summed over its steps.

| figure | before | attempt 1 | attempt 2 | attempt 3 |
|---|---|---|---|---|
| M4.S.5 | 44 | 4 | 14 | 4 |
| M1.S.2 | 29 | 27 | 1 | 0 |
| GATE.S.1 | 11 | 0 | 0 | 11 |
| M1.S.6 | 2 | 7 | 4 | 0 |
| V1.S.4 in hurdle_ctrl | 4 | 8 | 4 | 9 |
| M4.S.3, M4.S.4 | 0 | 0 | 0 | 2, 2 |
| kit cells as drawn | 29 | 29 | 29 | 28 |
| via masters | 6 | 5 | 5 | 6 |
| drc_violations | 125 | 80 | 57 | 62 |
| route_violations | 0 | 0 | 0 | 0 |
| electrical_violations | 0 | 0 | 0 | 0 |
| setup_slack_ps | 39.63 | 39.14 | 39.36 | 37.08 |
| hold_slack_ps | 19.88 | 17.27 | 16.45 | 18.70 |
| steps to the final report (s) | 382 | 423 | 424 | 497 |
| detailed routing (s) | 239 | 242 | 254 | 341 |
| DRC deck (s) | 367 | 392 | 377 | 436 |
| wall time of the bench (s) | 769 | 838 | 826 | 954 |

Attempt 1 took the bottom edge's M4.S.5 from 22 to 2. GATE.S.1 went with the new placement,
which no longer put a one-site filler between those tie cells. Attempt 2 took M1.S.2 from 27
to 1; synthesis mapped to AND3x2 and OR3x2 (39 each), whose output stub runs into the pin's
bottom leg, so the router's pad merges with the pin. Its M4.S.5 rose from 4 to 14 with the
new routing. Six of them sit at three bottom pins within 0.2 um of the edge, where two stubs
still met although the pins stand 0.48 um apart, and the rest over AO21x1, OR2x2 and
DFFASRHQNx1 in the core.

Attempt 3 removed M1.S.6 and AO211x2's marker, but GATE.S.1 came back with 11 markers in one
place, at a one-site filler beside a BUFx2 near a TIEHIx1. With V1.S.4 at 9, M4.S.3 and
M4.S.4 at 2 each and the router's VIA56 back among the via masters, it ended at 62, above
attempt 2. Its routing also took 341 s, against 254 s.

**Result.** Attempt 2 is adopted into flow/config.mk: pins ten M5 tracks apart and AND3x1
and OR3x1 left out, 57 markers against 125, both slacks met (39.36 and 16.45 ps), router and
electrical at 0. Its flow steps took 424 s to the final report and 377 s for the deck, 801 s
in all at the lowest priority on a loaded machine, against 749 s on an idle one before, well
under 15 minutes. Attempt 3's cell list is not adopted. The rest of the 57 markers are the
kit cells' 29 as drawn, the grid's 5 via masters, and 23 router shapes, 14 of them M4.S.5.

**Later, with the watchdog's band 0 after reset.** The control logic grew by the watchdog's
thresholds from band 0's counts, and the same configuration gave 86 markers (flow bench on
commit fd44625, 2026-12-23), with 31.58 ps setup and 19.61 ps hold. Its new markers lay in
the logic's own routing (M1.S.6 8 to 16, M4.S.3 to S.5 10 to 16, V1.S.4 5 to 8, and 11 of
GATE.S.1). Two placements were run side by side on commit 8901d45 (2026-12-23 13:00 UTC):
CORE_UTILIZATION 40 gave 59 markers (33.33 and 19.95 ps), and PLACE_DENSITY 0.50 gave 55
(35.96 and 16.22 ps), router and electrical at 0 in both. PLACE_DENSITY 0.50 is adopted.
