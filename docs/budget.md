# Hurdle: simulation budget

## 1. Scope

CI runs on the machine that submits the work, which has at least two cores, and stops at
120 minutes. The sign-off is budgeted to finish within 45 minutes of wall time on eight cores
and within 110 minutes, about 3 core-hours of CPU, on two. Every bench's time-out is at least
twice its longest run under a full CI, so that a slower machine of the same kind still
passes. This document gives each bench's measured cost, the run that measured it, and the
cuts made to reach the budget with the figures they moved.

Each bench prints its whole CPU time (bench_cpu_s, the bench's process and every ngspice or
flow process it waited for) and its wall time (runtime_s). `make times` lists both for every
bench and corner of the last signoff run.

## 2. Scheduling

signoff keeps one bench run a core going. Within a bench, ngspice runs go side by side in a
quarter of the cores present (hurdle.spice.workers), at least one, so a bench takes two
workers on eight cores and one on two, and the flow takes as many threads. The cores come
from the process's affinity, which `taskset` narrows.

Eight bench runs with two workers each kept up to sixteen ngspice runs going on eight cores,
and the load average stood near 12 through the rows of the CI run of commit e5d9320. Each
run's CPU grows when more runs than cores share them. The same 5.2 ns stretch of the reset
bench (tt) cost 11.3 s of CPU alone, 12.1 s as one of eight copies side by side, 14.4 s as one
of twelve and 14.9 s as one of sixteen (2026-12-24, 06:20 UTC, nothing else running). So
`make signoff` now gives the run a folder of shared cores, one file a core, and every ngspice
run of every bench, and the flow, holds one of them (an exclusive lock) while it runs. Runs
never outnumber the cores, and a bench's own workers still fill cores that the others leave
idle.

The whole-loop bench holds the run's longest chain: one ngspice run of 100 reference cycles
a corner, which no worker can split. It runs at normal priority and every other bench at
nice 10, so that on a full machine the loop's runs keep their cores while the others fill
what is left. In the run of section 3 the loop's step run cost 3.67 to 3.92 s of CPU a
simulated ns, against 7.7 in the CI run of commit 2d02a93 with every bench at one priority.

## 3. Measured cost on eight cores

The last CI run, .ci/run on a clean clone of commit 79e3a95 with an empty HOME beside the
project's shared lock (2026-12-25 11:11 UTC, eight cores, nothing else running), adds the override-entry sweep as a make target outside CI and the documents of
the run below. It exited 0 with SIGNOFF OPEN, 31 of 32 rows met and 10 of 10 planted faults
caught, and took 67.1 minutes of wall time (4028 s) and 7.41 core-hours (26,498 s of user
and 189 s of system time). Every printed figure equals the run of commit c98ca3a below.
The benches that neither run's change touched took 1,189 s more than there, vco 20 %,
divider 11 %, loop 2 %, so the machine's own speed moved again between the two runs an hour
apart. The table gives each bench's CPU and wall time in seconds at tt, ss_hot and ff_cold.

| bench | CPU s | wall s |
|---|---|---|
| vco | 187, 137, 146 | 187, 138, 146 |
| divider | 1723, 1861, 2278 | 1753, 1163, 1156 |
| divider_mm | 2661 | 1445 |
| mux | 1001, 968, 1394 | 1506, 1959, 1698 |
| loop | 1663, 1613, 1875 | 2647, 1688, 1953 |
| model | 410, 815, 414 | 502, 739, 440 |
| duty | 1557, 1556, 1649 | 1137, 1265, 1333 |
| logic | 240 | 309 |
| flow | 1558 | 1629 |

The rows took 3579 s and the ten planted faults 434 s. Every time-out is at least twice its
bench's wall time, the loop's at tt by 2.04 times.

The CI run before it, .ci/run on a clean clone of commit c98ca3a with an empty HOME beside the
project's shared lock (2026-12-25 09:48 UTC, eight cores, nothing else running), adds the
override's bound and the live acknowledge with their cases and two planted faults, and the
harness's longer step of section 10, to the run of commit 8e4390f below. It exited 0 with
SIGNOFF OPEN, the lock equal, the same 31 of 32 rows met and 10 of 10 planted faults caught,
and took 67.1 minutes of wall time (4026 s) and 7.09 core-hours (25,332 s of user and 178 s
of system time). Every printed figure equals the run of commit 8e4390f but the watchdog's at
tt and ff_cold and the routed logic's. The table gives each bench's CPU and wall time in
seconds at tt, ss_hot and ff_cold in that run.

| bench | CPU s | wall s |
|---|---|---|
| vco | 156, 109, 128 | 1056, 114, 796 |
| divider | 1577, 1663, 2038 | 1129, 1154, 1145 |
| divider_mm | 2472 | 1348 |
| mux | 927, 894, 1342 | 1414, 1385, 2295 |
| loop | 1713, 1520, 1821 | 1787, 1689, 1927 |
| model | 384, 766, 401 | 512, 984, 399 |
| duty | 1514, 1527, 1679 | 1262, 1229, 1199 |
| logic | 229 | 283 |
| flow | 1598 | 1656 |

