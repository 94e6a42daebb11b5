# Divider bench: a step of 50 a cycle stopped the slow bands

Run: the chained window run of band 15 at tt (benches/divider.py, 2026-12-22, 05:05), once
with the step ceiling at 5.1 ps and once at 50 steps of the fastest input's cycle (8.1 ps);
and a 30 ns light divider deck (band 8, 0.5 VDD) with ngspice options against its plain run.

Seen: at 8.1 ps the run stopped with "timestep too small" and ran again at half the ceiling,
87 CPU seconds in all against 63 at 5.1 ps, with the same figures (locked phases within
0.0002 of a cycle, drift under 0.0001). On the light deck `.option bypass=1` changed nothing
(21,629 Newton iterations in both, 10.1 s against 9.7 s), and gear of first order
(`maxord=1`) took 6,878 time points with 662 rejected against 6,002 (12.1 s).

Cause: the divider's bias nodes stop the run at steps over about 6 ps, whatever the input's
period (Hurdle design failure "Divider bench: a coarse step stopped the divider"), and the
devices' evaluation, not the matrix, sets the cost of each iteration.

Fix: none. The ceiling stays at 5.1 ps at most, finer than 50 steps a cycle at the slow bands,
and the bench's cost was cut by running fewer cycles instead.
