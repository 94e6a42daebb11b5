# Flow DRC, attempt 3: five more cells left out

**Change.** AOI21x1, OAI21x1, AOI22x1, OAI22x1 and AO211x2 added to DONT_USE_CELLS in
flow/config.mk, on top of attempt 2. It was aimed at the M1.S.6 and V1.S.4 markers on the x1
AOI and OAI pins, and at AO211x2's marker as drawn.

**Run.** The flow bench, `nice -n 19 python3 benches/flow.py --work /work/flowtry/3/build/flow`,
from 2026-12-22 23:48 UTC, in an export of commit 747a05e (the RTL of commit 4152fe3) with
the attempt's flow/config.mk, two threads, beside a sign-off run.

**Markers.** The deck marked 62 places, more than the 57 of attempt 2.

| rule | attempt 2 | attempt 3 |
|---|---|---|
| M4.S.5 | 14 | 4 |
| M1.S.2 | 1 | 0 |
| GATE.S.1 | 0 | 11 |
| M1.S.6 | 4 | 0 |
| V1.S.4 in hurdle_ctrl | 4 | 9 |
| M4.S.3, M4.S.4 | 0, 0 | 2, 2 |
| kit cells as drawn | 29 | 28 |
| via masters | 5 | 6 |
| drc_violations | 57 | 62 |

The M1.S.6 markers and AO211x2's went, but GATE.S.1 came back with 11 markers in one place,
at a one-site filler beside a BUFx2 near a TIEHIx1, and the router's VIA56 came back among
the via masters. Setup and hold slack were 37.08 and 18.70 ps, router and electrical 0, and
detailed routing took 341 s against 254. The change was not kept.

The rest of the markers are out of reach of the flow's settings: the kit's cells as drawn
and the grid's via masters hold about 34 of them, and the router's technology LEF lacks the
deck's parallel-run, corner and via-width rules, so it neither avoids nor reports the
others. The whole account is in design failure 'Flow: markers of the platform's DRC deck on
the routed logic'.