The rows took 3534 s and the ten planted faults 476 s. The benches' CPU came to 24,458 s
against 20,393 s in the run of commit 8e4390f. The benches that the change left alone, vco,
divider, divider_mm, mux, loop and duty, took 3,220 s of it, 11 to 27 % each, which is the
machine's own speed between runs. The flow took 505 s more on a logic of 3650 cells against
3160, the model bench 289 s and the logic bench 51 s more, against the side-by-side
measures of section 10. The vco bench's runs waited for shared cores, 1056 s of wall time for
156 s of CPU at tt, past half its time-out of 30 minutes, which is now 40. Every other
time-out is more than twice its bench's wall time.

The CI run before it, .ci/run on a clean clone of commit 8e4390f with an empty HOME beside the
project's shared lock (2026-12-25 06:42 UTC, eight cores, nothing else running), holds the
same logic, cases and faults as the run of commit e57cd86 below, whose three later commits
change documents and share one loop among the late-search cases. It exited 0 with SIGNOFF
OPEN, the lock equal, the same 31 of 32 rows met and 8 of 8 planted faults caught, and took
51.8 minutes of wall time (3109 s) and 5.88 core-hours (21,023 s of user and 139 s of system
time). Every printed figure equals the run of commit e57cd86. The table gives each bench's
CPU and wall time in seconds at tt, ss_hot and ff_cold in that run.

| bench | CPU s | wall s |
|---|---|---|
| vco | 132, 97, 105 | 132, 174, 173 |
| divider | 1451, 1458, 1834 | 1225, 1093, 1096 |
| divider_mm | 2138 | 1385 |
| mux | 805, 761, 1108 | 1299, 1244, 2463 |
| loop | 1363, 1210, 1411 | 1540, 1287, 1482 |
| model | 320, 618, 324 | 318, 593, 284 |
| duty | 1234, 1291, 1462 | 1008, 1092, 964 |
| logic | 178 | 196 |
| flow | 1093 | 1152 |

The rows took 2753 s and the eight planted faults 343 s. The benches' CPU came to 20,393 s,
against 23,870 s an hour before and 21,641 s in the run of commit 8ae1cc7. Every time-out is
more than twice its bench's wall time, the mux bench's at ff_cold by about 10 %.

The CI run before it, .ci/run on a clean clone of commit e57cd86 with an empty HOME (2026-12-25
05:32 UTC, eight cores, nothing else running), adds the search's abort with its four logic
cases and eighth planted fault, and the logic harness's cheaper reads (section 9), to the run
of commit 8ae1cc7 below. It exited 0 with SIGNOFF OPEN, the same 31 of 32 rows met and 8 of
8 planted faults caught, and took 62.4 minutes of wall time (3744 s) and 6.84 core-hours
(24,462 s of user and 170 s of system time). Every printed figure equals the run of commit
8ae1cc7 but the routed logic's. The table gives each bench's CPU and wall time in seconds at
tt, ss_hot and ff_cold in that run.

| bench | CPU s | wall s |
|---|---|---|
| vco | 182, 149, 146 | 183, 327, 759 |
| divider | 1657, 1850, 2167 | 1658, 965, 1205 |
| divider_mm | 2642 | 1447 |
| mux | 936, 918, 1244 | 1453, 1431, 1655 |
| loop | 1639, 1541, 1680 | 2008, 1728, 1825 |
| model | 348, 738, 381 | 356, 1104, 372 |
| duty | 1346, 1425, 1442 | 1059, 1091, 1392 |
| logic | 200 | 248 |
| flow | 1239 | 1336 |

The rows took 3381 s and the eight planted faults 346 s. The benches' CPU rose from 21,641 s
to 23,870 s. The logic bench took 95 s more and the model bench 126 s less, as section 9
measured side by side. Every bench that the change left alone took more CPU than in the run
of commit 8ae1cc7, by 2,260 s in all, the loop 667 s and the divider 787 s of it, which is
the machine's own speed between runs. Every time-out is more than twice its bench's wall
time in this run.

The CI run before those, .ci/run on a clean clone of commit 8ae1cc7 with an empty HOME (2026-12-24
08:31 UTC, eight cores, nothing else running), holds every row, corner, condition, instant
and planted fault of the run of commit e5d9320 below, with the shared cores of section 2 and
the cheaper decks of section 6. It exited 0 with SIGNOFF OPEN, the same 31 of 32 rows met and
7 of 7 planted faults caught, and took 56.4 minutes of wall time (3384 s) and 6.24
core-hours (22,322 s of user and 159 s of system time), 11.4 minutes over the budget. The
load average stayed near 8 through the rows. The table gives each bench's CPU and wall time
in seconds at tt, ss_hot and ff_cold in that run.

