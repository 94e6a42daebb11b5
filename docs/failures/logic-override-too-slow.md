# Logic: an accepted band override left FB too slow for the watchdog

**Run:** model with logic (`python3 benches/model_logic.py --groups ...`), 2026-12-25, on the
logic of commit a5b1c3d with the harness and cases of commit 50715d3, at each corner on the
model bench's parameters from the CI run of commit e57cd86. Case lost_after_far_override: at
M = 12, BAND written with the override on code 15, 12 or 9 right after reset's release, REF
stuck 200 ns into the acquisition on it, high and low. Case lost_after_slowest_override: at
M = 8 and 12, right after reset's release and once locked, BAND written with the override on
codes 15 down to 0 until one is taken, REF stuck 200 ns into the acquisition on it.

**Seen:** the registers took code 15 at once in every case, and LOSTREF came late. The
worst delays from the first missing edge were 5.29 periods at tt, 7.34 at ss_hot and 4.15 at
ff_cold, with 9, 12 and 1 of the 14 losses a corner past 4. At ss_hot code 15 at M = 12 gave
6.84 and 7.34 periods, code 12 gave 4.98 and 5.48, and code 9 gave 3.11 and 3.61.

**Cause:** LOSTREF comes up to K + 2 FB periods after the last REF edge, with K at least 1,
so the watchdog meets four reference periods only while FB runs at about 167 MHz or faster.
An override on a band far slower than the target starts its acquisition from VREF with FB
well under that: band 15 at M = 12 runs FB at 71 MHz at ss_hot. The registers took any code
at any M, and the project's own override cases wrote only the band that the loop locks on.

**Fix:** the registers refuse, with PSLVERR and FLAGS bit 8, an override whose FB at VREF, at
the M it would run at, could fall under 177 MHz, where K = 1 gives 3.74 periods. A MULT write
while the override is on is judged the same way at the new M. The watchdog keeps a lower
bound of HALF's rate at VREF on the band in use, from its counts under PRESET, and scales it
to the written code by the band step's bound on the slow side. Before its first count after
reset the bound is band 0's rate at the slow corner, 5 % low.

**After:** on the mended logic (commit 50715d3, same parameters) every far override at
M = 12 is refused at every corner. The slowest codes taken are 9 and 10 at M = 8 and 6 at
M = 12 at tt, 7 and 3 at ss_hot, and 12 to 13 and 8 at ff_cold. The worst delays of the 14
cases a corner are 3.70, 2.41 and 3.35 periods. The 1125 earlier cases of the model with
logic at tt print every figure equal to the logic before the mend. The model bench in the CI
run of commit c98ca3a gave the same worst figures at each corner.
