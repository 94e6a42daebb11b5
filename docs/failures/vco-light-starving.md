# vco: the first ring was starved too lightly to tune

**Seen:** first cut at tt, band 0: heads and tails of 192 fins run at about 2.3 mA each
(saturated, VBN 0.48 V), switches 96 fins. From 0.2 to 0.8 VDD the frequency moved from 9.82
to 9.97 GHz (1.5 %) while the tail current moved 6 %. Over a sweep of the fixed current the
frequency went as the current to the power 0.42 (2.3 mA) to 0.80 (0.6 mA). Runs: the design
work's frequency decks of that netlist, code 0, VCTRL 0.2, 0.5 and 0.8 VDD, tt.

**Cause:** at that current the switches, not the current sources, set the slopes: a stage
needs more overdrive on its switches as the current rises, so its trip point moves and the
delay falls more slowly than 1/I. Frequency not proportional to current also breaks the
divider's half-current design (Hurdle: design review of the plan, DR-1) and makes the gain depend on the band.

**Fix:** starve the ring: the fixed current cut to about 0.5 mA for 96-fin switches (VBN
0.33 V), then everything scaled x2 for noise (384-fin sources, 192-fin switches, about
0.95 mA), the fixed capacitor cut to keep band 0 near its aim. The frequency now follows the
current: reach 17.0-17.7 % at every band code, mean fractional gain 0.37-0.39 /V (unit bench
vco_tune, tt).