| bench | CPU s | wall s |
|---|---|---|
| vco | 149, 114, 115 | 149, 195, 115 |
| divider | 1473, 1547, 1867 | 1010, 1150, 966 |
| divider_mm | 2290 | 1785 |
| mux | 840, 816, 1179 | 1297, 1146, 1597 |
| loop | 1413, 1301, 1479 | 2142, 1466, 1604 |
| model | 404, 773, 416 | 408, 1122, 430 |
| duty | 1308, 1383, 1475 | 1181, 1066, 1069 |
| logic | 105 | 163 |
| flow | 1194 | 1248 |

The rows took 2973 s and the seven planted faults 398 s. Against the run of commit e5d9320
the benches' CPU fell from 28,370 s to 21,641 s, by 6,729 s. The cheaper decks account for
about 2,200 s of it at the rates of section 6. The rest came from runs no longer
outnumbering the cores and from the machine's own speed, which spreads by a fifth between
runs an hour apart. Every value printed equal to that run but those that section 6 names: loop_step at
ss_hot 2.37 to 2.55 % and at ff_cold 1.51 to 1.48 %, the reset's shortest pulses and
reset_max_ghz at ff_cold, and bandwidth in its fourth digit.

The loop bench now waits for cores that it used to share. At tt its preparation run, 55 s of
CPU, took 327 s of wall time, and its step run took 1496 s of wall time for 1193 s of CPU,
since the benches' own Python processes hold no shared core. The loop at tt thus ended
2142 s after its start against 1643 s before, and its three corners, which signoff starts
only as the first benches end, hold the run's end. Every time-out is more than twice its
bench's wall time in this run: the loop's 90 minutes against 35.7, the mux's 90 against 26.6,
divider_mm's 100 against 29.8, the model's 40 against 18.7 and the flow's 75 against 20.8.

The CI run before it, .ci/run on a clean clone of commit e5d9320 with an empty HOME (2026-12-24
03:29 UTC, eight cores, nothing else running), holds the fourth round's repairs: the mux
bench's REF run and reset runs, the watchdog's 1120 losses a corner in the model bench, the
logic bench's 56 cases and seven planted faults, four of them the logic's own tests. It
exited 0 with SIGNOFF OPEN and took 72.9 minutes of wall time (4374 s) and 8.17 core-hours
(29,220 s of user and 200 s of system time), 27.9 minutes over the budget. The table gives
each bench's CPU and wall time in seconds at tt, ss_hot and ff_cold in that run.

| bench | CPU s | wall s |
|---|---|---|
| vco | 156, 121, 125 | 245, 171, 182 |
| divider | 1868, 1869, 2352 | 1603, 1586, 1963 |
| divider_mm | 3072 | 2583 |
| mux | 1058, 1051, 1609 | 1359, 1491, 2232 |
| loop | 1847, 1832, 2022 | 1643, 1664, 1836 |
| model | 536, 980, 570 | 649, 1061, 684 |
| duty | 1775, 1862, 2059 | 1209, 1194, 1238 |
| logic | 115 | 161 |
| flow | 1491 | 1758 |

The rows took 3882 s and the seven planted faults 480 s. Against the run of commit 854da91
below, the repairs account for about 2,400 s (section 8), yet the benches that did not change
took 300 to 850 s more a corner as well: the divider 1868 against 1571 at tt, the loop 1847
against 1451, the duty bench 1775 against 1219 and the flow 1491 against 861. The load
average stood near 12 on eight cores through the rows, since the reset runs and the model
with logic add workers of their own, and each run's CPU grows when more runs share the cores
and their caches (section 2). The mux bench at ff_cold ran 2232 s and the flow 1758 s, so after this run
their time-outs were raised from 75 to 90 minutes and from 60 to 75, each now more than twice
its run; every other time-out is more than twice its bench's wall time here.

The CI run before it, .ci/run on a clean clone of commit 854da91 with an empty HOME (2026-12-23
18:18 UTC, eight cores, nothing else running), holds the chopped duty-cycle sensor and the
logic case of its chopped readout. It exited 0 with SIGNOFF OPEN and took 49.2 minutes of
wall time (2953 s) and 5.59 core-hours (19,999 s of user and 141 s of system time), 4.2
minutes over the budget. The table gives each bench's CPU and wall time in seconds at tt,
ss_hot and ff_cold in that run.

| bench | CPU s | wall s |
|---|---|---|
| vco | 153, 113, 122 | 226, 170, 166 |
| divider | 1571, 1596, 1969 | 1428, 1443, 1743 |
| divider_mm | 2535 | 2125 |
| mux | 285, 289, 365 | 458, 501, 677 |
| loop | 1451, 1403, 1498 | 1306, 1236, 1340 |
| model | 309, 609, 325 | 564, 694, 481 |
| duty | 1219, 1223, 1311 | 858, 811, 851 |
| logic | 77 | 109 |
| flow | 861 | 1046 |

