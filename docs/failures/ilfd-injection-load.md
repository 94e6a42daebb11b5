# ilfd: the dummy injection gates loaded more than the real ones

**Seen:** with injection devices of 128 fins in the divider (256 in the vco's always-on
copies), the vco ran 3.4 % faster at code 1 and 1.0 % faster at code 15 when driving the
divider than with dummy gates of the same size on its nodes (design decks at VREF, tt). The
divider's nodes carry such dummies, so its ratio to f_vco / 2 moved by about 2.4 % between
codes.

**Cause:** a dummy gate with source and drain at VSS is inverted whenever its gate is high;
the divider's working injection devices sit above a tail and a switch, their source and
drain often well above VSS, and load the vco's node less.

**Fix:** half the injection devices (64 fins in the divider, 128 in the vco): the gate load,
and with it the difference, halves: 1.4 % at code 1 and 0.5 % at code 15 (same decks). The
pull-down's series drop at the gate held on stays small, and the window still reaches +25 %
at tt (unit bench ilfd_lock).
