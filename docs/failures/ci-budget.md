# CI: the run went past its hour with the duty and flow benches

**Seen.** .ci/run from a clean clone of commit 2d02a93 (2026-12-22 23:53 UTC, empty HOME)
exited 0 in SIGNOFF OPEN but took 64.3 minutes of wall time and 7.0 core-hours of CPU, against
60 minutes and 6 core-hours. The rows took 50.2 minutes and the planted faults 14.0. The
divider bench at ff_cold took 47.5 minutes and the loop bench at ff_cold 34.5.

**Cause.** The duty bench (about 16 to 18 CPU minutes a corner), the flow bench (about 19
minutes on two threads) and the duty sensor's planted fault came in on top of a run that had
taken 44 to 47 minutes. Under full load each ngspice run costs more CPU than on its own, so
the sum of the benches' quiet costs understated the run. For the run's first 12 minutes a
flow run outside CI also held two cores. Two cuts made before the run were not enough: every
row at wire = 2 moved out of CI into `make wire2`, and the loop bench's run after the step
went from 100 to 75 reference cycles.

**Fix.** Not made yet. The planted faults' 14 minutes come mostly from the pump fault, which
reruns the whole model bench at every corner, and from the duty fault's round of three
readings at each corner. Aiming both at shorter benches and cutting the divider bench's cost
are the next steps. The item stands in the list of open items as ci_budget.