The rows took 2595 s and the five planted faults 348 s. Against the run of commit e2346ab
below, the duty bench's CPU grew by 538 to 573 s a corner and the duty fault's own check with
it: the chopper's switches and the 16 chopped cycles before each window lengthen every
reading run, the fault check's reading too. The other benches moved by a few per cent either way, as this machine does from run to
run. Every time-out stays at least twice the longest wall time of its bench in this run and
in the two-core run of section 4; the duty bench's two-core figure there predates the
chopper, and its 60 minutes are more than four times its longest wall time here.

The CI run of commit e2346ab (2026-12-23 13:35 UTC, eight cores, empty HOME, nothing else
running) held the watchdog's new cases, the twelve stops by RSTB, the model's tuning runs
with the core's gates and the fifth planted fault. It exited 0 with SIGNOFF OPEN and took
45.7 minutes of wall time (2740 s) and 5.06 core-hours (18,117 s of user and 94 s of system
time), 0.7 minutes over the budget. The table gives each bench's CPU and wall time in seconds
at tt, ss_hot and ff_cold in that run.

| bench | CPU s | wall s |
|---|---|---|
| vco | 140, 107, 116 | 211, 147, 171 |
| divider | 1550, 1574, 1928 | 1408, 1440, 1682 |
| divider_mm | 2405 | 2045 |
| mux | 295, 302, 420 | 474, 525, 768 |
| loop | 1569, 1425, 1587 | 1415, 1286, 1366 |
| model | 283, 595, 320 | 499, 676, 457 |
| duty | 681, 689, 738 | 516, 503, 512 |
| logic | 75 | 112 |
| flow | 810 | 991 |

The five planted faults took 185 s there.

The figures below come from .ci/run on a clean clone of commit 47fab59 with an empty HOME,
started 2026-12-23 06:31 UTC on this machine's eight cores, with nothing else running. The
table gives each bench's CPU and wall time at each corner, in seconds, and its time-out.

| bench | corner | CPU s | wall s | workers | its largest runs | time-out (min) |
|---|---|---|---|---|---|---|
| vco | tt, ss_hot, ff_cold | 139, 102, 111 | 198, 155, 159 | 2 | 18 band runs, 75 s of CPU in all at tt | 30 |
| divider | tt, ss_hot, ff_cold | 1840, 1894, 2291 | 1674, 1728, 2016 | 2 | the phase-transfer run, 369 s of CPU at tt | 80 |
| divider_mm | tt | 2928 | 2452 | 2 | 64 draw runs, 2898 s of CPU in all, 45 s each on average | 100 |
| mux | tt, ss_hot, ff_cold | 257, 325, 424 | 406, 582, 793 | 1 | the switch run, 356 s of CPU at ff_cold | 30 |
| loop | tt, ss_hot, ff_cold | 1902, 1856, 1957 | 1749, 1654, 1770 | 2 | the step run, 1581, 1476 and 1556 s of CPU | 90 |
| model | tt, ss_hot, ff_cold | 317, 618, 302 | 573, 762, 447 | 2 | the pfd's block run, 124 s of CPU at ss_hot | 40 |
| logic | none | 63 | 95 | 1 | one Icarus run of 45 cases | 15 |
| flow | none | 1094 | 1288 | 2 threads | the flow's steps, then the platform's DRC deck | 60 |
| duty | tt, ss_hot, ff_cold | 946, 981, 1058 | 663, 670, 677 | 2 | seven reading runs, about 135 s of CPU each at tt beside other work | 60 |

The rows took 3112 s of wall time and the four planted faults 214 s. The whole .ci/run took
55.6 minutes of wall time (3336 s) and 6.12 core-hours of CPU (21,898 s of user and 129 s
of system time, `/usr/bin/time` around .ci/run). The benches' own CPU adds up to 21,404 s,
and pytest, netlisting, the faults and signoff itself make the rest. The run was within
CI's 120 minutes but missed the 45-minute budget by 10.6 minutes.

The release run of the same commit on the same machine (`signoff run signoff/hurdle.toml
--release`, 2026-12-23 07:28 to 08:13 UTC, nothing else running) printed every figure equal
to the CI run's, but its benches took about a fifth less CPU: the loop 1385, 1408 and 1590 s,
the divider 1437, 1468 and 1888 s, divider_mm 2448 s, the duty bench 743 to 795 s and the
flow 897 s. The sign-off alone took 44.7 minutes and 4.92 core-hours there, which with
pytest and netlisting would put a CI run at about 46 minutes. The same machine's speed thus
spreads by a fifth between two runs an hour apart, and the budget is judged on the slower.

