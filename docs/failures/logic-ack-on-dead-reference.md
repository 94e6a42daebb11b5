# Logic: an acknowledge cleared LOSTREF while the reference was dead

**Run:** logic bench (`python3 benches/logic.py --case C`), 2026-12-25, on the logic of
commit 50715d3 with the cases of commit 528957e, at tt on the nominal model. Each run locks
at N = 24 on the override of the lock band from its own reset, loses REF 20 ns after lock and
gets it back 50 ns after LOSTREF. Case dr26_ref_dies_near_own_ack: REF stops again every
1 ns from 5 ns before to 30 ns after pll_seq's own acknowledge from HOLD, high and low. Case
dr26_ack_written_on_dead_ref: MODE[1] clear, HOLD ready read, REF stopped, CMD[1] written
20, 100 and 400 ns later, high and low.

**Seen:** 42 of the 72 stops, from 2 ns before pll_seq's acknowledge to 19 ns after it, left
LOSTREF low on a dead reference to the end of the run. Each of the six written acknowledges
cleared LOSTREF 17.5 to 22.5 ns after the write's transfer began, with REF dead since 20 to
400 ns. In every run the core stayed on HALF with FREEZE on, since pll_seq, with no REF edge,
never left HOLD.

**Cause:** the watchdog cleared LOSTREF on an acknowledge whenever pll_seq's HOLD-ready level
was high. That level says that the reference came back once, not that it still runs, and
pll_seq cannot drop it without REF edges. In HOLD the watchdog was not armed, so a reference
that died after the clear was never flagged. pll_seq's own acknowledge crosses into FB through
two flops, so a reference that died in the few cycles after it was cleared the same way.

**Fix:** an acknowledge clears LOSTREF only at an FB window that caught a REF edge, while
pll_seq reports HOLD. It waits for such a window, and K empty windows in a row drop it. Empty
windows are counted in every state, HOLD included, so a reference that dies again after the
clear is flagged as any other loss. The sequencer's arm output, low only in HOLD, is gone.

**After:** on the mended logic (commit c98ca3a, logic bench in its CI run) both cases pass. Every stop near pll_seq's acknowledge leaves
LOSTREF high from at most 2.84 periods after the first missing edge, and no written
acknowledge clears it. The planted fault logic_ack_on_dead_ref, the clear without the caught
window, is caught by dr26_ack_written_on_dead_ref.
