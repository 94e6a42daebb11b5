# Divider bench: HALF's loads as a capacitor moved the phase transfer

Run: benches/divider.py at tt, one ngspice run at a time on one core, with HALF's loads
(the tspc and mux stand-ins and the slip detector's HALF gates) in every divider deck as the
capacitance that they draw, measured at the corner, against the same bench with the gate
devices (2026-12-24, 06:13 to 06:46 and 06:58 to 07:27 UTC, sources of commit 9ad85a0 and
that change).

Seen: the capacitance was 1.147 fF for the tspc and mux stand-ins and 0.172 fF for the slip
detector's gates at tt. In a 20 ns cut of the band-8 window deck, HALF's edges moved by
0.03 ps. The phase-transfer run took 320 CPU s against 403. Its pm_ratio moved from 0.4994
to 0.5014, 4 % of its margin, with pm_out_rad from 0.09989 to 0.10028 and pm_lag_deg from
0.12 to 0.02. Every other figure of the bench stayed equal or within 0.00003 of a cycle
(drift) and 0.0001 GHz (range edges).

Cause: not traced to a node. The figure moved as far with looser tolerances (0.5014) and by
0.0006 at half the step ceiling (design failure 'Divider bench: its cost sits in the judged
cycles'), so it follows the numerics of HALF's edges between time points at this ceiling
more than the load itself. The capacitor at half the step ceiling was not run.

Fix: the phase-transfer deck keeps HALF's loads as gate devices, the same deck as before.
The window, ramp and mismatch decks carry them as the measured capacitance.
