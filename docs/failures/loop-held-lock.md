# Loop bench: the first loop held a lock it never acquired

Run: benches/loop.py at tt (make lock, 2026-12-21), and the loop bench's preparation runs at
tt, 2026-12-21, from the sources of commit fdde7ba.

Seen: the first bench put REF's first edge on FB's, from an ideal pulse source, at the VCTRL
its oscillator runs gave for 6 GHz. Every divided edge was within 20 ps from the first cycle,
so loop_lock showed a lock that was only held, and nothing measured acquisition or the step.
Once the whole deck was run open (pfd in reset) at such a VCTRL, it was not at 6 GHz: at band
code 3 the oscillator runs' 0.3082 V gave 5.99688 GHz (-520 ppm), the model's block runs'
0.30378 V gave 5.98595 GHz (-2340 ppm). A start that far off is a frequency step as well as a
phase step, and a model compared from it sees the two together.

Cause: the oscillator decks carry the vco, ilfd and slip detector alone, with other loads on
FULL and HALF than the whole core's, and the block runs integrate with gear at 1 ps where the
loop runs trap at 3.33 ps, so the tuning they give is not the whole deck's.

Fix: the bench runs the whole deck with the pfd in reset from the block runs' 6 GHz point,
measures its FULL frequency, and moves VCTRL and C1 by the error over the block runs' Kvco.
The loop run starts from the preparation run's final state with that VCTRL and C1, and REF,
through the clock driver of kit devices, reaches the core 50 ps after a divided edge; the
100 reference cycles that follow are both the acquisition and the step response.
