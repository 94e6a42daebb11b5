# Divider bench: no operating point with HALF's loads on the divider's supply

Run: design decks of the divider bench at tt, band code 7, VCTRL 0.5 VDD (2026-12-21).

Seen: with the slip detector and the tspc on the divider's supply, the operating point
failed (gmin and source stepping both failed, "trouble with node xilfd.ngd") and ngspice
stopped. The divider alone found its operating point.

Cause: the operating point was searched with the loads' storage nodes powered, and the
search did not converge; the failure was reported on the first node that would not settle.

Fix: the loads (slip detector, tspc cell, mux stand-in, clock driver) have a supply of
their own that rises from 0 to VDD in the first 100 ps, so the operating point is found
with them unpowered. The divider's own start is unchanged (operating point and a kick).
