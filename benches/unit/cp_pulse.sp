* cp_pulse: the phase detector's reset pulse pair into the loop filter.
* UP and DN (and their complements) turn on together for 30 ps (50 % to 50 %, 10 ps edges)
* once a reference cycle (250 MHz), as a locked loop's phase detector does. The pump (code 3,
* with its bias) drives the loop filter; VCTRL and the filter's VC1 start at VDD/2 (.ic, the
* rest from the operating point). Ideally the pair moves no charge: VCTRL holds.
* Printed: the drift of VCTRL per cycle in uV, sampled 0.1 ns before each pulse, from cycle 5
* to cycle 20 (the first cycles carry the start's settling); the net charge per cycle in aC,
* C1 dVC1 + C2 dVCTRL over the same cycles (divided by the pump's current, it is the static
* phase offset that the loop must hold to cancel it); and the dump node's swing.
.include header.spice
.include cells.spice

VDDB vddb 0 {vdd}
VDDC vddc 0 {vdd}
* nodes that carry VDD's and cscale's values for the control block
VSUP vsup 0 {vdd}
VCS vcs 0 {cscale}
xb vddb 0 vddb ibias vref bias
xc vddc 0 up upb dn dnb 0 0 i0 i1 i2 ibias vref vctrl cp
xl vctrl 0 lpf
* code 3, the nominal
vi0 i0 0 {vdd}
vi1 i1 0 {vdd}
vi2 i2 0 0
* 30 ps between 50 % points: 10 ps rise, 20 ps flat top, 10 ps fall; first pulse at 1 ns
vup up 0 pulse(0 {vdd} 1n 10p 10p 20p 4n)
vupb upb 0 pulse({vdd} 0 1n 10p 10p 20p 4n)
vdn dn 0 pulse(0 {vdd} 1n 10p 10p 20p 4n)
vdnb dnb 0 pulse({vdd} 0 1n 10p 10p 20p 4n)
.ic v(vctrl)={vdd/2} v(xl.vc1)={vdd/2}
.option method=gear
.tran 1p 81n 0 2p

.control
run
* samples 0.1 ns before the pulses of cycles 5 and 20 (pulse k at 1 ns + 4 ns (k - 1))
meas tran vctrl_c5 find v(vctrl) at=16.9n
meas tran vctrl_c20 find v(vctrl) at=76.9n
meas tran vc1_c5 find v(xl.vc1) at=16.9n
meas tran vc1_c20 find v(xl.vc1) at=76.9n
let cs = v(vcs)[0]
let drift = (vctrl_c20 - vctrl_c5)/15*1e6
let q = (10e-12*cs*(vc1_c20 - vc1_c5) + 0.5e-12*cs*(vctrl_c20 - vctrl_c5))/15*1e18
echo "pulse_drift_uv_per_cycle = $&drift"
echo "pulse_charge_ac_per_cycle = $&q"
meas tran dump_max max v(xc.dump) from=16.9n to=76.9n
meas tran dump_min min v(xc.dump) from=16.9n to=76.9n
let dsw = (dump_max - dump_min)*1e3
echo "pulse_dump_swing_mv = $&dsw"
.endc
.end
