# Mux bench: the replayed sources stalled the switch run

Run: benches/mux.py --corner tt, 2026-12-21, second version of the bench (band code 3,
VCTRL 0.3044 V, 5.992 GHz with the sources' real loads).

Seen: FULL and HALF were played into the mux by PWL sources of 400 points over one HALF
period of the sources' run, repeated (`r=0`). The switch run of 240 ns had taken 8.7
minutes of CPU and was still running when it was stopped. The same deck with ideal pulse
sources had needed about 1.4 s a simulated ns.

Cause: ngspice takes every point of a PWL source as a breakpoint and cuts the next step to
a tenth of the spacing after it, here 0.08 ps at every 0.8 ps of the run.

Fix: each source is a B-source of time, the Fourier series of the same period with the
harmonics of HALF up to the 48th (144 GHz) and none under 0.1 mV, which sets no
breakpoints. The series lies within 1.8 mV of the samples and moves no crossing by more
than 0.01 ps. The full switch run then took 360 s, 1.50 s a simulated ns, and gave a
shortest pulse of 82.96 ps at tt.
