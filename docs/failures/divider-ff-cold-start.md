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

First fix: a divider deck whose operating point failed started again from 0 V (uic), its
supply ramped from 0 to VDD in 100 ps like the loads' supply, the kick into the ring 150 ps
after the start, and the later decks started so at once. The failed search cost 340 s of
CPU before the first run at ff_cold.

Fix: every divider deck at every corner starts from 0 V with its supply ramped, so no deck
searches for an operating point. The oscillator recordings keep theirs (they found it at
every corner). Run: signoff sim signoff/hurdle.toml divider --corner ff_cold --out
build/signoff/sim_divider2_ff_cold (2026-12-22, from 01:30).
