# bias: the start-up kick let go too early

**Seen:** unit deck bias_start, corner tt, on the first-cut bias netlist (start-up sense
device NsuS, slvt, 2 fins, gate on the tail diode node NT). IBIAS was 0.23 uA at 190 ns
(4.89 uA when settled); 90 % of its final value came at 367 ns after power-up, and 184 ns
after EN rose again from the disabled state.

**Cause:** the supply ramp lifts the amplifier's output PG with the compensation capacitor Cc
(PG to VDD), so the bias starts in its off state. The kick NsuK pulls PG down only while SU is
high, and the sense device on NT pulled SU low once NT passed ~0.15 V, at a few percent of
the set current. From there the amplifier, whose tail current is itself a copy of that small
current, slewed the 0.5 pF on PG with nA: a slow creep instead of a start.

**Fix:** the sense device NsuS (lvt, 1 fin) now watches X, the top of the reference resistor,
and lets SU fall only when X passes ~0.25 V, 70 % of its set point VDD/2, where the loop
carries itself. Same deck and corner: IBIAS reaches 90 % at 11.6 ns after power-up and at
11.6 ns after EN rises again.
