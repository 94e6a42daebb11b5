# Model bench: HALF not yet locked in a tuning run at band 15, ss_hot

**Seen:** the first signoff run of the model bench at ss_hot (2026-12-22, commit ec2377d)
stopped with "osc_c15_v0p3325: HALF is not FULL / 2". FULL ran at 1.69 GHz
from its first cycles, but HALF's periods were 1413, 1162, 1180 ps after 3 ns: the divider
was still pulling in during the cycles measured. The run's length then came from a guess of
the frequency that was closer than before (shorter runs), with a fixed 1 ns start.

**Cause:** the divider locks in a number of cycles, not a fixed time: at band 15 and ss_hot it
needs about ten FULL cycles, 6 ns, and the measured window had started at 3.7 ns. While it
pulls in, its injection load also moves FULL.

**Fix:** every tuning run allows 0.5 ns and then ten FULL cycles (at the expected frequency)
before the eight cycles it measures. Same code and corner: HALF at FULL / 2 (signoff run of
the model bench at ss_hot, 2026-12-22, commit 08b1ae5).
