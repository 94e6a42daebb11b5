* ------------------------------------------------------------------------------------------
* cp_pulse.sp  Charge pump: reset pulse pair into the filter
* ------------------------------------------------------------------------------------------
.include header.spice
.include cells.spice

VDDB vddb 0 {vdd}
VDDC vddc 0 {vdd}
VDDD vddd 0 {vdd}
* VDD's and cscale's values for the control block
VSUP vsup 0 {vdd}
VCS vcs 0 {cscale}

* bias, pump at code 3 (the nominal), filter
xb vddb 0 vddb ibias vref bias
xc vddc 0 up upb dn dnb 0 0 i0 i1 i2 ibias vref vctrl cp
xl vctrl 0 lpf
vi0 i0 0 {vdd}
vi1 i1 0 {vdd}
vi2 i2 0 0

* UP, UPB, DN, DNB from clock drivers: one pulse pair each 4 ns, the first at 1 ns
* 30 ps between 50 % points at the sources: 10 ps rise, 20 ps flat top, 10 ps fall
vup upin 0 pulse(0 {vdd} 1n 10p 10p 20p 4n)
vupb upbin 0 pulse({vdd} 0 1n 10p 10p 20p 4n)
vdn dnin 0 pulse(0 {vdd} 1n 10p 10p 20p 4n)
vdnb dnbin 0 pulse({vdd} 0 1n 10p 10p 20p 4n)
xdup vddd 0 upin up clkdrv
xdupb vddd 0 upbin upb clkdrv
xddn vddd 0 dnin dn clkdrv
xddnb vddd 0 dnbin dnb clkdrv

* start at VREF
.ic v(vctrl)={vdd/2} v(xl.vc1)={vdd/2}
.option method=gear
.tran 1p 81n 0 2p

.control
run
* drift and charge, cycles 5 to 20
* Samples are 0.1 ns before pulse k, at 1 ns + 4 ns (k - 1); the first cycles carry the
* start's settling.
meas tran vctrl_c5 find v(vctrl) at=16.9n
meas tran vctrl_c20 find v(vctrl) at=76.9n
meas tran vc1_c5 find v(xl.vc1) at=16.9n
meas tran vc1_c20 find v(xl.vc1) at=76.9n
let cs = v(vcs)[0]
let drift = (vctrl_c20 - vctrl_c5)/15*1e6
let q = (10e-12*cs*(vc1_c20 - vc1_c5) + 0.5e-12*cs*(vctrl_c20 - vctrl_c5))/15*1e18
echo "pulse_drift_uv_per_cycle = $&drift"
echo "pulse_charge_ac_per_cycle = $&q"
* dump node's swing
meas tran dump_max max v(xc.dump) from=16.9n to=76.9n
meas tran dump_min min v(xc.dump) from=16.9n to=76.9n
let dsw = (dump_max - dump_min)*1e3
echo "pulse_dump_swing_mv = $&dsw"
.endc
.end
