# Logic: the watchdog flagged a live reference at reset

**Run:** logic bench (benches/logic.py, Icarus), 2026-12-21, sources between commits 9b12411
and 4b55af6; cases dr13_fb_800mhz and calfail_too_fast.

**Seen:** with FB at 800 MHz from a synthetic source, LOSTREF rose 30 ns after reset on a live
reference. With the oscillator at three times its typical speed (band 8 at M = 8 gives FB
747 MHz), LOSTREF rose as BYPASS began, the sequencer went to HOLD and the search never ran.

**Cause:** the threshold of empty FB windows reset to one, on the belief that FB stays under
370 MHz at reset (band 8, M = 8, VCTRL anywhere). A window of 1.25 ns can hold no REF edge
when the edges are 2 ns apart, so one empty window is no proof of a dead reference there. The
FB-side synchroniser of the threshold also reset to the smallest value.

**Fix:** both the REF-side register and the FB-side synchroniser reset to the widest threshold
(four windows, safe to FB of 1.3 GHz); the first count, 8 reference cycles after reset, sets
the threshold from the measured FB rate. Both cases pass (same bench, commit 4b55af6). A
reference lost in the first 40 ns after reset is flagged later, after up to 6 FB periods; the
design failure "Logic: the watchdog flagged late before its first count" mends it.
