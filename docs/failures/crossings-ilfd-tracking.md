# Crossings: the divider's free run tracks the oscillator by 3.9 and 4.7 %

**Seen:** benches/crossings.py on 2026-12-22 measured the divider's free-running HALF (its
injection gates held at VDD) over half the oscillator's frequency at the same setting, at
band codes 0 and 15 at 0.2 and 0.8 VDD and code 7 at 0.5 VDD. The divider's design window
of +-10 % allots 3 % to this tracking. The spread of the five ratios, largest over smallest,
is given below at each crossing and at the corners; at the corners the oscillator's
frequencies came from the vco bench's own corner runs of the same morning.

| conditions | ratios, code 0 | ratios, code 15 | spread |
|---|---|---|---|
| tt | 1.155 to 1.163 | 1.151 to 1.159 | 0.98 % |
| ss_hot | 1.117 to 1.125 | 1.129 to 1.139 | 1.96 % |
| ff_cold | 1.204 to 1.213 | 1.177 to 1.184 | 3.06 % |
| ss, -40 C | 1.094 to 1.098 | 1.130 to 1.136 | 3.88 % |
| ff, 125 C, 0.665 V | 1.214 to 1.224 | 1.169 to 1.179 | 4.71 % |
| ss, fast passives | 1.148 to 1.156 | 1.124 to 1.136 | 2.93 % |
| ff, slow passives | 1.176 to 1.186 | 1.170 to 1.175 | 1.40 % |

The divider still locked, by the specification's test, with the ring at the same code moved
to either end of the control window, 7.5 to 8.2 % off the setting at codes 0 and 7 at both
crossings that missed (6.0 to 9.2 % at the others), so div_window holds where it was probed.

**Cause:** code 0 moves furthest and its ratio falls at ss, -40 C but rises at ff, 125 C,
while code 15 moves little. At code 0 no bank segment is on, so each node's capacitance is
mostly that of the devices and of the fixed capacitors. The divider's CCOMP (11.5 fF on each
node, an ideal capacitor times cscale) stands in for load that the oscillator's nodes carry
in devices, which change with process and temperature while CCOMP does not. The sign change
between the two crossings fits that; no run has isolated it yet.

**Fix:** proposed, not made: build CCOMP of the same devices as the load it copies (the
plan's dummy tap and injection-gate loads), so that it tracks across process and
temperature, and measure the spread again at all seven conditions above.
