# Duty bench: a clock without breakpoints moved two counts

**Seen.** The duty bench at tt with its 6 GHz clock played by a B-source of the same
trapezoid as a function of its phase, instead of the pulse source (2026-12-23, 05:24 to
05:35 UTC, sources of commit c5daa6e), took 628 s of CPU against 851 s for the committed
bench beside it (05:07 to 05:21 UTC, one reading run at a time in each). On a 40 ns reading
deck the B-source clock took 10,489 time points against 13,167 for the pulse source. Five
counts stayed, and two moved by one: 68 to 69 at 53 % and 77 to 76 at 60 %. The largest
reading error rose from 0.812 to 0.906 points. The buffer's widening moved from 0.163 to
0.165 ps, and the true duty cycles did not move at the third decimal.

**Cause.** Each corner of a pulse source is a breakpoint, after which ngspice cuts the next
steps. Without them the clock's edges fall anywhere between time points of 4 ps. That moves
B's mean by hundredths of a point, and a count flips wherever the loop's residue sits near
a boundary. The reading thus carries about one count (0.78 points) of numerical spread at
the 4 ps step, against a margin of 0.69 points at tt.

**Fix.** None taken. The bench keeps the pulse source, since a cheaper source must leave
every count where it stands. It saves only the vectors it reads (`.save`), which moves no
count.
