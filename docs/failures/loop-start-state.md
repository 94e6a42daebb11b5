# Loop bench: the start state ran the loop away

Run: benches/loop.py at tt with behavioural pfd, vco, ilfd, slipdet and div23 and the
transistor cp, bias, lpf, clkmux and outbuf (2026-12-21).

Seen: three starts failed before the whole loop could be judged.
- The whole deck's operating point, with VCTRL held by `.ic`, did not converge once the
  transistor clkmux was in (gmin and source stepping failed): its flip-flops and the rings
  have no single balanced state.
- From `uic` with every node at 0 the loop ran the wrong way: VCTRL fell while FB fell
  further behind, to 2 ns late, and only slipped back after 200 ns.
- Giving the pump and bias their own operating point as `.ic` did not help at first: the
  pump's VBP node started at 1.1 V and DUMP fell to 4 mV after the pfd was released, so the
  sink's drain shared charge with VCTRL at every DN pulse.

Cause: with `uic`, a node without an `.ic` starts at 0, the supply node too, so a capacitor
between VDD and VBP started with the wrong sign and kicked VBP above the supply when the
source took hold; the pump's source was off until its replica loop recovered.

Fix: the bench takes the operating point of bias, idle pump and filter alone (it converges),
gives those nodes, VCTRL, C1 and every source's node (VDD, the high control pins) their
values as `.ic`, and starts the rest from 0 with `uic`. The pfd's reset alone holds the pump
idle before release (FREEZE stays low, so the pump is in the state its operating point was
taken in). The transistor loop then locked from the first reference edge (make lock, tt).
