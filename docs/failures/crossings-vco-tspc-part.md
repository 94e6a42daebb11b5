# Crossings: the vco bench judged one interval of its tspc part by 12 at ss, -40 C

**Seen:** `signoff sim signoff/hurdle.toml vco --corner ss_hot --at temp=-40`, run by
benches/crossings.py on 2026-12-22 with the vco bench's working copy of that morning, missed
the project's row tspc_extremes: at the slowest HALF of that crossing (0.7273 GHz, band 15 at
0.2 VDD) the part by 8 gave two intervals of exactly 8.0000 HALF cycles, but the part by 12
gave one interval of exactly 12.0000 and the bench asks for two.

**Cause:** the bench's run, not the divider. In that run FB rose at HALF cycles 9, 17, 25, 33
and 41 by 8, DIV2 rose at cycle 41, and FB then rose at 49 (the interval that was running
keeps the old M), 61 and 73. The part by 12 is judged from 8.5 cycles after DIV2 rose, so
the interval from 49 to 61 starts before it, and the run ends at cycle 82, before the next
edge at 85: one judged interval. The bench sizes the part for a first judged interval that
begins within 16 cycles of the change, and here it begins 20 cycles after it, since FB's
edge fell on the change itself.

**Fix:** proposed for the vco bench: size the part by 12 from the last edge by 8 that can
still run after the change (20 cycles, not 16), or judge from the first FB edge after the
guard. benches/crossings.py runs its own tspc deck at an end where the vco bench saw no
division, and judges that run.
