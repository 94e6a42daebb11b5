# clkmux: the FULL enable rose too slowly at doubled wire loads

**Seen.** Mux bench at ss_hot with wire = 2 (`signoff sim signoff/hurdle.toml mux --corner
ss_hot --at wire=2`, 2026-12-22, commit 43d700b): every switch into FULL left a short first
pulse at CLKOUT, 38.4 ps after a switch from REF and 50.1 ps after one from HALF, against
75 ps (row mux_glitch). At wire = 1 the same bench gave 82.6 ps. A second run with the
cheaper switch deck (commit 8dc7830), replaying a ring 20 MHz faster, read 80.84 ps. The
first 24.5 ns of both decks run again with the enable's nodes saved gave 38.4 ps and 80.8 ps
at a 2 ps step ceiling, so the ceiling does not hide the short pulse. A few picoseconds of
FULL's waveform decided between the two, and the row held by chance.

**Cause.** Flip-flop 2 of the FULL path set q2_f about 58 ps after its buffered clock, so
q2_f arrived just as FULL fell. xl_f followed 25 to 31 ps later through its 1-fin pull-down,
and the enable latch's 3-stack of 2-fin pull-ups then took about 200 ps to raise en_f into
its 12 fins of gates. The latch pulls en_f up only while FULL is low. FULL rose again while
en_f was at 0.38 V and cut the pull-up off, so the NAND gb_f switched half way and the AND
gate passed a shortened pulse.

**Fix.** N83 (xl_f pull-down) has 2 fins, and N84 to N86 (the en_f pull-up stack) have 4
fins each. The REF and HALF paths keep their sizes, since their low half periods are at
least twice as long. A copy of the same switch deck with the new sizes gave a shortest
pulse of 81.1 ps over all 28 switches at ss_hot, wire = 2 (build/exp_mux, 2026-12-22), and
the CI run of commit 1be488c read 80.84 ps there.
