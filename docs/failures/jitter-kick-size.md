# Jitter estimate: 2 fC kicks were not small

Run: model/noise_blocks.py kick transients at ss_hot, band code 1, VCTRL 0.3547 V
(6.02 GHz), 48 kicks a run at 0.5 fC and at 2 fC, each against a twin without kicks
(design runs of 2026-12-21, build/run/jitter_dev).

Seen: at 2 fC the shift per charge differed from that at 0.5 fC by up to a factor of 1.8
at some phases, and one kick next to a node's mid-rail crossing made the node cross back
and forth, adding a pair of crossings, so that the runs' crossings no longer paired by
count (a 34 ps spread). At 0.5 fC a run with every kick's sign reversed gave shifts of the
other sign, but up to 30 % larger or smaller where the sensitivity changes fast.

Cause: 2 fC is about 4 % of a ring node's swing charge and moves the node by tens of mV
within 2 ps; near a transition the node's response is no longer linear in the charge. The
part of the response that does not change sign with the charge is second order in it.

Fix: 0.5 fC kicks, crossings paired by time (a pair added by a kick is dropped), and the
second run is the mirror with every sign reversed, so that half the difference of the two
runs cancels the even-order part. The three nodes' sensitivities repeat each other, node
k as node 0 inverted k sixths of a cycle later: one Fourier series fits all 30 kicks of a
run within 1.0 to 1.4 % of its peak. Checked against the tuning curves: the sensitivities,
weighted by each node's current per volt of VCTRL from the noise runs, give a gain 1.007
to 1.042 times the slope of the oscillator's measured tuning curve at N = 16 to 24
(ss_hot, the run named in "Jitter: the oscillator's own bias sets most of it").
