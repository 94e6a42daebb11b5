# Divider bench: four output cycles were too few to settle at ss_hot

Run: signoff sim signoff/hurdle.toml divider --corner ss_hot (2026-12-22, 00:27 to 01:17,
sources of commit 69a0850); the two settings again with benches/divider.py's window run and
a longer settling time (01:18).

Seen: div_window read 0 at ss_hot. Of the 96 window runs, 94 locked; band codes 0 and 1 at
0.5 VDD with the input 5 % fast drifted 0.0104 and 0.0113 of an output cycle over the 20
judged cycles, against 0.01. The same runs went on to lock up to +21 % (their ramps), so
the divider was locked, and its phase was still moving.

Cause: the bench judged the lock from the fifth output cycle after the injection began. At
ss_hot the fastest bands (6.55 and 5.98 GHz) pull in over more output cycles than that.

Fix: ten output cycles of settling before the 20 judged. With ten, both settings lock:
drift 0.0014 and 0.0012 of a cycle, two input cycles an output cycle within 0.007 %, no SLIP
toggle.
