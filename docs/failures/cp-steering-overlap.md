# cp: break-before-make in the steering switches

**Seen:** unit deck cp_pulse, corner tt, on a netlist with the four steering gates at equal
strength (every device of the NAND and NOR gates that drive SWPV, SWPD, SWNV, SWND at 2 fins).
The 30 ps pulse pair put 182 aC a cycle on the filter (VCTRL drift 17.9 uV a cycle), about
4 ps of static phase offset at 45 uA; at each edge the source's drain SP jumped from 0.38 V
to 0.49 V and the sink's drain SN fell from 0.33 V to 0.20 V.

**Cause:** each pair's gate signals crossed near mid-rail, where both switches of a pair are
nearly off (a PMOS switch gated at ~0.3 V with its source at ~0.4 V). For a few ps neither
path takes the source's (or sink's) current, SP rises (SN falls), and the extra charge is let
into VCTRL as its switch turns on.

**Fix:** make-before-break by sizing: each switch turns on fast and off slowly. For the PMOS
pair the gates fall fast and rise slowly (SWPV: 4-fin series pull-down, 1-fin pull-ups; SWPD:
2-fin pull-down alone against a 2-fin series pull-up); for the NMOS pair the gates rise fast
and fall slowly (SWNV: 4-fin series pull-up, 1-fin pull-down; SWND: 2-fin pull-up alone
against a 2-fin series pull-down). Same deck and corner: 42 aC a cycle (4.1 uV); SP peaks at
0.41 V and SN dips to 0.26 V.
