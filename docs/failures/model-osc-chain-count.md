# Model bench: a 4-cycle count moved a band's slope at ff_cold

**Seen:** with each point of a band's tuning run counted over 4 FULL cycles, band 11 at ff_cold
rose by 0.1727 GHz from 0.5 to 0.65 VDD against 0.1762 GHz in the runs of one point each,
which counted 8 cycles; the band's other slopes agreed within 0.5 %. Kvco at N = 16 came
out 1594 against 1635 MHz/V and the bandwidth 12.49 against 12.84 MHz (signoff sim of the
model bench at ff_cold, 2026-12-22 05:36 UTC, commit 289c290).

**Cause:** with the divider locked, FULL's pairs of cycles still beat by about 0.3 ps in
557 ps (0.06 %) over three to four pairs at ff_cold. A count of two pairs catches the beat
at one phase, so one point read 0.07 % off, which is 2 % of the step to the next point.

**Fix:** a band run counts each point over 8 cycles, four pairs, as the runs of one point
did; the runs at VREF alone, which choose the band and feed the band search, keep 4.
