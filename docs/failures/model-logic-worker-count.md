# Model with logic: watchdog figures follow the worker count

**Seen.** In the CI run of commit f5ac8ae (2026-12-24 14:44 UTC, eight cores) the model with
logic ran its cases over four workers in place of two. Every case has its own seed, yet
model.watchdog_periods moved from 3.204 to 3.139 at tt and from 3.243 to 3.216 at ff_cold
against the CI run of commit 8ae1cc7. At ss_hot both runs printed 3.323. All stay within the
limit of 4 periods. The count of workers comes from the cores present, so a two-core machine
(one worker) may print other watchdog figures than an eight-core one.

The bench alone at tt shows it case by case: `python3 benches/model_logic.py --params
params_tt.json --jobs N` with N = 1, 2 and 4, on the tt parameters of that CI run (commit
06571e4, whose logic and harness equal commit 99b5ff3's, 2026-12-24 about 15:52 UTC, run side
by side). Of the 1125 cases, 1093 printed other figures with two workers than with one, by up
to 1.12 reference periods a case. The worst was 3.204 periods with one and with two workers
(N = 16, 50 ns after the search's fourth band load, REF stuck high) and 3.139 with four
(55 ns after that load). So at tt the worst figure of a two-core machine equals the eight-core
one's, but no single case's figure is fixed.

**Cause.** Not found yet. A worker takes every n-th case of the file (HURDLE_SHARD) and runs
its share in one Icarus simulation, one case after another, so the count changes both which
cases share a simulation and the simulated time at which each case starts. Which of the two
moves a figure was not run.

**Fix.** Not made. The product logic and the limit are not touched by it. The next step is to
run one case alone and after others at tt and compare its periods, then start each case from
a state that does not depend on the cases before it. The item stands in the list of open
items as model_logic_workers.