The last commit's own CI run, from a clean clone of commit 523d2b7 (2026-12-23 08:32 UTC,
eight cores, empty HOME, nothing else running), differs from 47fab59 only in documents, the
divider bench's time-out and the loop bench's runner. It printed every value equal to the run
above and took 43.8 minutes of wall time (2625 s) and 4.64 core-hours (16,604 s of user and
82 s of system time), within the 45-minute budget: rows 2422 s, faults 195 s. Its benches'
CPU was the loop 1245, 1239 and 1465 s, the divider 1329, 1368 and 1708 s, divider_mm 2285 s,
the duty bench 784 to 862 s, the flow 960 s, the model 240 to 574 s and the mux 193 to 243 s.
Every bench's time-out is at least twice its wall time in the slower run of 47fab59.

The slower CI run's length is set by the CPU in all: 6.12 core-hours on eight cores is 46 minutes even with
every core busy throughout. Two benches whose rows come last in the specification, the duty
sensor's and the flow's, start only when the first benches free their cores, and the flow,
about 21 minutes on its own, ran alone for the rows' last minutes before the faults.

## 4. Two cores

The two-core run is .ci/run on a clean clone of commit 5db0a62 with an empty HOME under
`taskset -c 0,1` (so that `nproc` gives 2), started 2026-12-23 10:31 UTC on this machine. Other
work ran on the six other cores throughout, none on those two. It exited 0 with SIGNOFF OPEN,
the same rows met as in section 3, all four planted faults caught, and values.csv equal
line for line to the CI run of commit 523d2b7. The table gives each bench's CPU at each
corner in seconds; each bench ran one ngspice run at a time there, so its wall time equals
its CPU.

| bench | tt | ss_hot | ff_cold | time-out (min) |
|---|---|---|---|---|
| vco | 117 | 89 | 94 | 30 |
| divider | 1233 | 1266 | 1589 | 80 |
| divider_mm | 2107 | | | 100 |
| mux | 213 | 208 | 268 | 30 |
| loop | 1431 | 1389 | 1787 | 90 |
| model | 280 | 694 | 315 | 40 |
| duty | 735 | 736 | 734 | 60 |
| logic | 42 | | | 15 |
| flow | 833 | | | 60 |

The planted faults took 259 s. The whole .ci/run took 142.0 minutes of wall time (8519 s)
and 4.63 core-hours of CPU (16,604 s of user and 74 s of system time, `/usr/bin/time` around
.ci/run). That is past the 110-minute budget and past CI's 120 minutes, so a machine of two
cores would stop this CI before its end. Every bench's time-out is at least twice its run
here: the longest, divider_mm at 35.1 minutes, has 100. The item stands in the list of open
items as ci_budget with three attempts, recorded in design failure 'CI: the run went past its
budget'.

The benches that came after this run add cost. The watchdog's new cases add about 35 s of
CPU a corner to the model bench and 38 s to the logic bench, and the twelve stops by RSTB
about 30 to 47 s a corner to the mux bench (side-by-side runs of each change at tt and
ss_hot). The model's tuning runs with the core's gates on FULL and HALF add about 24 s at tt
and 66 s at ss_hot to the model bench and about 55 s at tt to the loop bench. The fifth
planted fault runs the logic bench once. Section 3's run of commit e2346ab holds them all.

## 5. The rows at doubled wire loads

`make wire2` at commit 854da91 (2026-12-23 from 19:08 to 20:45 UTC) ran every bench at every
corner at wire = 2, outside CI. Its benches' own CPU, from the runs whose figures stand in
Hurdle: margins at both wire loads, adds up to 19,280 s, 5.36 core-hours. The table gives it
in seconds at tt, ss_hot and ff_cold.

| bench | CPU s |
|---|---|
| vco | 147, 110, 117 |
| divider | 1757, 1796, 1828 |
| divider_mm | 2803 |
| mux | 311, 291, 307 |
| loop | 1421, 1289, 1561 |
| model | 356, 681, 357 |
| duty | 1343, 1329, 1476 |

It ran all 19 bench runs at once, beside a release run until 20:18 UTC, on more than three
times as many processes as cores. Seven of them passed their time-outs under that load (the
model bench at ss_hot and ff_cold, the duty bench and the multiplexer's bench at every
corner) and ran again on their own, which their CPU above counts; the CPU of the stopped
first runs is not counted.

## 6. Cuts and what they moved

Each change that could move a figure was run beside the bench before it, at tt, on the same
machine. The table gives the change, the bench's CPU at tt before and after, and every figure
that moved. CPU readings taken beside other work vary by about 15 % from run to run.

