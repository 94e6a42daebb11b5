# Divider bench: no operating point at ff_cold

Run: signoff sim signoff/hurdle.toml divider --corner ff_cold (2026-12-22, from the sources
of commit 7a07b6c).

Seen: after the 48 oscillator runs, the first divider deck (the clock driver's delay, band
code 7, VCTRL 0.5 VDD) stopped before its first time point: dynamic gmin, true gmin and
source stepping all failed, with singular-matrix warnings on the internal nodes of the
divider's dummy gates (NDI0 to NDI2, drain, source and body at VSS), and "Transient op
failed, timestep too small". The same deck had found its operating point at tt. With
`rshunt = 1e12` it failed the same way.

Cause: the dummy gates' internal nodes have almost no conductance to the rest of the
circuit when the device's three other terminals share one node, and at ff_cold the
operating-point search did not recover from that.

Fix: a divider deck whose operating point fails starts from 0 V instead (uic), its supply
ramped from 0 to VDD in 100 ps like the loads' supply, the kick into the ring 150 ps after
the start; once one deck has failed so, the bench's later divider decks start from 0 V at
once, and it prints each run that started so. The same deck then ran (FULL through the
clock driver at 182.7 ps a cycle, every cycle).

Since: every divider deck at every corner starts from 0 V with its supply ramped, so that none
searches for an operating point; a search first, with the 0 V start only after a failure,
stopped at ff_cold at its first deck (see "Divider bench: decks started from 0 V stopped at
ff_cold", which also gives the step retries).
