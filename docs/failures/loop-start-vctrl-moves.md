# Loop bench: the start was off 6 GHz because VCTRL moved in the preparation run

Run: signoff sim signoff/hurdle.toml loop at tt and ss_hot (2026-12-22 00:31 to 01:14 UTC)
and at ff_cold (00:45 to 01:30 UTC), bench of commit 64590be with the vco of commit 5da8b3d;
then the bench's preparation and first loop cycles alone at tt, 01:15 to 01:23 UTC.

Seen: all three loops locked, but they started below 6 GHz although VCTRL had been moved by
the measured error. The model, started on its own 6 GHz point, did not see that frequency
error, and loop_step came out at 23.05 % (tt), 29.67 % (ss_hot) and 21.37 % (ff_cold)
against 20 %.

Started instead at the transistors' own start frequency (over an even count of FULL cycles:
-593 ppm at tt, -672 ppm at ss_hot, -804 ppm at ff_cold), the model, with its block runs made
again at 01:23 to 01:36 UTC from the model of commit fa831fc, differed from the runs'
divided-edge errors by 0.93 %, 3.12 % and 5.82 % of the step at most; from its own 6 GHz
point, by 22.28 %, 28.68 % and 21.37 %. The frequency at the start, not the loop's dynamics,
made the miss.

Cause: the preparation run starts VCTRL and C1 at the block runs' 6 GHz point, but the rings'
start-up from 0 V pulls charge through the control transconductors' gates (320 fins each in
the 1:1 bias), and VCTRL sat 1 to 3 mV off that point while the frequency was measured. The
bench moved VCTRL from the initial value, not from the one measured with the frequency. The
frequency was also taken over a count of FULL cycles that could be odd, while the divider's
injection makes alternate FULL cycles unequal.

Fix: the bench takes the frequency over the 24 FULL cycles between the last two FB edges and
the mean VCTRL over the same cycles, and moves VCTRL from that mean. At tt the loop run then
started -13 ppm from 6 GHz (preparation and three cycles, 01:23 UTC). The full three-corner
run with this fix had not been made when this note was written.
