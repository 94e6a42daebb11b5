# CI: the run went past its budget

**Seen.** .ci/run from a clean clone of commit 2d02a93 (2026-12-22 23:53 UTC, empty HOME)
exited 0 in SIGNOFF OPEN but took 64.3 minutes of wall time and 7.0 core-hours of CPU. CI
may run on a machine of two cores and stops at 120 minutes, so the budget is 45 minutes on
eight cores and 110 minutes, about 3 core-hours, on two. The loop bench also judged loop_step
over 75 reference cycles where the row names 100. After the cuts below, .ci/run from a clean
clone of commit 47fab59 (2026-12-23 06:31 UTC, eight cores, empty HOME) took 55.6 minutes
and 6.12 core-hours, with the loop bench back at 100 cycles. The release run of the same
commit an hour later on the same machine took 44.7 minutes and 4.92 core-hours for the
sign-off alone, every figure equal, so the machine's own speed spreads by a fifth. The CI
run of commit 523d2b7 (08:32 UTC) took 43.8 minutes and 4.64 core-hours, every value equal.

**Cause.** The rows' judged cycles hold the cost. Every divider, mismatch and loop run steps
at its ceiling of 50 steps a cycle, with about 4 Newton iterations a time point and over
90 % of the time in the BSIM-CMG devices' load. The whole loop's step run is about 541
devices over 121,000 steps, 25 minutes of CPU a corner alone. The divider's window
conditions, its 1 MHz phase-transfer period and the mismatch bench's 16 draws of 32
conditions are set by the rows' definitions at 20 judged output cycles each (Hurdle:
simulation budget, sections 3 and 7).

**Attempts.** Five, each measured.
1. CI run of commit 2d02a93: every row at wire = 2 moved out of CI and the loop run cut to
   75 cycles. 64.3 minutes and 7.0 core-hours on eight cores.
2. CI run of commit 47fab59: the three circuit faults caught by short tests of their own
   (pump_match, tspc_ends, `duty.py --fault-check`), the loop's step run without multiplexer
   and buffer and back at 100 cycles, workers from the cores present, only the read vectors
   kept, every bench but the loop at nice 10. 55.6 minutes and 6.12 core-hours on eight
   cores. The faults fell from 14.0 to 3.6 minutes and the loop's step run from 7.7 to 3.9 s
   of CPU a simulated ns.
3. ngspice's own options and cheaper stimulus, side by side at tt on 2026-12-23 (commit
   c5daa6e): looser tolerances cut 0 to 12 % of the iterations on the loop, divider and
   mismatch decks but moved pm_ratio from 0.4994 to 0.5034; the KLU solver saved nothing;
   the duty clock from a B-source saved 26 % but moved two counts; shorter settling saved
   under 5 % and tripled the mismatch bench's drift. None was kept (design failures 'Divider
   bench: its cost sits in the judged cycles', 'Divider mismatch bench: its time steps are
   its judged cycles' and 'Duty bench: a clock without breakpoints moved two counts').

4. CI run of commit 8ae1cc7 (2026-12-24 08:31 UTC, eight cores, empty HOME), after the
   fourth round's repairs had taken the run of commit e5d9320 to 72.9 minutes and 8.17
   core-hours: every ngspice run and the flow hold one of the run's shared cores, so that
   runs never outnumber the cores; the pfd's block run replays FB's inverter input in place
   of the tspc, and the loop bench's model reuses its tuning runs; the divider's window, ramp
   and mismatch decks carry HALF's loads as their measured capacitance; the reset drops carry
   the slip detector and tspc cell as capacitance once CLKOUT has stopped; the duty bench's
   true-duty runs hold the sensor's input path alone. 56.4 minutes and 6.24 core-hours, every
   row and fault as before (Hurdle: simulation budget, sections 3 and 6).

5. CI run of commit f5ac8ae (2026-12-24 14:44 UTC, eight cores, empty HOME): every bench
   asked for as many runs as its cap and the cores allowed, the whole-loop bench's runs took
   the next free core before any other's, and the flow held one core. It took 57.5 minutes
   and 6.66 core-hours, SIGNOFF OPEN with the same rows met and faults caught. The loop's
   runs no longer waited (its tt bench 1483 s of wall time against 2142), but the divider's
   nine workers and divider_mm's two held the cores from the start, so the vco bench at tt
   took 928 s of wall time for 157 s of CPU and signoff started the loop's bench 10.4 minutes
   in, against 3.3 before. The rows took 3039 s against 2973. Reverted (Hurdle: simulation
   budget, section 7).

**Fix.** Reached on eight cores once, before the fourth round's repairs: 43.8 minutes against
45, while another run of the same benches took 55.6. With the repairs the run took 72.9
minutes, and after the fourth attempt 56.4. Not reached on two cores: .ci/run of commit 5db0a62 under `taskset -c 0,1`
took 142.0 minutes and 4.63 core-hours, against 110, with every value equal to the eight-core
run's. The item stands in the list of open
items as ci_budget. Fewer devices a judged cycle is the one way left that keeps every row as
defined: the slip detector is a third of each divider window condition's cost, and the loop's
step run carries every block that closes the loop. After the fourth attempt the loop's three
corners hold the run's end: signoff starts them only as the first benches end, and at tt the
loop's preparation run took 327 s of wall time for 55 s of CPU, waiting for a core. The
fifth attempt shows that the order in which signoff starts its bench runs, one a core, sets
the schedule, and that a bench which takes more cores than its share only delays the runs
that signoff starts after it.

The whole loop's step run at tt in the CI run of commit 8ae1cc7 wrote 122,134 time points
for 403 ns, 50.5 a 6 GHz cycle at its 3.333 ps ceiling, in 1193 s of CPU: 9.8 ms a point for
624 devices, about 16 us a device a point over about four Newton iterations. The run's CPU
is thus set by its devices, its judged cycles and the 50 steps a cycle that a read phase
needs. At today's 6.2 core-hours the eight-core run cannot end before 46.5 minutes even with
every core busy throughout, so the budget needs fewer device-steps, not a better schedule.
