# Logic: an acquisition time-out stepped no band

**Run:** logic bench, 2026-12-21, sources between commits 9b12411 and 4b55af6; the case with
FB 0.5 % fast (named dr3_timeout_side_fb_fast since commit 97d138e).

**Seen:** after 1.5 us without lock the band stayed where it was, so the next attempt had the
same outcome.

**Cause:** the side to step towards came from the strobe samples of the last 32-cycle window
only. While the phase drifts, the last window before the time-out can lie where the error is
under half a period, with no UPMON or DNMON sample at all.

**Fix:** lock_detect counts the strobe samples over the whole attempt (9-bit, saturating) and
the side with more samples wins. Both drift cases step the right way (commit 4b55af6).
