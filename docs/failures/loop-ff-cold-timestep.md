# Loop bench: ngspice stops at ff_cold

Run: signoff run signoff/hurdle.toml (bench loop at ff_cold, 2026-12-21), then oscillator
decks of the loop bench (vco, ilfd and slipdet with their wire loads, band code 5, VCTRL
0.3675 V, trap, 3 ps maximum step) cut down block by block at ff_cold, 2026-12-21.

Seen: the oscillator deck stopped at 1.02 ns with "timestep too small" on the vco's node ngd,
the whole deck at 0.87 ns on the pfd's node ckbu. Gear, trap with xmu 0.2 and 0, itl4 = 100,
a larger abstol, gmin or chgtol, reltol 1e-4, KLU, a supply ramp in place of the uic start,
and up to 10 fF more on ngd all stopped the same way, only at other times. Trap at 2.5 ps
and below ran 20 ns.

Cause: the node named is only the first node of the netlist. With the ilfd placed before the
vco the deck stopped at the same time on the ilfd's ngd, so the whole solution had diverged.
ngspice's OSDI devices start each Newton iteration from the last iterate (no predictor), so
one time point that fails to converge is not recovered by a shorter step, and the step falls
to 1e-24 s. Cutting the vco down found that time point: the two dummy tap outputs (dt1, dt2)
carried only their 0.15 fF of wire, so their 17 fins of drain swung rail to rail within one
3 ps step at the fastest corner. Without the taps' second inverters, or at band code 15 with
its slower edges, the deck ran.

Fix: each dummy output carries the tap output's wire load (cw_block), in the vco and the ilfd
alike (xschem/tools/ring_schematics.py), so that the three taps also load alike. With it
the oscillator deck ran 20 ns and the whole deck 17 ns from uic at ff_cold with trap at the
loop's step (3.33 ps). 0.5 fF was already enough in the oscillator deck.
