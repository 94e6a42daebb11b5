# Loop bench: ngspice stops at ff_cold

Run: signoff run signoff/hurdle.toml (bench loop at ff_cold, 2026-12-21), and
benches/loop.py --corner ff_cold with the oscillator runs changed by hand.

Seen: at ff_cold the bench's first oscillator run (vco and ilfd, trap, 3 ps maximum step)
stopped at 1.0 ns with "timestep too small" on the vco's node ngd (the control
transconductor's diode-connected load, 0.15 fF of wire and a large gm). With gear and a 1 ps
step those runs passed (band 6, VCTRL 0.388 V for 6 GHz), but the whole deck's short run
(trap, 3 ps) then stopped at 0.87 ns on the pfd's node ckbu.

Cause: at the fast corner several nodes have time constants far under the step, and trap
with a 3 ps ceiling cannot take them; a 1 ps step on the whole deck would triple the loop
bench's 29 minutes.

Fix: not made yet. The whole loop is judged at tt so far (loop_lock, power, slip_steady); the
loop at ss_hot and ff_cold belongs to the corners' work, where the integration method and
step of the whole deck are to be chosen against the run-time budget. The row loop_step,
which runs the loop at every corner, stays on signoff/pending with this reason.
