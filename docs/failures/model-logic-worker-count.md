# Model with logic: watchdog figures follow the worker count

**Seen.** In the CI run of commit f5ac8ae (2026-12-24 14:44 UTC, eight cores) the model with
logic ran its cases over four workers in place of two. Every case has its own seed, yet
model.watchdog_periods moved from 3.204 to 3.139 at tt and from 3.243 to 3.216 at ff_cold
against the CI run of commit 8ae1cc7. At ss_hot both runs printed 3.323. All stay within the
limit of 4 periods. The count of workers comes from the cores present, so a two-core machine
(one worker) may print other watchdog figures than an eight-core one.

**Cause.** Not found yet. A worker takes every n-th case of the file (HURDLE_SHARD) and runs
its share in one Icarus simulation, one case after another, so the count changes both which
cases share a simulation and the simulated time at which each case starts. Which of the two
moves a figure was not run.

**Fix.** Not made. The product logic and the limit are not touched by it. The next step is to
run one case alone and after others at tt and compare its periods, then start each case from
a state that does not depend on the cases before it. The item stands in the list of open
items as model_logic_workers.
