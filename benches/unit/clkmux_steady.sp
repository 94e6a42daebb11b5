* clkmux + outbuf, steady state at one corner (unit bench).
* 50 % clocks through the bench driver (clkdrv): REF 250 MHz, FULL 6 GHz, HALF 3 GHz. The mux output
* drives the buffer through a block-to-block wire (cw_block) and the buffer drives
* cload x cscale plus its wire, as in hurdle_core. Each input is selected in turn
* (FULL, HALF, REF); the duty cycle is measured at the buffered output (duty_*_pct) and at the
* mux output (muxout_duty_*_pct, the mux's share of DR-8's budget), over whole cycles at the
* VDD/2 crossings. Supply power of each block with FULL selected, rise and fall time at CLKOUT,
* the start-up from uic (RSTB rising to the first CLKOUT edge) and the lowest level of the FULL
* path's synchronised enable while its latch is open (q2_low_phase_min_v) are printed too.
* A measure that fails prints an error, and the runner fails the run on it.
.include header.spice
.include cells.spice
* abstol 100 pA: at the default 1 pA, runs here stopped with "timestep too small" on the
* branch current of a select source, whose only load is gates (pA of gate leakage).
.option method=gear abstol=1e-10
.param pf={1/6e9} ph={2/6e9} pr=4n tedge=20p
* input crossings at VDD/2: REF 110 ps + k pr, FULL 60 ps + k pf, HALF 70 ps + k ph
.param t0f={60p+12*pf} t0h={70p+16*ph} t0r={110p+4*pr}
.csparam vddc={vdd}
.csparam pf={pf}
.csparam ph={ph}
.csparam pr={pr}
.csparam t0f={t0f}
.csparam t0h={t0h}
.csparam t0r={t0r}

vdm vddm 0 {vdd}
vdb vddb 0 {vdd}
vss VSS 0 0
vref REFI 0 pulse(0 {vdd} 100p {tedge} {tedge} {pr/2-tedge} {pr})
vfull FULLI 0 pulse(0 {vdd} 50p {tedge} {tedge} {pf/2-tedge} {pf})
vhalf HALFI 0 pulse(0 {vdd} 60p {tedge} {tedge} {ph/2-tedge} {ph})
* reset released at 0.3 ns; FULL selected first, HALF from 4.0 ns, REF from 7.2 ns
vrstb RSTB 0 pwl(0 0 300p 0 320p {vdd})
vclr CLRREF 0 0
vsf SELFULL 0 pwl(0 {vdd} 4000p {vdd} 4020p 0)
vsh SELHALF 0 pwl(0 0 4000p 0 4020p {vdd} 7200p {vdd} 7220p 0)
vsr SELREF 0 pwl(0 0 7200p 0 7220p {vdd})

* clocks through the bench driver
vdk vddk 0 {vdd}
xdref vddk VSS REFI REF clkdrv
xdfull vddk VSS FULLI FULL clkdrv
xdhalf vddk VSS HALFI HALF clkdrv

xm vddm VSS REF FULL HALF SELREF SELFULL SELHALF CLRREF RSTB MO clkmux
xb vddb VSS MO CLKOUT outbuf
cwr REF 0 {cw_block*wire*cscale}
cwf FULL 0 {cw_block*wire*cscale}
cwh HALF 0 {cw_block*wire*cscale}
cwm MO 0 {cw_block*wire*cscale}
cwo CLKOUT 0 {cw_block*wire*cscale}
cld CLKOUT 0 {cload*cscale}

.tran 2p 20.4n uic

.control
run
let vth = vddc/2
* --- FULL: 10 cycles from t0f (an input rising crossing: both outputs are low there) ---
let t0 = t0f
let nn = 10
let k1 = nn + 1
let k = 1
let hs = 0
let hm = 0
while k <= nn
  meas tran hk trig v(clkout) val=$&vth rise=$&k td=$&t0 targ v(clkout) val=$&vth fall=$&k td=$&t0
  let hs = hs + hk
  meas tran hk trig v(mo) val=$&vth rise=$&k td=$&t0 targ v(mo) val=$&vth fall=$&k td=$&t0
  let hm = hm + hk
  let k = k + 1
