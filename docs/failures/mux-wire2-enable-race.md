# Mux: at doubled wire loads the FULL enable races FULL's low phase

Runs: signoff sim signoff/hurdle.toml mux --corner ss_hot --at wire=2, 2026-12-22, once with
the bench as it was (04:31 UTC, build/signoff/w2_mux_ss_hot) and once with its cheaper form
(05:22 UTC, commit 8dc7830, build/signoff/mux_w2_ss_hot); then the first 24.5 and 20.5 ns of
both switch decks again with the enable's nodes saved, at 2 ps and 3.33 ps step ceilings
(build/run/mux_probe, 05:29 to 05:32 UTC).

Seen: in the first run every switch to FULL left a short first pulse at CLKOUT, 38.4 ps
after REF and 50.1 ps after HALF (shortest pulse 38.39 ps against the row's 75 ps). In the
second, with a replay of another sources' run at the same corner (5.9968 GHz against
5.9768 GHz), the first FULL pulse was 80.9 ps (shortest pulse 80.84 ps). The probe decks
read 38.4 ps (2 ps) and 26.6 ps (3.33 ps) for the first, and 80.8 ps and 80.9 ps for the
second, so the step ceiling does not hide the short pulse.

Cause: the FULL path's second flip-flop output (q2_f) rises late in FULL's cycle at ss_hot
with doubled wire loads: it is still at 0.29 V when FULL falls, and the latch's input (xl_f)
falls 25 to 31 ps later. The latch pulls the enable (en_f) up only while FULL is low, through
three 2-fin PMOS in series, and holds it when FULL rises. In the first run en_f had reached
0.38 V (57 % of VDD) at FULL's next rise, so the NAND gb_f switched half way and CLKOUT
gave a short pulse; in the second it had reached 0.64 V. A few picoseconds of FULL's
waveform decide between the two, so mux_glitch at wire = 2 holds by chance at ss_hot.

Fix: not made here (the multiplexer's circuit is outside the bench). A fix has to let the
enable settle within one low phase of FULL at ss_hot with doubled wire loads: a stronger
pull-up in the enable latch, or a faster second flip-flop in the FULL path. The bench prints
each switch's shortest pulse, so that a change can be judged at both wire loads.
