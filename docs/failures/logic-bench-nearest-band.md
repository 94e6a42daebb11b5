# Logic bench: the nearest band at VREF is not always the nearer count

**Run:** logic bench, 2026-12-21, sources of commit 9b12411 with its first case list; case
cold_start_n18.

**Seen:** the search chose code 6 at N = 18, where code 7 is nearer 4.5 GHz at VREF (3.7 %
against 4.9 %).

**Cause:** over 64 reference cycles the two codes counted 75 and 69 about a target of 72:
three counts off on each side, a tie, kept for the faster code. One count is 1.4 % there, more
than the 1.2 % between the two errors, so the count cannot tell them apart. The logic did as
designed; the case's expectation was wrong.

**Fix:** the cold-start cases accept either code of the bracketing pair whose frequency error
is within one count of the other's. All five N pass (commit 4b55af6).
