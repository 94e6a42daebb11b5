# Crossings: pfd_pulses stopped at its operating point at ss, -40 C

**Seen:** the unit deck pfd_pulses at the crossing of ss devices, -40 C and 0.665 V (rscale
1.15, cscale 1.10), run by benches/crossings.py on 2026-12-22. Its first `op` failed: gmin
stepping, source stepping and the transient operating point all gave up ("timestep too small;
trouble with node xdref.mid"), every node came out NaN, and no figure was printed. The same
deck ran at ss, 125 C and at ss, 25 C.

**Cause:** the deck's four load inverters (NL1 to NL4, the pump's steering gates on UP, UPB,
DN and DNB) drive nets lu1 to lu4 that carry nothing but their own devices. At -40 C the ss
devices leave those nets with almost no conductance or charge to settle on, and the Newton
steps of the operating point diverge. The operating point converged, at the same crossing,
with any one of these changes: 0.1 fF on each of lu1 to lu4, the loads as rvt devices in place
of lvt, or the clock drivers taken out (ideal REF and FB). The phase detector alone, with ideal
inputs, converged too. So the deck's numerics stopped, not the phase detector.

**Fix:** every net carries its wire load under the specification's conditions, the load
inverters' outputs too. benches/crossings.py runs the deck with cw_local (times wire and
cscale) on lu1 to lu4; with them the deck ran at all four crossings, and the phase detector
met every one of its checks there. The same four capacitors belong in
benches/unit/pfd_pulses.sp itself.
