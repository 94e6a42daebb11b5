# ilfd: the locking window was one-sided

**Seen:** with the divider's free run at f_vco / 2 (heads and tails exactly half of the
vco's), it stayed locked with the oscillator up to 50 % slower than its own setting but
slipped from about 10 % faster: locked at +9.8 %, slipping at +9.7 % (acquisition-dependent)
and at +18 % (design lock decks, divider at code 3 and VREF, the vco on other codes, tt).

**Cause:** a pull-down of the divider passes only while its injection gate is high. The
injection can hold a stage back for up to half an input cycle, but it cannot make a stage
fall faster than with the gate held on: the window lies almost wholly below the free run.

**Fix:** heads and tails of 222 fins, 1.156 x half of the vco's, so that the free run with
the gates held at VDD sits about 14 % above f_vco / 2 (1.136-1.153, unit bench ilfd_free,
tt). The window then spans from below -40 % (locked) to between +25.6 % (locked) and +29.6 %
(not) of the 6 GHz setting's frequency (unit bench ilfd_lock, tt); a spot check at ss_hot,
divider at code 2, gave locked at +16.5 % and slipping at +19.1 % (design lock decks).
