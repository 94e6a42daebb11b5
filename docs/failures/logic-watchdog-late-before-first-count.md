# Logic: the watchdog flagged late before its first count

**Run:** model with logic (benches/model_logic.py) on the tt and ss_hot block parameters,
2026-12-23, sources of commit 5db0a62; cases lost_after_reset, lost_after_override and
lost_spread.

**Seen:** REF stuck 8 or 24 ns after reset's release gave LOSTREF 4.98 to 5.57 periods after
the first missing edge at tt; REF stuck 10 ns after an override's band load gave up to 5.27.
Losses once the sequencer had counted stayed under 3.69.

**Cause:** the threshold of empty FB windows starts at its widest, four, and the first count
sets it only 8 reference cycles after reset. BYPASS ran band 8 at M = 8, about 245 MHz at tt
and 196 MHz at ss_hot, so four windows and the synchroniser's two took 6 slow FB periods. An
override loaded its band on entering BYPASS and held the widest threshold for two counts.

**Fix:** the band after reset is band 0, the fastest (491 MHz at tt, 407 MHz at ss_hot at
M = 8), where four windows still flag within 4 periods. Its counts are kept, and each change
of band out of it sets the threshold at once: the search's band 8 from 17/32 of band 0's
count, an override's band from a bound that no band at any M exceeds. A later BYPASS keeps
the band in use, whose count stands, and an override's band is loaded 16 ns before ACQUIRE.
