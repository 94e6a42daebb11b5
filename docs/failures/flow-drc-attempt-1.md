# Flow DRC, attempt 1: pins ten M5 tracks apart

**Change.** `PLACE_PINS_ARGS = -min_distance 0.48` in flow/config.mk, so that the pins of
hurdle_ctrl stand ten M5 tracks apart instead of two. It was aimed at the M4.S.5 markers
along the bottom edge, where 36 pins two tracks apart left the router short M4 stubs.

**Run.** The flow bench, `nice -n 19 python3 benches/flow.py --work /work/flowtry/1/build/flow`,
from 2026-12-22 23:19 UTC, in an export of commit 747a05e (the RTL of commit 4152fe3) with
the attempt's flow/config.mk, two threads, beside a sign-off run.

**Markers.** The platform's KLayout deck marked 80 places, against 125 before the change.

| rule | before | after |
|---|---|---|
| M4.S.5 | 44 | 4 |
| M1.S.2 | 29 | 27 |
| GATE.S.1 | 11 | 0 |
| M1.S.6 | 2 | 7 |
| V1.S.4 in hurdle_ctrl | 4 | 8 |
| kit cells as drawn | 29 | 29 |
| via masters | 6 | 5 |
| drc_violations | 125 | 80 |

The router and the electrical checks stayed at 0, with 39.14 ps of setup and 17.27 ps of
hold slack. The change was kept, and attempt 2 built on it.

The whole account of the markers, their causes and the three attempts is in design failure
'Flow: markers of the platform's DRC deck on the routed logic'.