end
meas tran ps trig v(clkout) val=$&vth rise=1 td=$&t0 targ v(clkout) val=$&vth rise=$&k1 td=$&t0
meas tran pm trig v(mo) val=$&vth rise=1 td=$&t0 targ v(mo) val=$&vth rise=$&k1 td=$&t0
let duty_full_pct = 100*hs/ps
let muxout_duty_full_pct = 100*hm/pm
let period_full_ps = 1e12*ps/nn
let t1 = t0 + nn*pf
meas tran im avg i(vdm) from=$&t0 to=$&t1
meas tran ib avg i(vdb) from=$&t0 to=$&t1
let power_clkmux_mw = -1e3*vddc*im
let power_outbuf_mw = -1e3*vddc*ib
let vlo = 0.2*vddc
let vhi = 0.8*vddc
meas tran tr trig v(clkout) val=$&vlo rise=1 td=$&t0 targ v(clkout) val=$&vhi rise=1 td=$&t0
meas tran tf trig v(clkout) val=$&vhi fall=1 td=$&t0 targ v(clkout) val=$&vlo fall=1 td=$&t0
let clkout_rise_ps = 1e12*tr
* the FULL path's synchronised enable (flip-flop 2's output, q2_f, held high) while the latch
* reads it, over one low half period of FULL: a level well below VDD means charge sharing
let ta = t0 + pf/2 + 15p
let tb = t0 + pf - 5p
meas tran q2lo min v(xm.q2_f) from=$&ta to=$&tb
let q2_low_phase_min_v = q2lo
let clkout_fall_ps = 1e12*tf
* --- HALF: 5 cycles from t0h ---
let t0 = t0h
let nn = 5
let k1 = nn + 1
let k = 1
let hs = 0
let hm = 0
while k <= nn
  meas tran hk trig v(clkout) val=$&vth rise=$&k td=$&t0 targ v(clkout) val=$&vth fall=$&k td=$&t0
  let hs = hs + hk
  meas tran hk trig v(mo) val=$&vth rise=$&k td=$&t0 targ v(mo) val=$&vth fall=$&k td=$&t0
  let hm = hm + hk
  let k = k + 1
end
meas tran ps trig v(clkout) val=$&vth rise=1 td=$&t0 targ v(clkout) val=$&vth rise=$&k1 td=$&t0
meas tran pm trig v(mo) val=$&vth rise=1 td=$&t0 targ v(mo) val=$&vth rise=$&k1 td=$&t0
let duty_half_pct = 100*hs/ps
let muxout_duty_half_pct = 100*hm/pm
let period_half_ps = 1e12*ps/nn
* --- REF: 1 cycle from t0r ---
let t0 = t0r
meas tran hs trig v(clkout) val=$&vth rise=1 td=$&t0 targ v(clkout) val=$&vth fall=1 td=$&t0
meas tran hm trig v(mo) val=$&vth rise=1 td=$&t0 targ v(mo) val=$&vth fall=1 td=$&t0
meas tran ps trig v(clkout) val=$&vth rise=1 td=$&t0 targ v(clkout) val=$&vth rise=2 td=$&t0
meas tran pm trig v(mo) val=$&vth rise=1 td=$&t0 targ v(mo) val=$&vth rise=2 td=$&t0
let duty_ref_pct = 100*hs/ps
let muxout_duty_ref_pct = 100*hm/pm
let period_ref_ps = 1e12*ps
* --- start-up from uic: RSTB rising to the first CLKOUT rising edge, in FULL cycles ---
meas tran tsu trig v(rstb) val=$&vth rise=1 targ v(clkout) val=$&vth rise=1
let startup_ps = 1e12*tsu
let startup_full_cycles = tsu/pf
print duty_full_pct duty_half_pct duty_ref_pct
print muxout_duty_full_pct muxout_duty_half_pct muxout_duty_ref_pct
print period_full_ps period_half_ps period_ref_ps
print power_clkmux_mw power_outbuf_mw
print clkout_rise_ps clkout_fall_ps q2_low_phase_min_v
print startup_ps startup_full_cycles
.endc
.end
