# clkmux: the synchronised enable sagged while the latch read it

**Seen.** First cut of the clkmux schematic, in a copy of `benches/unit/clkmux_steady.sp`
cut to its FULL window, at tt: the FULL path's flip-flop 2 output `q2_f`, held high while
FULL is selected, fell from 0.70 V to 0.58 V in the low half period of FULL that the bench
measures (`q2_low_phase_min_v = 0.583`). That is the phase in which the enable latch is open and
reads `q2_f`. The first flip-flop's output sagged further: in the same copy, run to 4 ns,
the HALF path's `q1b_h` (held high while HALF is not selected) fell to 0.46 V within one low
half period of HALF (2.93-3.065 ns), while flip-flop 2's input stage is open. Nothing switched
wrongly at tt, but most of the noise margin was gone.

**Cause.** In each TSPC output stage the data device (gate on the precharged node `y`) sat at
the output and the clock device below it. When the clock fell, `y` precharged high, the
data device turned on and shared the high output's charge with the node between the two
devices, which the previous high phase had left at 0 V.

**Fix.** The clock device is now at the output and the data device below it (N21/N22 and
N32/N33 in the REF path and their copies in the FULL and HALF paths, swapped on the gates): while the clock is low the output is cut off
from the inner node. The remaining dip comes as the clock rises (evaluation), after the latch has closed.
`benches/unit/clkmux_steady.sp` at tt now prints `q2_low_phase_min_v = 0.690`; the 4 ns copy
gives 0.72 V for `q1b_h` over the same window.
