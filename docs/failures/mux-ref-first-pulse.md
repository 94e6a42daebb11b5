# Mux bench: switches to REF judged unfinished

Run: benches/mux.py --corner tt, 2026-12-22 04:52 to 04:59 UTC, the first run with each
round 37 ns long (build/run/mux_tt_new).

Seen: 8 of the 28 switches, every switch to REF in the four rounds, were reported as never
reaching REF, and the bench exited 1. The waveform showed REF's first pulse at the output
0.4 ns after the next switch (REF to FULL or REF to HALF), then a second one, and then the
next input, with no pulse under 82.6 ps.

Cause: the bench, not the multiplexer. The switch away from REF is placed 0.4 ns before
REF's first pulse at the output, since REF's enable takes two REF edges to fall and REF
shows two whole pulses before it goes. The bench looked for the new input only until the
next switch, and REF's first pulse fell just after it.

Fix: the bench looks for the new input until the switch after next when the next switch
leaves that input again (a switch away takes two of the input's own edges, so its first
pulse still shows there); the shortest pulse stays with the window it starts in. Judged
again on the same run: every switch reached its input, shortest pulse 82.64 ps. A
known-answer test holds both cases (REF left before its first pulse, and REF never
reaching the output).
