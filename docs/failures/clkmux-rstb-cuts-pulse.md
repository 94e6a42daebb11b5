# clkmux: a reset cut the output pulse in progress

**Seen.** The mux bench with its twelve stops by RSTB (four across a HALF cycle, eight across
a FULL cycle) run on the multiplexer of commit 5db0a62 at tt (benches/mux.py, 2026-12-23,
build/h_mux/oldsch_newbench_tt) gave a shortest pulse of 16.63 ps at CLKOUT against 75 ps
(row mux_glitch). Four of the twelve stops cut a pulse: 16.63 and 47.81 ps on FULL at 0.94
and 0.06 of its cycle, 68.94 ps on FULL at 0.18, and 64.00 ps on HALF at 0.09. The bench
before it tried one stop only and read 148.45 ps there, outside the row.

**Cause.** RSTB drove the flip-flops' and latches' clears directly (CLR = not RSTB) and pulled
every enable low at once, whatever the phase of its input. An enable that fell while its
input was high ended the pulse in progress.

**Fix.** RSTB now withdraws each input's request (the select gate is a NAND with RSTB), so
the enable falls on that input's own flip-flops and latch, as for a select change, and
CLKOUT stops low after a whole pulse. The clears act only on a dead clock. They rise after
RSTB has been low for longer than a running 250 MHz REF needs (10.1 ns), through an RC of
30 ns, and they fall at once when RSTB rises.

A clear released while its input is stuck high first gave back the old request. The
flip-flops' evaluation nodes hold their state while the clock is high, so q2 rose again when
the clear ended and let one pulse of the deselected input through once the input ran again.
In clkmux_deadclock at ss_hot, FULL's enable rose beside HALF's and CLKOUT showed a 72.8 ps
pulse. The clears now also set those nodes to their no-request state (y1 low, y2 high). The
same held for CLRREF on REF. In the mux bench at tt on the multiplexer of commit 5db0a62,
HALF left CLKOUT 0.3 ns before its select fell and REF followed 1.2 ns after its select, on
REF's first edge back after its stop high: REF's enable had risen beside HALF's when REF fell.
REF now arrives through its flip-flops, two REF edges later.

**Result.** The mux bench after the fix (build/h_mux/new_CORNER, 2026-12-23) reads 82.41 ps
(tt), 82.10 ps (ss_hot) and 81.91 ps (ff_cold) over every switch and stop, with CLKOUT low
from at most 3.4 input cycles after each RSTB drop until RSTB rises. clkmux_deadclock reads
the dead-clock clear 17.2, 22.0 and 27.3 ns after RSTB falls at ff_cold, tt and ss_hot, and
a shortest pulse of 79.6 to 80.1 ps.
