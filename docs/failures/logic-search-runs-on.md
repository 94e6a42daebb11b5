# Logic: the band search ran on after the sequencer left it

**Run:** logic bench (`python3 benches/logic.py --case C`), 2026-12-25, on the logic of
commit 711cc4a with the cases of commit 57cfc69, at tt on the nominal model. Cases
dr27_mult_write_late_search_n24 and _n16: a cold start at N = 24 (16), then MULT = 8 (12)
aimed so that pll_seq takes it and leaves SEARCH at each of the search's last 40 cycles, 207
to 246 from SEARCH's entry, each from its own reset and REF phase. Cases
dr27_ref_lost_late_search_n24 and _n16: REF stuck after each of the search's last 40 rising
edges, high and low in turn, back 1 us later.

**Seen:** the write taken at cycle 221 left the loop parked in BYPASS with FLAGS 0x08
(calibration failed) and no lock 4 us after the write, at both N. The 39 other writes locked
at the new N. Every loss relocked. With the harness's rule on where the band may move (the
harness of commit 9d3adeb, run on the same logic with `--rtl`), the writes at cycles 207 to
220 passed, and the write at cycle 221 showed the restarted search changing the band four
times in the parked BYPASS. The first loss case at each N changed the band in HOLD (4 to 3 at
N = 24, 8 to 7 at N = 16).

**Cause:** band_search stopped only on its own start or on a band load. When pll_seq left
SEARCH for BYPASS on a request, or for HOLD on a lost reference, the search ran on and kept
stepping the band, now against the new target. A new search's start killed it, but a write
at cycle 221 let the abandoned search pulse fail in the very cycle of the new start, and
pll_seq took that fail and parked. In HOLD nothing started a search, so the orphan moved the
band under the core on HALF. A done that arrived together with a request or a loss also set
band_ok, so a later HOLD could have acquired on a band that the new setting never searched.

**Fix:** pll_seq takes the search's result only in SEARCH, never in the cycle of its start,
and not when a request or a lost reference leaves SEARCH in the same cycle. Whenever it
leaves SEARCH without the result, search_abort stops the search at that same edge, with the
code in use held. The band now moves only in SEARCH, at an override's load, at a time-out's
step and in reset, and the logic bench's harness flags any other move in every case.

**After:** the logic bench on the mended logic (commit 9d3adeb, 2026-12-25) passes every
case, the four above included: each of the 80 writes locks at the new N, and each of the 80
losses is flagged within 2.40 periods and locks at the same N after the return. The model with
logic at tt on the nominal parameters prints every figure of its 1125 cases equal before and
after the mend.
