# Hurdle: simulation budget

## 1. Scope

Every bench under signoff runs at each corner it names, all of them side by side on the
machine's eight cores, and the whole of CI must finish within 60 minutes of wall time and
6 core-hours. This table gives each bench's measured cost, so that a change can be checked
against the budget before it reaches CI. Each bench prints its own run time (runtime_s) and,
where it counts them, its ngspice CPU time; `make times` lists the run times of the last
signoff run.

## 2. Measured cost

The figures below come from the CI run of 2026-12-22 (.ci/run from a clean clone of commit
2d02a93, started 23:53 UTC). Signoff ran up to eight bench runs at once. For its first 12
minutes a flow run of the control logic, outside the CI run, held two further cores. CPU time
is each bench's own count of its ngspice runs where it prints one.

| bench | corner | ngspice runs | CPU minutes | wall minutes | workers |
|---|---|---|---|---|---|
| vco | tt, ss_hot, ff_cold | 18, 17, 17 | not printed | 3.9, 2.7, 3.0 | 1 |
| mux | tt, ss_hot, ff_cold | 4, 4, 5 | not printed | 6.4, 7.0, 8.7 | 1 |
| divider | tt, ss_hot, ff_cold | about 76 each | not printed | 37.2, 38.4, 47.5 | 1 |
| divider_mm | tt | 80 | not printed | 31.1 | 2 |
| model | tt, ss_hot, ff_cold | not printed | not printed | 5.8, 8.5, 5.3 | 1 to 3 |
| logic | none | 1 (45 cases under Icarus) | not printed | 1.0 | 1 |
| loop | tt, ss_hot, ff_cold | 10, 12, 12 | 28.7, 27.8, 31.2 | 31.6, 29.8, 34.5 | 1 to 2 |
| duty | tt, ss_hot, ff_cold | 15 each | 16.0, 17.1, 18.2 | 9.4, 9.2, 9.6 | 3 |
| flow | none | the flow's own steps and its DRC deck | not printed | 18.8 | 2 threads |
| planted faults | as each row names | reruns of logic, model, vco and duty | not printed | 14.0 | as above |

The loop bench's loop run is now 75 reference cycles after the step, about 303 ns of the whole
deck of about 700 devices at a 3.33 ps step ceiling. The duty bench runs seven readings of
131 REF cycles each on three workers, and stops the readings not yet begun once one is more
than 10 points off, so its planted fault costs about one round a corner.

## 3. Whole run

The whole run took 64.3 minutes of wall time (3860 s), 50.2 minutes for the rows and 14.0 for
the planted faults, against 60. Its processes used 7.0 core-hours of CPU (25239 s of user
and system time, `/usr/bin/time` around .ci/run) against 6. Both miss the budget. The rows at doubled wire loads, which ran in CI
before the duty sensor's and the flow's benches came in, now all run outside it: `make wire2`
runs each bench at each corner at wire = 2, about 6 core-hours on its own. The divider bench
at ff_cold, 47.5 minutes here against 34.2 in the CI run of commit 1be488c, set the run's
length with the loop bench. Under full load every ngspice run costs more CPU than alone
(the divider bench's 24 to 30 CPU minutes a corner in the run of 1be488c rose with its wall
time here), so the sum of the benches' quiet costs understates the run. The planted faults
took 14 minutes, since the pump fault reruns the whole model bench at every corner and the
duty fault reruns one round of three readings at each. Aiming those two faults at shorter
benches and the divider bench's cost are the next places to look.
