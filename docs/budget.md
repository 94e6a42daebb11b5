# Hurdle: simulation budget

## 1. Scope

Every bench under signoff runs at each corner it names, all of them side by side on the
machine's eight cores, and the whole of CI must finish within 60 minutes of wall time and
6 core-hours. This table gives each bench's measured cost, so that a change can be checked
against the budget before it reaches CI. Each bench prints its own run time (runtime_s) and,
where it counts them, its ngspice CPU time; `make times` lists the run times of the last
signoff run.

## 2. Measured cost

The figures below come from the full signoff run of 2026-12-22 (.ci/run from a clean clone of
commit 689a8a2, started 01:52 UTC), where signoff ran up to eight bench runs at once and the
divider and vco benches ran two ngspice workers each. The machine carried a load of 12 to 14
for most of the run, so wall times hold much sharing; CPU time is each bench's own count of
its ngspice runs where it prints one.

| bench | corner | ngspice runs | CPU minutes | wall minutes | workers |
|---|---|---|---|---|---|
| vco | tt | 52 | 8.6 | 10.0 | 2 |
| vco | ss_hot | 50 | 6.5 | 7.6 | 2 |
| vco | ff_cold | 50 | 7.2 | 8.3 | 2 |
| mux | tt | 7 | not printed | 19.4 | 1 |
| mux | ss_hot | 9 | not printed | 19.8 | 1 |
| mux | ff_cold | 9 | not printed | 21.4 | 1 |
| divider | tt | 156 | 64.6 | 58.6 | 2 |
| divider | ss_hot | 156 | 66.1 | 59.3 | 2 |
| divider | ff_cold | 156 (29 again at half the step) | 80.9 | 66.7 | 2 |
| model | tt | 35 | 17.3 | 28.5 | 1 to 2 |
| model | ss_hot | 61 (25 for jitter) | 26.5 | 37.1 | 1 to 2 |
| model | ff_cold | 40 | 16.5 | 18.8 | 1 to 2 |
| logic | none | 1 (44 cases under Icarus) | about 1 | 1.3 | 1 |
| loop | tt | 13 | 49.3 | 68.6 | 1 |
| loop | ss_hot | 15 | 47.4 | 66.4 | 1 |
| loop | ff_cold | 15 | 53.0 | 67.1 | 1 |

On a quiet machine the benches' own runs gave lower figures (section 3). The loop bench's
loop run alone is 100 reference cycles, about 402 ns of the whole deck of about 700 devices at
a 3.33 ps step ceiling, at 4.7 to 4.9 CPU seconds a simulated ns. The divider bench's 1 us
phase-transfer run takes about 15 CPU minutes at each corner, its window runs about 21 and
its band ramps about 17.

## 3. Where the budget is not met

The whole run took 88 minutes of wall time and about 8 core-hours of CPU, against 60
minutes and 6 core-hours (open item ci_budget). Two benches set it. The loop bench takes about
40 minutes a corner on a quiet machine, against the 30 that the simulation budget sets for it
(open item loop_runtime), since device evaluation sets its cost and the row needs its 100
cycles. The divider bench takes 60 to 80 CPU minutes a corner, since every one of its 96
window runs, 32 band ramps, ten amplitude ramps and its 1 us phase-transfer run sits at the
step ceiling that its stiff nodes allow (5.1 ps at most) and at the lock test's 30 output
cycles; a trial of shorter amplitude holds saved little, and a start that searched for the
operating point first stopped at ff_cold (Hurdle design failure "Divider bench: decks started
from 0 V stopped at ff_cold"). Signoff also starts the benches in the order of the
specification's rows, so the loop bench, the longest, starts only once the vco bench has
finished.
