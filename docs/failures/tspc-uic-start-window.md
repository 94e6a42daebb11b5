# tspc: the first FB edges after a uic start are not yet divided by M

**Seen:** unit deck tspc_divide, corner tt, in its first form, which skipped only the first two
FB rising edges: tspc_m_div0 = 6.44 with a spread of 6.0 between intervals (M = 8 expected), the
same pattern at every DIV. FB's rising edges at HALF = 3 GHz, DIV = 0 came at 0.07, 1.14, 1.81,
3.14, 4.47, 7.14, 9.81, 12.47 ns: regular (2.667 ns = 8 HALF cycles) only from 4.47 ns on.

**Cause:** from a uic start every dynamic node is at 0 V; the three cells' flip-flops settle one
after another, and the last cell runs at HALF/4 to HALF/6, so the chain takes about 2.7 M HALF
cycles before its count is M. The bench, not the divider, was wrong.

**Fix:** the bench measures only after a start window of 3 M HALF cycles, and each run holds at
least 3 intervals after it. Same deck and corner: M = 8.00, 9.00, 10.00, 11.00, 12.00, spread
below 1e-4. A loop deck that starts from uic must allow the same: FB is not a valid feedback
edge for its first 3 M HALF cycles (about 3 reference periods).
