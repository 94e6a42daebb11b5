# Model bench: a pfd run started from the divider run's state read the pump's charge low

**Seen:** to save the pfd run's start window, its deck went on from the final node voltages
of the divider run (every node but the devices' internal ones, the pump and its bias from
their own operating point), with the pfd released 2.8 ns after the start. At tt the five
cycles' charges came out 0.023, 0.014, 0.011, 0.006 and 0.006 fC below the run started from
0 V (0.197, 1.168, -0.826, 2.527, -2.216 fC), while every lag and delay agreed within
0.01 ps, and the pump's switching charge from the fit moved from -0.016 to -0.028 fC. The
same deck released 8.1 ns after its start agreed with the run from 0 V within 0.0015 fC
(design runs model_new_tt and pfd_long, 2026-12-22).

**Cause:** the devices' self-heating nodes (`#t`, 0.7 K above ambient in the bias) take no
initial condition: ngspice ignores `.ic` on them as on non-existent nodes, so every run
starts them cold. The pump's currents then drift as the devices warm, with a time constant
of about 2 ns. The run from 0 V releases the pfd after the divider's start window of about
8 ns, by when the drift is over.

**Fix:** the pfd run starts from 0 V again, as before; the divider run that places REF runs
at the default charge tolerance, since it reads edges alone (HALF to FB 35.18 ps against
35.07 ps at the small tolerance, tt). The continued deck was not kept.
