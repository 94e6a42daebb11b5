# Jitter estimate: one kicked run could not give the kicks' shifts

Run: model/noise_blocks.py kick transient at ss_hot, band code 1, VCTRL 0.3547 V (6.03 GHz),
48 kicks of 2 fC, one every three cycles, shifts from a least-squares fit of every
crossing of the three ring nodes (design runs of 2026-12-21, build/run/jitter_dev).

Seen: the fit left an rms residual of 0.4 to 0.6 ps against shifts of 1 to 4 ps, and the
shifts it gave moved by up to 2 ps when the fit's drift polynomial went from first to
fourth order.

Cause: the free-running ring's period still drifts slowly long after its start (163.7 ps
at cycle 2, 166.1 ps at cycle 17, 166.6 ps at cycle 60 in a run without kicks), and it
alternates by 0.7 ps from one cycle to the next, since the divider loads every other
cycle differently. The sum of the kicks' shifts grows as smoothly as the drift, so a fit
cannot tell them apart.

Fix: each kicked run has a mirror, the same deck and time points with every kick's sign
reversed, and a kick's shift is half the difference of the two runs' matched crossings.
The drift and the alternation are common to both runs, so the difference stays flat
between kicks: 7 fs rms about its plateaus at 0.5 fC (ss_hot, band code 1, 6.02 GHz).
