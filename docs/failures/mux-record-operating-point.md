# Mux bench: the sources' run found no operating point

Run: benches/mux.py --corner tt, 2026-12-22 04:49 UTC, a trial of the bench's cheaper form
(band code 3, VCTRL 0.3297 V from the oscillator pair).

Seen: the sources' run (vco, ilfd, slipdet, tspc, clkmux and outbuf, as the core connects
them) was started from its operating point with a kick into P0, as the vco bench starts the
oscillator pair, to spare the 4 ns that a start from 0 V takes to settle. Dynamic gmin
stepping, true gmin stepping and source stepping all failed, and the run stopped at its
first time point with "timestep too small" on the vco's node ngd. The pair alone finds its
operating point at every band code. A trial deck of the tspc with its clock driver and
constant supplies failed its operating point in the same way (on the driver's node mid).

Cause: not found; the dynamic stages of the tspc, slip detector and multiplexer have no
single static state for the solver to reach.

Fix: the sources' run starts from 0 V as before, with the supplies and controls set by
initial conditions, and the off segments' floating nodes at 0.3 VDD (as the vco bench sets
them). It runs 4.5 ns instead of 7, since in the bench's 7 ns run at tt FULL's duty settled
within 0.05 % by 3 ns and HALF's within 0.02 % by 4.4 ns.
