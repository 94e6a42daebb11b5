# Loop bench: the SPICE levels were missing under signoff

Run: .ci/run from a fresh clone (signoff run signoff/hurdle.toml, bench loop at tt,
2026-12-21).

Seen: the oscillator runs passed, then the whole deck stopped at once with "unknown subckt
... hurdle_core"; the same bench had locked outside signoff (make lock).

Cause: signoff's own netlist of the cells is $SIGNOFF_DIR/cells.spice, the very file that
the bench meant to write (signoff's cells followed by tspc and hurdle_core). Seeing the same
path, the bench skipped the write, so the deck included the cells without the levels above
them; a level that was missing on disk was skipped silently too.

Fix: the bench writes signoff's cells and the levels into a file of its own
(cells_and_levels.spice), and a missing level file now fails the run. The next CI run
locked at tt (SIGNOFF OPEN, loop_lock met).
