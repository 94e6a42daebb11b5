# Mux bench: the REF run's step ceiling

Runs: the REF run alone (`ref_run` of benches/mux.py, commit b2e5d81) on the sources' runs
of `benches/mux.py` at tt and ff_cold of commit 6e8dde8, 2026-12-24 01:25 to 02:06 UTC, at
step ceilings from 2.5 to 20 ps, with the ladder that a stopped run takes; the bench at
ff_cold (`signoff sim signoff/hurdle.toml mux --corner ff_cold`, 01:58 UTC, commit b2e5d81);
the first 20 ns of its REF deck with ngspice's options changed one at a time (02:14 UTC).

**Seen.** The REF run holds seven stops by RSTB, each 41 ns low, 416 ns in all. At the
switch run's ceiling of 3.33 ps (50 steps a 6 GHz cycle) it took 422.4 s of CPU at tt,
1.02 s a simulated ns, and 98 % of its steps sat at the ceiling. The bench took 281 s of CPU
a corner at tt before it. At ceilings of 7.5 ps and more the run stopped with "timestep too
small" on rl1, the inverter standing for the pfd's gates on REF: at 0.15 ns, still in the
start from 0 V, at 10 ps, and at 4.13 ns, REF's first edge, at 7.5 ps. At 20, 15 and 12 ps
it stopped within the first 0.35 ns. At ff_cold it stopped the same way at 0.98 ns at 6 ps,
68.1 ns at 4.5 ps, 182.1 ns at 3.6 ps and 14.1 ns at 3.33 ps, and the bench failed. At
0.98 ns REF had not yet risen and rl1 sat at VDD, ringing by 10 uV about it. With maxord=1,
rshunt=1e12 or trtol=1 the first 20 ns stopped too. With chgtol=1e-16 they passed at 1.46 s
of CPU a ns, more than the whole run at 2.5 ps costs.

**Cause.** The run reads only REF at CLKOUT, yet FULL and HALF run into the multiplexer
throughout, and the ceiling, not their edges, set the step. rl1 carries only its wire load
and its devices' own capacitance, the same stiff node that stopped the switch run at
ff_cold (design failure 'Mux bench: the switch run stopped at ff_cold').

**Fix.** The REF run's ceiling is 6 ps, 667 steps a REF cycle, and a stopped run goes again
at the switch run's 2.5 ps and then 2 ps. The run's start on FULL and its switch to REF are
judged in the switch run at 3.33 ps, so no pulse of FULL or HALF at CLKOUT is read at the
coarser step. The stand-in for the pfd's gates is shared with the switch run, whose figures
it sets, so it stays as it is.

Side by side at tt, every figure of the run at 6 ps stayed within 0.05 % of its margin of the
run at 3.33 ps. The margins taken were the pulse less 75 ps, 4 cycles less the cycles to the
end low, the clear's rise less the enable's fall, and 3.5 cycles less the cycles back to REF.
The figures that place the stop in the switch, which have no margin, moved by 1 ps at most.
The shortest pulse read 1995.61 ps against 1996.47 ps, every enable and clear time agreed
within 1 ps, and every end and restart within the printed 0.01 cycle. The run took 70.7
thousand steps against 126.1 thousand, each step costing more CPU. In the bench itself
(`signoff sim signoff/hurdle.toml mux --corner tt`, 2026-12-24 01:47 UTC, commit b2e5d81)
it took 273.0 s of CPU, 0.66 s a ns, a third less than at 3.33 ps.

At ff_cold the run stops at 0.98 ns at 6 ps and passes at 2.5 ps. The run alone there took
460.8 s of CPU in all, its stop at 3.33 ps included, and 608.7 s in the bench (`signoff sim
signoff/hurdle.toml mux --corner ff_cold`, 2026-12-24 02:17 UTC, commit 4e9cc8e, beside
another bench on the second core), 1.46 s a ns. The first 20 ns of the REF deck at ff_cold
and 6 ps stopped at the same time point with a 1-fin and a 2-fin gate added on rl1, the
gates that the pfd's own inverter drives (02:42 UTC), so a stand-in with that load would not
remove the stop.
