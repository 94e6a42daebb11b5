# Mux bench: where its cost sits

Runs: benches/mux.py at tt on two cores beside other benches (2026-12-24, 06:22 to 06:41 UTC,
commit 9ad85a0); single decks of the CI run of commit e5d9320 at tt and ff_cold again with
ngspice's acct, with blocks left out, or from a state part way through (06:24 to 06:46 UTC);
benches/mux_reset.py at tt with the loads swapped at each drop's start (06:37 to 06:43 UTC).

**Seen.** The bench took 1159 CPU seconds at tt. This table gives the cost of each part.

| part | simulated ns | CPU s |
|---|---|---|
| search of the 6 GHz setting | 9.4 | 37 |
| sources' run | 4.5 | 59 |
| switch run | 217.7 | 274 |
| REF run | 416.0 | 356 |
| reset, start and eight named drops | 94.9 | 336 |
| reset, two seeded drops | 28.2 | 95 |

Every run steps at its ceiling. The REF run took 10,246 points for its first 60 ns at 6 ps,
with 4.0 Newton iterations a point. A drop's coarse stretch took 798 points for 5.17 ns at
6.67 ps with 5.0 iterations a point, and its last stretch 1,535 points for 5.0 ns at 3.33 ps
with 4.1. The devices' load held 93 % of the time. The drops' decks hold 570 devices and the
switch and REF decks 209.

The cost follows the devices that switch, not the device count. The coarse stretch at tt cost
14.3 s whole, 14.1 s without the idle pump and bias (115 devices), 12.3 s without the slip
detector and the tspc's first cell (93), and 7.7 s without the pump, bias, multiplexer and
buffer.

Tried:
- The REF run at a coarser ceiling while RSTB is low and CLKOUT must only stay low. From the
  state at 20 ns of the tt deck, the run at 12 ps and at 20 ps stopped with "timestep too
  small" within 50 ps; at 6 ps it ran.
- The REF run at ff_cold at its 6 ps ceiling. The first 20 ns stopped at 0.985 ns, where a
  rising edge of FULL moves 0.55 V within one step. The stop stayed at that time point with
  the REF load as a 0.35 fF capacitor, with abstol 3e-10 or 1e-9, itl4 40 or 100, gminsteps 0
  or gmin 1e-14. Trap, trap with xmu 0.3, FULL and HALF replayed with 24 or 16 harmonics, and
  chgtol 3e-15 or 1e-15 stopped between 0.15 and 1.3 ns, and chgtol 3e-16 at 14.2 ns. With
  chgtol 1e-16 the 20 ns ran in 46.0 s, against 30.1 s at the 2.5 ps ceiling. Restarted at
  6 ps from the states at 1.9 and 8.2 ns of a run at 2.5 ps, the deck stopped within 0.3 ns.
- A drop's coarse stretch with the idle pump and bias left out. It was 2 % cheaper, and it
  stopped at 10 and 13.3 ps at tt and at 6.67 ps at ff_cold, on VCTRL.
- The slip detector and the tspc's first cell as capacitors from each drop's start, their
  charge read in the start run. FULL read the same within 0.3 MHz before the controls'
  change and on band 0, but FULL's edges came about 0.5 ps later after the swap, and every
  window of row reset_race straddles it. reset_max_ghz read 5.9920 GHz against 5.9948, 2.2 %
  of its margin.
- The switch run at ff_cold at 3 ps. There it stops at 3.33 ps and runs again at 2.5 ps. At
  3 ps it ran whole in 265 s of analysis, against about 300 s, but single switches' shortest
  pulses moved by up to 0.13 ps, 1.8 % of their margin, so it stays at 2.5 ps.

**Cause.** The switch and REF runs read pulses throughout, and their ceilings already sit at
the largest step that ngspice holds there (design failures 'Mux bench: the REF run's step
ceiling' and 'Loop bench: ngspice stops at ff_cold'). Most of the drops' cost is the ring
and the multiplexer, which every drop reads to its end.

**Fix.** Each drop's first stretch keeps the slip detector and the tspc's first cell as
transistors behind probes, and reads the charge that FULL and HALF put on them. The stretches
after it, which start once CLKOUT has stopped, carry that charge as a capacitor on each net.
The first drop runs alone, and if its coarse stretch stopped, every other drop runs its own at
the fine ceiling at once, so that no figure depends on which drops end first.

**Result.** The REF run now goes again at 3 ps before 2.5 and 2 ps, where at ff_cold it runs
whole. The bench ran before and after side by side at ff_cold (`taskset -c 2,3 python3
benches/mux.py --corner ff_cold`, 2026-12-24 07:25 to 07:49 UTC, commits 9ad85a0 and
19cd018). At tt it ran before at 06:22 (commit 9ad85a0) and after at 06:53 UTC (commit
4f07807, whose REF run is that of 19cd018, since at tt it does not stop). The table gives
the CPU seconds of each part.

| part | tt before | tt after | ff_cold before | ff_cold after |
|---|---|---|---|---|
| search and sources' run | 96 | 54 | 87 | 88 |
| switch run | 274 | 286 | 298 | 303 |
| REF run | 356 | 344 | 504 | 428 |
| reset, start and drops | 431 | 340 | 451 | 361 |
| bench | 1159 | 1026 | 1342 | 1182 |

The parts that did not change moved by up to 42 s with the load beside them. Of 350 printed
figures, 17 moved at tt and 40 at ff_cold. min_pulse_ps of the drops read 82.91 ps against
82.90 at tt and 82.14 against 82.10 at ff_cold, at most 0.6 % of its margin. reset_max_ghz read
5.9948 GHz at tt, as before, and 5.9958 against 5.9963 at ff_cold, 0.4 % of its margin. The
REF run's pulses at ff_cold came 0.08 to 0.12 ps shorter, its shortest 1997.43 ps. Every
other figure of the switch and REF runs read the same. Of the drops, the ends moved by 0.01
cycle, the phases by 0.001 and FULL's frequencies before the change and on band 0 by 0.4 MHz
at most.

At ss_hot, side by side (2026-12-24 07:51 to 08:04 UTC, commits 9ad85a0 and f7c9958), the
bench took 710 CPU s against 773 and the reset 237 against 299. Its REF run does not stop
there. min_pulse_ps and reset_max_ghz read as before (82.36 ps, 5.9939 GHz), and 20 of 350
figures moved, by 0.01 ps and 0.2 MHz at most.
