# Flow DRC, attempt 2: AND3x1 and OR3x1 left out

**Change.** AND3x1 and OR3x1 added to DONT_USE_CELLS in flow/config.mk, on top of attempt 1.
It was aimed at the M1.S.2 markers on those cells' output pins, whose short stub takes the
router's V1 with an M1 pad 20 nm under the pin's own leg. Synthesis then maps to AND3x2 and
OR3x2, whose stub runs into the pin's bottom leg.

**Run.** The flow bench, `nice -n 19 python3 benches/flow.py --work /work/flowtry/2/build/flow`,
from 2026-12-22 23:34 UTC, in an export of commit 747a05e (the RTL of commit 4152fe3) with
the attempt's flow/config.mk, two threads, beside a sign-off run.

**Markers.** The deck marked 57 places, against 80 after attempt 1.

| rule | attempt 1 | attempt 2 |
|---|---|---|
| M4.S.5 | 4 | 14 |
| M1.S.2 | 27 | 1 |
| GATE.S.1 | 0 | 0 |
| M1.S.6 | 7 | 4 |
| V1.S.4 in hurdle_ctrl | 8 | 4 |
| kit cells as drawn | 29 | 29 |
| via masters | 5 | 5 |
| drc_violations | 80 | 57 |

Router and electrical checks stayed at 0, with 39.36 ps of setup and 16.45 ps of hold slack.
This configuration is the one adopted in flow/config.mk. Of its 57 markers, 29 lie inside
the kit's TIEHIx1, TIELOx1, DFFASRHQNx1 and AO211x2 as drawn and 5 in the grid's via masters.

**Later figures with the same configuration.** The logic has grown since. With the
watchdog's thresholds from band 0 the deck marked 86 places at placement density 0.60 and
55 at 0.50, which was adopted (flow bench, commit 8901d45, 2026-12-23 13:00 UTC). With the
duty readout's chop it marked 67 (flow bench in the CI run of commit 854da91, 2026-12-23
18:18 UTC).

The whole account is in design failure 'Flow: markers of the platform's DRC deck on the
routed logic'.
