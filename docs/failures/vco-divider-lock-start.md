# vco bench: the divider was not yet locked in the first measured cycles

Run: signoff sim signoff/hurdle.toml vco --corner ss_hot --out build/signoff/vco_ss_hot,
2026-12-22 05:04 to 05:06 UTC, the bench's one-run-a-band form with four cycles skipped
after the start.

Seen: at 0.2 VDD, the first control voltage of each band's run, the frequencies read up to
0.23 % below the bench's earlier runs (band 11), HALF's frequency was 0.46 to 0.57 of FULL's
instead of 0.5, and the settling error over the window reached 3443 ppm. The steps to 0.5
and 0.8 VDD read as before. In band 11's run P0's periods were 452.2, 452.0, 452.0 ps, then
450.1 and 450.9 ps in turn from the seventh cycle on, when HALF's period became two of P0's.

Cause: from the operating point only the vco is kicked, and the divider pulls into lock 5 to
7 P0 cycles later at ss_hot (band 14 the latest); until then it does not load the ring as in
lock, and the ring runs 0.25 % slower. Four skipped cycles measured part of that.

Fix: the first control voltage skips 8 cycles after the first edge (the bench before skipped
6 and measured 8, so its window began in lock). A step of VCTRL keeps the divider locked, and
two skipped cycles there suffice. The mux bench's search for the 6 GHz setting, which starts
the same pair in the same way, skips 8 cycles too.