| change | bench | CPU s before | CPU s after | figures |
|---|---|---|---|---|
| pump fault caught by its own test of cp_match's DC sweeps (pump_match) in place of the model bench at every corner | faults | about 1100 | 10 to 13 a corner | caught as before, 151 to 192 % |
| tspc fault caught by the tspc's checks at each corner's ends (tspc_ends) in place of the vco bench at every corner | faults | about 400 | 142 | caught as before, M = 12 divides by 9 |
| duty fault caught by one reading at 50 % at tt (`duty.py --fault-check`) in place of a round at every corner | faults | about 1200, nine readings | 106 to 128 | caught as before, reading 100 % at 50 % |
| 100 reference cycles after the step, as loop_step is defined, in place of 75 | loop | 1722 at 75 cycles (CI run of commit 2d02a93) | 2039 at 100 cycles, same deck | loop_step at tt 1.23 % over either window |
| multiplexer, buffer and cload out of the step run, their input load as measured capacitors, 2 cycles of the whole deck after it for power and duty, spur read at FULL | loop | 2039 | 1809 | loop_step 1.23 to 1.47 % (margin 18.8, move 1.3 % of it), spur -84.0 dBc at CLKOUT to -84.7 at FULL (move 1.6 % of its margin), power 3.313 to 3.312 mW, lock unchanged |
| only the vectors that a bench reads kept in memory | divider, divider_mm, duty | 1489, 2591, 851 | within the load's spread | none: waveforms equal bit for bit |
| workers from the cores present | every bench | | | none |
| the logic faults caught by the cases that guard each repair (`logic.py --fault-check`) in place of the whole logic bench | faults | about 90 a logic fault | 4 to 6 | caught as before: 3 of 5, 1 of 1, 1 of 1 and 1 of 2 cases missed |
| every ngspice run and the flow hold one of the run's shared cores (section 2) | every bench | | | none: a run's deck and numerics are unchanged |
| the pfd's block run with MB replayed into FB's inverter in place of the tspc | model, loop | pfd run 99 at tt, 112 at ss_hot | 35, 45 | pfd_fb_to_dn_ps 47.18 to 47.21 (tt), switching charge -0.0165 to -0.0157 fC (tt) and -0.0001 to -0.0039 fC (ss_hot); bw_mhz, pm_deg, jitter_ps, lock_us, watchdog_periods and cp_mismatch_pct within 0.45 % of their margins; loop_step 1.89 to 1.87 % at tt |
| the loop bench's model on its own tuning runs, not a second band search and chain | loop | block runs 241 at tt, 245 at ss_hot | 104, 123 | none: the same decks |
| the true-duty runs on outbuf and the sensor's input path alone, from 0.5 ns of 2 ns; each reading ends 20 ps after its last sample | duty | true-duty runs 39.8 at tt, 38.2 at ff_cold | 6.8, 6.0 | none: every count, figure and flag equal at tt and ff_cold |
| the reset drops' slip detector and tspc cell as their measured capacitance once CLKOUT has stopped; a coarse stretch that stopped once is not tried again | mux | reset 431 at tt, 451 at ff_cold, 299 at ss_hot | 340, 361, 237 | reset's min_pulse_ps 82.10 to 82.14 at ff_cold (0.56 % of margin), reset_max_ghz 5.9963 to 5.9958 at ff_cold (0.40 %), the rest equal or within 0.01 ps |
| a stopped REF run tried again at 3 ps before 2.5 ps (ff_cold) | mux | REF run 504 at ff_cold | 428 | REF run's shortest pulse 1997.55 to 1997.43 ps, every other figure equal |
| HALF's loads in the core as their measured capacitance in the divider's window, ramp and mismatch decks (the phase-transfer deck keeps the gates) | divider, divider_mm | 2047 at ff_cold, one draw 154 at tt | 1745, 134 | every row figure equal at tt and ff_cold; drift_max 0.00061 to 0.00066 at ff_cold; divider_mm's drift_max_mm15 0.00118 to 0.00109 |

The runs of the last seven rows were made on 2026-12-24 between 06:13 and 08:20 UTC, each
before and after side by side on two cores of this machine, the old sources at commit 9ad85a0
(`python3 benches/BENCH.py --corner C`, and block runs alone where the row says so). The
loop bench ran whole with the new model at tt afterwards (`signoff sim signoff/hurdle.toml
loop --corner tt`, commit c20cbd8, 07:50 to 08:10 UTC): every figure equal to the CI run of
e5d9320 but the model's reset pulse (39.03 to 38.98 ps) and the step errors (loop_step 1.89
to 1.87 %, same VCTRL 9.08 to 9.11 %), 1217 s of wall time and 1270 s of CPU.

Two figures moved by about 1 % of their margins. At ss_hot the pfd's switching charge moves
loop_step from 2.37 to 2.55 % when recomputed from the transistor phase errors of the CI run
of e5d9320, 1.0 % of its margin. The run with the tspc read its charge 0.0032 fC off the
value that a charge tolerance ten times tighter gives, and the replay 0.0005 fC off, so the
new figure is the nearer one (design failure 'Model bench: FB replayed from an ideal source
moved the pfd's delays'). The divider_mm drift of draw 15 moved by 1.02 % of its margin
toward the margin, about 0.07 ps of HALF's edge in the slow bands, the size of the edges'
numerical scatter at a 5.1 ps step.

