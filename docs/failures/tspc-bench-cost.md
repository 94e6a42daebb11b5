# tspc: the bench's cost is in its HALF cycles

Runs: the vco bench at tt, ss_hot and ff_cold in the signoff run of 2026-12-22 (four tspc
runs at tt, two at each other corner), and trial decks of the tspc alone at tt, ss_hot and
ff_cold, 2026-12-22 04:40 to 05:00 UTC (build/run/vco_proto).

Seen: the tspc runs took about as much CPU as the 48 oscillator runs at tt. Each run
started from 0 V, waited 3 M HALF cycles and judged 3 intervals, 288 HALF cycles in all at
tt. A trial deck took 26,119 time points for 104 HALF cycles of 1 GHz with a 20 ps step
ceiling and 28,047 for 128 cycles of 4.2 GHz with a 4.7 ps ceiling: 200 to 250 points a
HALF cycle, whatever its length, since the charge tolerance of 1e-18 C (kept: a node here
holds about 1e-16 C) sets the step at every edge of the chain.

Cause: the cost follows the count of HALF cycles, and the bench spent most of them
waiting: a start window of 3 M where the chain divides from 1.65 M on (FB regular from 13.2
HALF cycles at M = 8, at 1 and 4.2 GHz, tt), and a run from 0 V for each M.

Fix: one run for each end's HALF, M = 8 from 0 V with a start window of 2 M, then DIV2 raised
for M = 12, judged once the old M has run out (the interval running and at most one more), two
intervals judged in each part. Every node of the chain is evaluated at least once in each
output period, so two equal intervals of M show the count repeating. Trap instead of gear:
on the same four-part trial deck at tt, gear took 42,273 points (113 s of CPU) and trap 32,321
(85 s), and both divided by exactly 8 and 12 at 4.229 and 0.997 GHz; trap also divided
exactly at ff_cold's fastest HALF (5.125 GHz, 13,696 points) and ss_hot's slowest (0.785 GHz,
18,785 points).
