# Logic: the override's band arrived after the pfd was released

**Run:** logic bench, 2026-12-21, sources between commits 9b12411 and 4b55af6; cases of the
synthetic loop (dr12_*, dr3_acquire_timeout_steps).

**Seen:** the state log read "ACQUIRE code 8" with a band override of 3 or 5, and the
time-out case saw code 8 once ACQUIRE had begun.

**Cause:** pll_seq loaded the override's band on leaving BYPASS. The load is registered in
pll_seq and again in band_search, so BT changed two reference cycles after PFDRST, PRESET
and FREEZE fell: the pump ran on band 8 for those cycles.

**Fix:** the override's band is loaded on entering BYPASS and held through its 100 ns, with the
watchdog's widest threshold for two counts, since the band may jump by many steps. The cases
pass (commit 4b55af6).

**Later:** with band 0 after reset, a load on entering BYPASS would take the band away from
band 0 before the watchdog's first count. The override's band is now loaded 16 ns before
ACQUIRE, under PRESET, and the watchdog sets its threshold at the load from band 0's counts
in place of the widest one (design failure 'Logic: the watchdog flagged late before its
first count').
