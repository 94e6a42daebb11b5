# Reset: the ring sped up before the output stopped

**Seen.** A reset of the control logic while the core runs on FULL at 6 GHz sent pulses of
62.13 ps to CLKOUT at tt, under the 75 ps of row mux_glitch. The run is
`make reset-today CORNER=tt` (benches/mux_reset.py with today's timing, 2026-12-24 02:05 UTC,
commit e869249). From the lock's state at band 3 it drops RSTB at eight instants an eighth of
a FULL cycle apart and at two seeded instants, and the logic's controls follow 0.18 ns after
RSTB falls at the multiplexer. Every drop left CLKOUT low after 2.0 to 2.6 FULL cycles, but
by then FULL ran at 7.85 GHz on band 0, and the highest CLKOUT frequency over ten cycles was
6.14 GHz. The table gives each drop at tt, its phase counted from FULL's rising crossing at
the multiplexer.

| drop | instant | phase | shortest pulse (ps) | CLKOUT's end (FULL cycles) | highest 10-cycle frequency (GHz) |
|---|---|---|---|---|---|
| 0 | named | 0.128 | 63.49 | 2.43 | 6.0963 |
| 1 | named | 0.253 | 62.98 | 2.33 | 6.0802 |
| 2 | named | 0.378 | 62.80 | 2.24 | 6.0581 |
| 3 | named | 0.503 | 63.09 | 2.15 | 6.0412 |
| 4 | named | 0.628 | 63.84 | 2.05 | 6.0258 |
| 5 | named | 0.753 | 65.08 | 1.96 | 6.0091 |
| 6 | named | 0.878 | 62.13 | 2.62 | 6.1378 |
| 7 | named | 0.003 | 62.59 | 2.53 | 6.1170 |
| 8 | seeded | 0.118 | 63.31 | 2.44 | 6.0981 |
| 9 | seeded | 0.889 | 62.89 | 2.61 | 6.1353 |

The same command at ss_hot and ff_cold (same date and commit) read 74.68 ps and 6.0515 GHz at
ss_hot, where FULL reached 6.46 GHz on band 0, and 48.82 ps and 6.2012 GHz at ff_cold, where
it reached 9.49 GHz.

**Cause.** presetn reaches every reset of the logic at once through the logic's
synchronisers. Within 0.2 ns the band code goes to 0, the fastest band, and PRESET ties VCTRL
to VREF, so the ring leaves 6 GHz within a cycle. The multiplexer takes RSTB through each
input's own synchroniser, as it takes a select change, and passes FULL for up to 3.4 more of
its cycles. Those cycles already come from the faster ring.

**Fix.** RSTB still follows presetn at once. The logic's own reset, and with it BT, PRESET,
PFDRST, FREEZE, DIV and the selects, asserts on the third rising edge of pclk after presetn
falls. That is 8 to 12 ns later, or up to 16 ns if the first flip-flop resolves late, well
past the multiplexer's stop. presetn must then stay low for at least 40 ns, ten pclk cycles,
so that band 0 is in place when it rises.

**Test.** benches/mux_reset.py holds the ring and divider, the pump, bias and filter, the slip
detector, the tspc's first cell, the multiplexer on FULL and the buffer into cload as
transistors, VCTRL on the filter's capacitors from its locked voltage. The controls are
sources at the logic's lag, 8.0 ns after RSTB's source for the eight named drops, the mended
logic's earliest, and a seeded lag of 8 to 12 ns for the two seeded ones. Each run goes on
until the ring has run 3 ns on band 0. The bench prints min_pulse_ps once for all drops, and
reset_max_ghz, the highest CLKOUT frequency over ten cycles that end after a drop. A drop
that leaves CLKOUT running or high fails it. Its function `run` is made for the mux bench to
call after the switch run, at the setting that bench finds.

**Result.** With the mended timing (`python3 benches/mux_reset.py --corner CORNER`,
2026-12-24 01:55 UTC, commit e869249) every drop left CLKOUT low within 1.9 to 3.2 FULL
cycles, before the controls moved, and CLKOUT stayed low to the run's end. The table gives
the figures at each corner, with the CPU seconds of the start run and the eight named drops,
and of the two seeded drops. The three corners ran side by side on three cores beside other
work.

| corner | band | shortest pulse (ps) | highest 10-cycle frequency (GHz) | FULL before (GHz) | FULL on band 0 (GHz) | CPU s, start and named | CPU s, seeded |
|---|---|---|---|---|---|---|---|
| tt | 3 | 82.90 | 5.9948 | 5.9951 | 7.8477 | 270 | 66 |
| ss_hot | 1 | 82.36 | 5.9939 | 5.9941 | 6.4636 | 251 | 60 |
| ff_cold | 6 | 82.10 | 5.9963 | 5.9957 | 9.4889 | 357 | 91 |

FULL reads 5.994 to 5.996 GHz before the change at the setting that the search put at
6.000 GHz with a 1 ps step, since trap at this bench's ceiling reads the ring about 0.1 %
slow. At ff_cold every stretch at the coarse ceiling stopped on "timestep too small" and ran
again at the fine one, which costs it about 90 s more than the other corners.

**Not covered.** The logic itself is not in the deck. Its controls are ideal sources at its
lag, and the logic bench owns its timing. The pfd is left out with UP and DN idle, the
selects stay on FULL, and DIV's change reaches only the tspc's later cells, which are left
out. presetn's rise and its 40 ns minimum are not run, and no run reaches the multiplexer's
dead-clock clear, 17 to 27 ns after RSTB falls. Lags past 12 ns are not run. The mux bench calls `run` after its REF run at every corner,
and the project's row reset_race holds reset_max_ghz to 6.12 GHz.
