# Mux bench: the switch run stopped at ff_cold

Run: signoff sim signoff/hurdle.toml mux --corner ff_cold --out build/signoff/mux_w1_ff_cold,
2026-12-22 05:21 to 05:23 UTC, sources of commit 8dc7830.

Seen: the switch run, with its step ceiling at 3.33 ps (50 steps a 6 GHz cycle), stopped at
15.135 ns with "timestep too small" on node rl1, the output of the inverter that stands for
the pfd's gates on REF, 35 ps after a falling edge of REF. The bench exited 1. At tt and
ss_hot the same deck passed, and at a 2 ps ceiling the switch runs had passed at every corner
(the signoff run of 2026-12-22 and the bench's own runs).

Cause: rl1 carries only its wire load (0.135 fF at ff_cold) and the devices' own
capacitance, a stiff node at the fastest corner; gear's step, cut at the edge, fell below its
floor. As with the divider's decks at ff_cold (design failure 'Divider bench: decks started
from 0 V stopped at ff_cold'), the stop depends on the steps taken more than on the deck.

The stop repeated at the same time point when the bench ran again. The deck's first 17 ns
passed at ceilings of 3.0, 2.8 and 2.5 ps (22.4, 23.1 and 26.4 s of CPU), and at ff_cold with
doubled wire loads the whole switch run passed at 3.33 ps.

Fix: a switch run that stops with "timestep too small" runs again at a 2.5 ps ceiling, and at
2 ps if it stops once more, as the divider bench runs its stopped decks again; the bench
prints switch_retries. Each stopped run's log is kept in the run's folder
(switch_stopped_N.log), and its error text is not printed, since signoff voids a bench
whose output holds an ngspice error. The first run's ceiling stays at 3.33 ps, where the
runs at tt and ss_hot cost 40 % less than at 2 ps.