When the multiplexer and buffer left the step run, the two loop figures that moved past 1 %
of their margins moved with the deck, not with the run's numerics. The capacitors that stand in for the multiplexer's first gates load the ring a
little differently from the gates themselves, so the start frequency moved from +6 to -11 ppm
and the two phase-error tracks differ by at most 0.53 ps, at the eighth cycle after the step.
A 0.24-point step error is 0.12 ps of edge time. The spur is a timing wobble of about 3 fs,
at the simulation's numerical floor. The same measure on FULL and on CLKOUT over the same 50
cycles of the deck with the multiplexer gave -83.9 and -84.0 dBc, so the multiplexer and
buffer pass FULL's phase unchanged.

## 7. Cuts tried and left out

These changes were run side by side and left out. Each either moved a figure past 1 % of its
margin or a count of a reading, or saved too little to carry on with.

| change | bench | CPU saved | what moved |
|---|---|---|---|
| reltol 2e-3, vntol 1e-5, abstol 1e-10 | divider | 12 % of Newton iterations | pm_ratio 0.4994 to 0.5034 |
| reltol 3e-3 to 1e-2, vntol, abstol, trtol, the KLU solver, gear | loop, 4 ns of the step run | 0 to 9 % of iterations, KLU none | not run further |
| reltol 5e-3, vntol 1e-5, the KLU solver | divider_mm | 7 %, KLU none | not kept |
| the 6 GHz clock from a B-source without breakpoints | duty | 26 % | two counts by one, largest error 0.812 to 0.906 points |
| shorter settling before the judged cycles | divider_mm | under 5 % | largest drift 0.0015 to 0.0036 of a cycle |
| the band-15 window at 50 steps of its own input cycle, 8.7 ps | divider | | stopped with "timestep too small" |
| every bench's workers up to its cap under the shared cores, the loop's runs first, the flow on one core | every bench | none: 6.66 core-hours against 6.24 | the run took 57.5 minutes against 56.4; watchdog at tt 3.204 to 3.139 and at ff_cold 3.243 to 3.216 periods |

Every divider, mismatch and loop run already steps at its ceiling of 50 steps a cycle, with
about 4 Newton iterations a time point and over 90 % of the time in the devices' load, so
the cost follows the judged cycles that the rows define.

The scheduling change ran as .ci/run on a clean clone of commit f5ac8ae with an empty HOME
(2026-12-24 14:44 UTC, eight cores, nothing else running). It exited 0 with SIGNOFF OPEN, the
same 31 of 32 rows met and 7 of 7 planted faults caught, and took 57.5 minutes (3448 s) and
6.66 core-hours (23,805 s of user and 176 s of system time). The rows took 3039 s and the
faults 390 s. The table gives each bench's CPU and wall time in seconds at tt, ss_hot and
ff_cold in that run.

| bench | CPU s | wall s |
|---|---|---|
| vco | 157, 124, 136 | 928, 606, 385 |
| divider | 1596, 1633, 1988 | 621, 1075, 1559 |
| divider_mm | 2358 | 1421 |
| mux | 927, 833, 1214 | 1683, 1282, 1219 |
| loop | 1533, 1510, 1650 | 1483, 1495, 1620 |
| model | 451, 824, 475 | 745, 1276, 873 |
| duty | 1449, 1410, 1518 | 783, 818, 870 |
| logic | 115 | 141 |
| flow | 1254 | 1012 |

