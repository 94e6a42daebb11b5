# Duty bench: the reading runs keep their cost

**Seen.** The seven reading runs take 98 % of the duty bench's CPU. One of them, the reading
deck at 50 % and tt with `.option acct` (2026-12-24 from 06:27 UTC, commit 9ad85a0), took
226 s of CPU for 185,221 time points over 577 ns, 53.5 points a 6 GHz cycle. Its 64
BSIM-CMG devices are outbuf's 8, the input path's 8, the divider's 2, the comparator's 12,
the latch's 8, the feedback's and Q's 6 and the chopper's 20 (16 switches and 4 in its
delay). Over its first 40 ns it took 3.5 Newton iterations a point, and loading the devices
took 94 % of the CPU. Gear's 4 ps largest step gives 41.7 points a cycle. The clock source's
four corners a cycle add most of the other 12, since ngspice cuts its step to a tenth after each
breakpoint, and REF's edges add about 2 %.

**Cause.** Each count depends on where the loop's pattern stands when the window opens and on
B's mean to hundredths of a point, so a change to the reading decks can move a count by one.
Fewer chopped decisions before the window move the pattern's start. In the bench's ideal
model (model_ones over 16, 12, 8 and 4 decisions and then the window, RC = 400 ns, X 2 mV
above M, 2026-12-24 at 07:30 UTC), 12 decisions keep every count, 8 move 53 % from 67 to 68,
and 4 also move 60 % from 77 to 76. A clock without breakpoints moved two counts (failure
note 'Duty bench: a clock without breakpoints moved two counts'). The seven decks also share
an operating point, but it takes about 600 iterations, 0.1 % of a run.

**Fix.** Only cuts that leave the reading decks as they were. The true-duty runs hold outbuf
and the sensor's input path alone, measured from 0.5 ns of a 2 ns run, and each reading ends
20 ps after its last sample. A true-duty deck with the two input inverters alone, without
the EN inverter, the gate on B, R1 and CX, moved outbuf's widening by 0.0006 ps at tt, which
would have rewritten every reading's source, so the whole input path stays. Run side by side
(`python3 benches/duty.py --corner C`, 2026-12-24 from 06:22 UTC, commits 9ad85a0 and
5c17061), the bench printed every figure the same at tt and ff_cold. Its eight true-duty
decks, run again one after another (07:36 UTC), took 6.8 s of CPU against 39.8 at tt and
6.0 against 38.2 at ff_cold. At ss_hot the
widening moved by 0.0000009 ps, which changes the last written digit of the source's high
time at 40 and 43 %, and those two readings counted 51 and 55 in both versions.
