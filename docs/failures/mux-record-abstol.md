# Mux bench: the sources' run stopped on the reset source

Run: benches/mux.py --corner tt, 2026-12-21, first version of the bench.

Seen: the band search passed (code 3, VCTRL 0.3044 V, 5.99985 GHz from the oscillator
pair), but the sources' run (vco, ilfd, slipdet, tspc, clkmux and outbuf from every node at
0, gear, 1 ps) stopped at 0.14 ns with "timestep too small" on the branch current of the
source that drives RSTB's clock driver.

Cause: that source's only load is the gates of the driver's first stage, so its branch
current is gate leakage of a few pA, near ngspice's default absolute tolerance of 1 pA. The
mux's unit benches had met the same stop on their select sources.

Fix: the sources' run sets abstol to 100 pA, as the switch run and the unit benches do. The
run then passed (6 GHz setting at 5.992 GHz with its real loads).
