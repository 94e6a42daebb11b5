# Divider bench: the ring's frequency drifts for nanoseconds after its start

Run: the ring driving the divider at band 0, 0.5 VDD, tt, 8 ns from its operating point
(2026-12-22, 04:42), and the divider bench's recordings at tt, one run a setting (CI run of
2026-12-22 from commit 689a8a2) and one run a band with the control stepped (05:09).

Seen: over four cycles the ring's frequency fell from 7.894 GHz at 0.3 ns to 7.857 at 1.8 ns
and 7.840 at 7.4 ns, still falling by about 0.01 % a ns. Recorded in a run of its own, each
setting is read within 1.5 ns of the start; recorded after the setting before it in the
same run, 1.5 to 3 ns after the start, the same setting reads 0.1 to 0.4 % lower at 0.5 and
0.8 VDD in the fast bands (band 0: 7.8519 against 7.8781 GHz at 0.5 VDD, 8.4480 against
8.4823 at 0.8 VDD) and within 0.07 % in the slow bands. At 0.2 VDD, read first in both, they
agree within 0.04 %.

Cause: a slow settling of the ring pair after its start that was not traced to a node. It
moves f_vco by a few tenths of a percent within the first nanoseconds, so the window's 5 %
offsets are taken from a frequency that depends on how long the ring has run.

Fix: the bench records the three control voltages of a band in one run, so that 0.5 and
0.8 VDD are read nearer the ring's settled frequency; 0.2 VDD is read as before. Against the
settled ring (band 0, 0.5 VDD, 7.840 GHz at 7.4 ns) the reading is 0.15 % high, where the
reading in a run of its own was 0.5 % high.
