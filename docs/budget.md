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
commit 1be488c, started 06:51 UTC). Signoff ran up to eight bench runs at once, and the rows
at doubled wire loads that fit CI ran beside the rest. CPU time is each bench's own count of
its ngspice runs where it prints one.

| bench | corner | ngspice runs | CPU minutes | wall minutes | workers |
|---|---|---|---|---|---|
| vco | tt, ss_hot, ff_cold | 18 each | not printed | 2.6, 2.0, 2.1 | 1 |
| vco at wire = 2 | tt, ss_hot, ff_cold | 18 each | not printed | 2.2, 1.7, 1.8 | 1 |
| mux | tt, ss_hot, ff_cold | 4 to 5 | not printed | 4.3, 4.6, 6.1 | 1 |
| mux at wire = 2 | tt, ss_hot, ff_cold | 4 to 5 | not printed | 3.6, 3.5, 3.7 | 1 |
| divider | tt | 76 | 23.9 | 27.6 | 1 |
| divider | ss_hot | 76 | 24.4 | 28.1 | 1 |
| divider | ff_cold | 79 (6 again at half the step) | 30.4 | 34.2 | 1 |
| divider_mm | tt | 80 | 39.8 | 23.9 | 2 |
| model | tt, ss_hot, ff_cold | 18, 43, 18 | not printed | 4.3, 6.8, 4.7 | 1 to 3 |
| model at wire = 2 | tt, ss_hot, ff_cold | 18, 43, 18 | not printed | 3.9, 5.9, 4.1 | 1 to 3 |
| logic | none | 1 (44 cases under Icarus) | not printed | 0.8 | 1 |
| loop | tt | 13 | 28.7 | 30.0 | 1 to 2 |
| loop | ss_hot | 13 | 27.5 | 28.2 | 1 to 2 |
| loop | ff_cold | 13 | 30.7 | 31.1 | 1 to 2 |
| planted faults | as each row names | reruns of logic, model and vco | not printed | 9.2 | as above |

The loop bench's loop run is 100 reference cycles, about 402 ns of the whole deck of about
700 devices at a 3.33 ps step ceiling, at 3.5 to 4.0 CPU seconds a simulated ns in this run.
Its block runs for the model's parameters go in a second thread beside its preparation and
loop runs. The divider bench chains six window conditions in one run, judges lock over 20
output cycles, and runs its 1 us phase-transfer run once at 4.4 to 6.6 CPU minutes. The
divider_mm bench runs its 64 draws' decks two at a time.

## 3. Whole run

The whole run took 47 minutes of wall time (2823 s), 38 minutes for the rows and 9 for the
planted faults, against 60. Counting each bench's own CPU time where it prints one and its wall
time where it does not, it used about 5 core-hours against 6. The loop bench sets the run's
length, since signoff starts it only after the rows before it in the specification's order.
Its run at ff_cold took 31.1 minutes in this run against the 30 that the simulation budget
gives a corner. The next full CI run (commit 6617fbb, 2026-12-22 18:15 UTC, 2619 s in all) on
the same benches gave 27.6, 26.0 and 28.9 minutes at tt, ss_hot and ff_cold, at 3.3 to 3.7 CPU
seconds a simulated ns, so the loop bench meets its share only with the few percent that the
machine's load moves it. The whole loop and the divider at doubled wire loads do not
fit beside the rest and run outside CI (`make wire2`, 26 minutes of wall time on seven
processes at commit c3abb84).
