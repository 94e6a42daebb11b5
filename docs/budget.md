# Hurdle: simulation budget

## 1. Scope

Every bench under signoff runs at each corner it names, all of them side by side on the
machine's eight cores, and the whole of CI must finish within 60 minutes of wall time and
6 core-hours. This table gives each bench's measured cost, so that a change can be checked
against the budget before it reaches CI. Each bench prints its own run time (runtime_s) and,
where it counts them, its ngspice CPU time; `make times` lists the run times of the last
signoff run.

## 2. Measured cost

The figures below come from the benches' own `signoff sim` runs of 2026-12-22 (the commits are
named in Hurdle: review table and in each bench's failure notes). The machine carried a load
of 8 to 12 from other runs at the time, so wall times hold some sharing. A simulated ns is
CPU seconds over simulated time, averaged over the bench's runs.

| bench | corner | ngspice runs | CPU s a simulated ns | core-minutes | wall minutes | workers |
|---|---|---|---|---|---|---|
| loop | tt | 14 | 4.94 | 39.2 | 41.9 | 1 |
| loop | ss_hot | 14 | 4.69 | 38.0 | 40.7 | 1 |
| loop | ff_cold | 14 | 4.91 | 40.9 | 41.6 | 1 |
| divider | ss_hot | 156 | 0.73 | 48.4 | 49.7 | 1 |
| divider | ff_cold | 158 | 1.68 | over 60 | over 60 | 1 |
| model | tt | 35 | 3.2 | 12.3 | 11.8 | 1 to 2 |
| model | ss_hot | 61 (36 block runs, 25 for jitter) | 3.2 (blocks), 2.8 (jitter) | 19.9 | 19.4 | 1 to 2 |
| model | ff_cold | 40 | 3.5 | 14.5 | 13.7 | 1 to 2 |
| mux | tt | 7 | 1.69 | 9.6 | 9.5 | 1 |
| mux | ss_hot | 9 | 1.46 | 8.2 | 8.1 | 1 |
| mux | ff_cold | 9 | 1.68 | 9.6 | 9.5 | 1 |
| vco | tt | 52 | 1.32 | 7.2 | 4.8 | 2 |
| vco | ss_hot | 50 | 0.76 | 5.6 | 3.1 | 2 |
| vco | ff_cold | 50 | 2.01 | 6.7 | 4.0 | 2 |
| logic | none | 1 (44 cases under Icarus) | - | 0.9 | 0.9 | 1 |

The loop bench's loop run alone is 100 reference cycles, about 402 ns of the whole deck of
about 700 devices at a 3.33 ps step ceiling, and takes about 33 of its 42 minutes. The
divider bench's 1 us phase-transfer run takes about 1000 CPU seconds at each corner.

## 3. Where the budget is not met

The loop bench takes about 42 minutes a corner against the 30 that the simulation budget
sets for it (open item loop_runtime), since device evaluation sets its cost at about 4.7 to
4.9 CPU seconds a simulated ns and the row needs its 100 cycles. The divider bench as first
built cost about 50 core-minutes a corner and more at ff_cold, where its decks started from
0 V; its cost was cut afterwards, and the last full signoff run gives its new
figures (section 4).

## 4. The whole of CI

The last full run of .ci/run gives the whole run's wall time and each bench's run time in its
log (`make times`). Its figures are in the README.