The loop's runs no longer waited for cores, but the divider's three workers a corner and
divider_mm's two took the cores from the run's start. The vco bench's short runs then
waited, and signoff, which starts one bench run a core in its own order, started the loop's
bench at tt 10.4 minutes into the rows, against 3.3 in the run of commit 8ae1cc7. The change
was reverted. The model with logic ran four workers in place of two, and two watchdog figures
moved, though every case has its own seed (design failure 'Model with logic: watchdog
figures follow the worker count').

## 8. What the fourth round's repairs added

The repairs of DR-22, DR-23 and DR-25 add cases to three benches and two planted faults.
Each bench ran at every corner before and after, on two cores of this machine beside other
work, so its wall time equals its CPU within a few per cent. The table gives each bench's
CPU in seconds at tt, ss_hot and ff_cold.

| bench | what was added | before | after |
|---|---|---|---|
| mux | the REF run, seven stops of 41 ns (DR-23) | 281, 277, 371 | 576, 637, 955 |
| mux | then the reset runs, ten drops with the ring live (DR-25) | 576, 637, 955 | 887, 874, 1361 |
| model | 880 more losses a corner in the model with logic (DR-22) | 361, 709, 371 | 533, 819, 545 |
| logic | the DR-22 and DR-25 cases, 55 cases in all | 84 | 102 |

The mux bench's runs before came from `python3 benches/mux.py` on commit 6e8dde8, the REF
run's from `signoff sim` on commit 4e9cc8e and the reset runs' from `signoff sim` on commit
2dd5390, which calls them (2026-12-24, from 02:51 UTC). The model bench's came from
`signoff sim` on commits db4bbbf and 667712b, the logic bench's from commits 9f367bd and
0c4b392, all on 2026-12-24. Together they add about 2,400 s of CPU to the rows, two thirds of
it in the mux bench. The REF run at ff_cold steps at 2.5 ps where the other corners step at
6 ps, since its stand-in for the pfd's gates stops ngspice's time step there (design failure
'Mux bench: the REF run's step ceiling'), and every coarse stretch of the reset runs at
ff_cold runs again at the fine ceiling (design failure 'Reset: the ring sped up before the
output stopped'). The logic faults' own tests take back about 340 s. The mux bench's time-out
is 90 minutes, twice its longest run under the full CI of section 3 and a little more.


## 9. The search's abort: its cases and the harness cut that pays for them

The repair of DR-27 adds four cases to the logic bench, 160 runs from reset of about 3 to
4 us each, and one planted fault that runs one of them. Before they were added, the logic
bench's harness was made cheaper: it reads the logic's outputs through the simulator's bit
string instead of cocotb's value objects, which had taken about a third of its CPU. The
model with logic runs on the same harness. Each pair below ran side by side on this
machine's eight cores on 2026-12-25, and the table gives its CPU in seconds.

| bench | what changed | before | after | figures |
|---|---|---|---|---|
| logic | the harness's reads, its 56 cases (commits bf6f310 and 711cc4a) | 113 | 84 | every case passed in both |
| logic | the four late-search cases on the mended logic, 60 cases (commit 9d3adeb) | 84 | 210 | every case passed |
| model with logic, tt, nominal parameters | the harness's reads and the mend (commits bf6f310 and 9d3adeb) | 227 | 163 | all 1125 cases equal |
| model with logic, ss_hot, the model bench's parameters | the same | 216 | 169 | all 1125 cases equal |

The model-with-logic runs were `python3 benches/model_logic.py --params P --jobs 2`, with P
the nominal parameters at tt and, at ss_hot, those of `signoff sim signoff/hurdle.toml model
--corner ss_hot` on commit 9d3adeb. That run printed watchdog 3.323 periods, equal to the CI
run of commit 8ae1cc7, and took 800 s of CPU in all, 172 s of it in the model with logic. The
model with logic at ff_cold was not run side by side. The new cases add 126 s, and the
planted fault about 5 s. The cuts measured take back 140 s: 29 s in the logic bench and 64
and 47 s in the model bench at tt and ss_hot.

## 10. The override's bound and the live acknowledge: their cases and the harness cut

The repairs of DR-29 and DR-26 add 14 cases a corner to the model with logic, three cases
to the logic bench (79 runs from reset) and two planted faults that run one logic case
each. Before they were added, the harness's loop model was let run up to 4 ns ahead of the
logic in place of 1 ns. While REF runs, each of its steps already ends at the next REF edge
or a pending output, so the shorter bound only added looks at the logic. The synthetic
plant keeps 1 ns, since its ideal pfd takes PFDRST as it stands when it makes an FB edge.
Each pair below ran side by side on this machine's eight cores on 2026-12-25, the model
with logic as `python3 benches/model_logic.py --params P` with two workers and P the model
bench's parameters at tt from the CI run of commit e57cd86. The table gives the CPU in
seconds.

| bench | what changed | before | after | figures |
|---|---|---|---|---|
| logic | the harness's step, 60 cases (commits a5b1c3d and 85d90ac) | 208 | 178 | every case passed in both |
| model with logic, tt | the harness's step, 1125 cases (the same commits) | 179 | 168 | every figure equal |
| logic | the step, both repairs and their cases, 60 and 63 cases (commits a5b1c3d and c98ca3a) | 199 | 211 | every case passed in both |
| model with logic, tt | the same, 1125 and 1139 cases | 154 | 145 | the 1125 earlier cases' figures equal |

The two DR-26 cases take 37 s of the logic bench and the DR-29 case about 5 s. The 14
override cases take about 12 s a corner, and each new planted fault 6 to 8 s. The model
with logic at ss_hot and ff_cold was not run side by side. Against the parent the whole
change measured 12 s more in the logic bench and 9 s less in the model with logic at tt.

Losses over the first 60 ns of the acquisition on the slowest override, 52 a corner, cost
about 30 s of CPU a corner with nothing to pay for them in CI, so they run outside it as
`make override-entry` (commit dc67438), with their figures in Hurdle control logic,
section 7.
