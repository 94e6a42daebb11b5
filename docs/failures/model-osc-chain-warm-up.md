# Model bench: a band's tuning run read its lowest slope low

**Seen:** the model's tuning of each band that N = 16..24 uses became one run of VCTRL's five
steps, its first point counted 10 FULL cycles after the start as in the runs of one point
each. At ss_hot the bandwidth came out 10.28 to 10.81 MHz against 10.48 to 10.95 MHz from the
runs of one point each, and Kvco at N = 16 1585 against 1607 MHz/V. Band 1's FULL from
0.2 to 0.35 VDD rose by 0.193 GHz in the stepped run against 0.205 GHz in separate runs (signoff
sim of the model bench at ss_hot, 2026-12-22 05:00 UTC, commit 8a6b8b6).

**Cause:** FULL keeps slowing long after the start as the devices warm: band 1 at VREF,
ss_hot, read 5.948, 5.934, 5.930 and 5.927 GHz when counted after 10, 25, 40 and 60 cycles.
The separate runs all counted at cycle 10, so each point was read early by about the same
share; in the stepped run only the first point was, and the later ones, counted 20 to 60
cycles on, read lower, which flattened the slope from the first point.

**Fix:** the stepped run warms up for 40 cycles before its first count. Band 1 then read
0.203 GHz from 0.2 to 0.35 VDD and 0.222 GHz from 0.35 to 0.5 VDD (0.222 GHz in separate runs),
design run drift_ss_hot of 2026-12-22. FULL is still not settled at cycle 60 (0.04 % a
further 20 cycles), so every tuning point carries that much.
