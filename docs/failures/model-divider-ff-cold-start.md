# Model bench: the divider deck found no operating point at ff_cold

**Seen:** the first signoff run of the model bench at ff_cold (2026-12-22, commit ec2377d)
stopped in its divider deck (tspc at M = 8, HALF through the clock driver,
FB loaded by the pfd): "Transient op failed, timestep too small ... trouble with node
xdhalf.mid", after dynamic gmin, true gmin and source stepping had failed. The same deck had
run at tt and ss_hot. A shunt of 1e12 ohm on every node (`rshunt`) did not help.

**Cause:** the deck took an operating point with the divider's supply ramp at 0 V, the rest on
a steady supply. At -40 C the devices between the unpowered divider and the driven nodes
conduct almost nothing, and no solution was found; the tspc's own bench never takes one (it
starts from 0 V with `uic`).

**Fix:** the divider deck and the pfd deck start from 0 V with `uic`, the divider's supply
ramped in 50 ps as in the tspc's bench; every source's node starts at its value, and the pump
and its bias start from their own operating point at the held VCTRL (a separate `.op`), as
the loop bench's start does. Same corner: HALF to FB 23.6 ps, and the five pfd cycles measured
(design run model_dev_ff_cold, 2026-12-22).
