# Divider mismatch bench: one run a draw stepped every band at the fastest band's step

Run: benches/divider_mm.py --draws mm00 at tt (2026-12-22, 05:11), the 32 window conditions
of the draw (every band at 0.5 VDD, 5 % each side) chained in one run.

Seen: every condition locked, and the draw took 143 CPU seconds for 204 simulated ns, 0.70 s
a ns, where the divider bench's decks with the same loads took 0.36 to 0.47 s a ns.

Cause: ngspice keeps one step ceiling for the whole run. The fastest input (band 0, 5 % fast,
8.2 GHz) set it at 2.4 ps for the slow bands too, whose 50 steps a cycle allow the 5.1 ps
that the divider's bias nodes permit.

Fix: four neighbouring bands a run, each run's ceiling set by its own fastest input, four
runs a draw. From the bands' frequencies at tt this takes 64 % of the time steps of one run
a draw, the extra starts included; one run a band would take 74 %.
