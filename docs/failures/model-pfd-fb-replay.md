# Model bench: FB replayed from an ideal source moved the pfd's delays

**Seen:** to take the tspc (129 devices, clocked at 3 GHz) out of the pfd run, FB was played
into the pfd from the divider run's own FB, as a PWL source of straight pieces within 1 mV
of its samples, with the same start and release. At tt FB to DN came out 46.88 ps against
47.18 ps with the tspc in the run, and the pump's switching charge -0.0131 against
-0.0165 fC. The same replay with the pfd released at 3 ns instead of 8.5 ns read the
switching charge at -0.0273 fC. MB played as a PWL source took 15,642 time points, 1,483
of them set by its corners (design runs pfd_exp at tt, 2026-12-24, on commit 9ad85a0).

**Cause:** an ideal source takes the pfd's input kick that FB's inverter takes in the core,
so FB's edge into the pfd is not the core's edge. Released early, the pump reads its charge
while its devices' self-heating nodes still warm from the cold start. A PWL source's every
corner is a breakpoint, and ngspice cuts the step after each one.

**Fix:** the run replays MB, the input of FB's inverter, into that inverter (2 fins each, as
in div23), as a B-source of straight pieces over its phase in the period, which sets no
breakpoints, and keeps the release at the divider run's instant. Against the tspc in the
run FB to DN moved by 0.03 ps and the switching charge by 0.0008 fC at tt, and by 0.01 ps
and 0.0038 fC at ss_hot. The run took 11,476 time points against 14,151 and 49 against
113 CPU seconds at tt (model bench side by side at tt and ss_hot, 2026-12-24).

**Left:** the ss_hot switching charge moves the loop bench's model enough to move
loop_step by 0.18 points (2.37 to 2.55 %, 1.0 % of its margin), recomputed from the
transistor phase errors of the CI run of e5d9320. Both runs read the charge at a charge
tolerance of 1e-17 C. At 1e-18 C the run with the tspc reads -0.0034 fC and the replay
-0.0044 fC, and loop_step from them 2.48 and 2.51 %: the move comes from the run with the
tspc, 0.0032 fC off its converged charge, where the replay is 0.0005 fC off. Replaying the
TSPC stage that drives MB (with YM and HALF played in), tightening the straight pieces to
0.25 mV, or playing FB's edges through the warm-up each left the ss_hot charge within
0.0004 fC of the replay's (design runs at ss_hot, 2026-12-24).
