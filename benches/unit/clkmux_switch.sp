* clkmux + outbuf, switches between the three inputs at one corner (unit bench for the
* glitch row, mux_glitch: shortest high or low pulse at the buffered output >= 75 ps).
* 50 % clocks through the bench driver (clkdrv): REF 250 MHz, FULL 6 GHz, HALF 3 GHz; the mux output drives
* the buffer through cw_block, the buffer drives cload x cscale plus its wire.
* Four rounds of six switches, FULL->HALF->REF->FULL->REF->HALF->FULL, so every ordered pair of
* inputs is switched once a round. Round j starts at j*rp, rp = 48 ns + pf/4: 48 ns is 288 FULL
* cycles, so each round moves every switch instant by a quarter of a FULL cycle (0, 1/4, 1/2,
* 3/4 of a cycle over the four rounds). The switches into and out of REF are placed 0.3-1.3 ns
* before a REF edge so that each takes three REF cycles at most.
* Every crossing of VDD/2 at CLKOUT after 0.5 ns is located; each pulse (the time between two
* crossings) is assigned to the switch whose window it starts in. Printed: the shortest pulse
* over all (min_pulse_ps) and for each kind of switch; switch_failures counts windows whose last
* pulse is not a half period (+-10 %) of the newly selected input (the switch did not complete).
* A measure that fails prints an error, and the runner fails the run on it.
.include header.spice
.include cells.spice
* abstol 100 pA: at the default 1 pA, runs here stopped with "timestep too small" on the
* branch current of a select source, whose only load is gates (pA of gate leakage).
.option method=gear abstol=1e-10
.param pf={1/6e9} ph={2/6e9} pr=4n tedge=20p
.param rp={48n+pf/4}
* switch instants within a round: FULL->HALF, HALF->REF, REF->FULL, FULL->REF, REF->HALF, HALF->FULL
.param tsa=1.0n tsb=2.8n tsc=15.7n tsd=23.0n tse=35.7n tsf=44.0n
.param tstop={3*rp+46.2n}
.csparam vddc={vdd}
.csparam pf={pf}
.csparam ph={ph}
.csparam pr={pr}
.csparam rp={rp}
.csparam tsa={tsa}
.csparam tsb={tsb}
.csparam tsc={tsc}
.csparam tsd={tsd}
.csparam tse={tse}
.csparam tsf={tsf}
.csparam tstop={tstop}

vdm vddm 0 {vdd}
vdb vddb 0 {vdd}
vss VSS 0 0
vref REFI 0 pulse(0 {vdd} 100p {tedge} {tedge} {pr/2-tedge} {pr})
vfull FULLI 0 pulse(0 {vdd} 50p {tedge} {tedge} {pf/2-tedge} {pf})
vhalf HALFI 0 pulse(0 {vdd} 60p {tedge} {tedge} {ph/2-tedge} {ph})
vrstb RSTB 0 pwl(0 0 300p 0 320p {vdd})
vclr CLRREF 0 0
* selects, 20 ps edges; FULL selected at the start
vsf SELFULL 0 pwl(0 {vdd}
+ {tsa+0*rp} {vdd} {tsa+0*rp+20p} 0 {tsc+0*rp} 0 {tsc+0*rp+20p} {vdd} {tsd+0*rp} {vdd} {tsd+0*rp+20p} 0 {tsf+0*rp} 0 {tsf+0*rp+20p} {vdd}
+ {tsa+1*rp} {vdd} {tsa+1*rp+20p} 0 {tsc+1*rp} 0 {tsc+1*rp+20p} {vdd} {tsd+1*rp} {vdd} {tsd+1*rp+20p} 0 {tsf+1*rp} 0 {tsf+1*rp+20p} {vdd}
+ {tsa+2*rp} {vdd} {tsa+2*rp+20p} 0 {tsc+2*rp} 0 {tsc+2*rp+20p} {vdd} {tsd+2*rp} {vdd} {tsd+2*rp+20p} 0 {tsf+2*rp} 0 {tsf+2*rp+20p} {vdd}
+ {tsa+3*rp} {vdd} {tsa+3*rp+20p} 0 {tsc+3*rp} 0 {tsc+3*rp+20p} {vdd} {tsd+3*rp} {vdd} {tsd+3*rp+20p} 0 {tsf+3*rp} 0 {tsf+3*rp+20p} {vdd})
vsh SELHALF 0 pwl(0 0
+ {tsa+0*rp} 0 {tsa+0*rp+20p} {vdd} {tsb+0*rp} {vdd} {tsb+0*rp+20p} 0 {tse+0*rp} 0 {tse+0*rp+20p} {vdd} {tsf+0*rp} {vdd} {tsf+0*rp+20p} 0
+ {tsa+1*rp} 0 {tsa+1*rp+20p} {vdd} {tsb+1*rp} {vdd} {tsb+1*rp+20p} 0 {tse+1*rp} 0 {tse+1*rp+20p} {vdd} {tsf+1*rp} {vdd} {tsf+1*rp+20p} 0
+ {tsa+2*rp} 0 {tsa+2*rp+20p} {vdd} {tsb+2*rp} {vdd} {tsb+2*rp+20p} 0 {tse+2*rp} 0 {tse+2*rp+20p} {vdd} {tsf+2*rp} {vdd} {tsf+2*rp+20p} 0
+ {tsa+3*rp} 0 {tsa+3*rp+20p} {vdd} {tsb+3*rp} {vdd} {tsb+3*rp+20p} 0 {tse+3*rp} 0 {tse+3*rp+20p} {vdd} {tsf+3*rp} {vdd} {tsf+3*rp+20p} 0)
vsr SELREF 0 pwl(0 0
+ {tsb+0*rp} 0 {tsb+0*rp+20p} {vdd} {tsc+0*rp} {vdd} {tsc+0*rp+20p} 0 {tsd+0*rp} 0 {tsd+0*rp+20p} {vdd} {tse+0*rp} {vdd} {tse+0*rp+20p} 0
+ {tsb+1*rp} 0 {tsb+1*rp+20p} {vdd} {tsc+1*rp} {vdd} {tsc+1*rp+20p} 0 {tsd+1*rp} 0 {tsd+1*rp+20p} {vdd} {tse+1*rp} {vdd} {tse+1*rp+20p} 0
+ {tsb+2*rp} 0 {tsb+2*rp+20p} {vdd} {tsc+2*rp} {vdd} {tsc+2*rp+20p} 0 {tsd+2*rp} 0 {tsd+2*rp+20p} {vdd} {tse+2*rp} {vdd} {tse+2*rp+20p} 0
+ {tsb+3*rp} 0 {tsb+3*rp+20p} {vdd} {tsc+3*rp} {vdd} {tsc+3*rp+20p} 0 {tsd+3*rp} 0 {tsd+3*rp+20p} {vdd} {tse+3*rp} {vdd} {tse+3*rp+20p} 0)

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

.tran 2p {tstop} uic

.control
run
let vth = vddc/2
let ts = 0.5n
* window starts: 24 switch instants; the half period each window should end with
compose ebase values 0 1 2 3 4 5
let evt = vector(25)
let ehp = vector(24)
let j = 0
while j < 4
  let evt[6*j] = tsa + j*rp
  let evt[6*j+1] = tsb + j*rp
  let evt[6*j+2] = tsc + j*rp
  let evt[6*j+3] = tsd + j*rp
  let evt[6*j+4] = tse + j*rp
  let evt[6*j+5] = tsf + j*rp
  let ehp[6*j] = ph/2
  let ehp[6*j+1] = pr/2
  let ehp[6*j+2] = pf/2
  let ehp[6*j+3] = pr/2
  let ehp[6*j+4] = ph/2
  let ehp[6*j+5] = pf/2
  let j = j + 1
end
let evt[24] = tstop
* minimum pulse per kind of switch, and the last pulse that starts in each window
let kmin = 0*vector(6)
let kmin = kmin + 1
let wlast = vector(24)
let wcount = vector(24)

* --- CLKOUT: count the crossings after ts, locate each, assign each pulse ---
let s = v(clkout) gt vth
let n = length(s)
let tt = time[1,n-1]
let ds = abs(s[1,n-1] - s[0,n-2]) * (tt gt ts)
let nc = floor(mean(ds)*(n-1) + 0.5)
let tcx = vector(nc)
let k = 1
while k <= nc
  meas tran dtc trig at=$&ts targ v(clkout) val=$&vth cross=$&k td=$&ts
  let tcx[k-1] = ts + dtc
  let k = k + 1
end
let min_pulse_ps = 1e6
let i = 0
let k = 1
while k < nc
  let w = tcx[k] - tcx[k-1]
  if w lt min_pulse_ps*1e-12
    let min_pulse_ps = w*1e12
  end
  let t1 = tcx[k-1]
  if t1 ge evt[0]
    while t1 ge evt[i+1]
      let i = i + 1
    end
    let ty = i - 6*floor(i/6)
    if w lt kmin[ty]
      let kmin[ty] = w
    end
    let wlast[i] = w
    let wcount[i] = wcount[i] + 1
  end
  let k = k + 1
end
let switch_failures = 0
let i = 0
while i < 24
  if wcount[i] lt 1
    let switch_failures = switch_failures + 1
  else
    if abs(wlast[i]/ehp[i] - 1) gt 0.1
      let switch_failures = switch_failures + 1
    end
  end
  let i = i + 1
end
let min_pulse_full_half_ps = kmin[0]*1e12
let min_pulse_half_ref_ps = kmin[1]*1e12
let min_pulse_ref_full_ps = kmin[2]*1e12
let min_pulse_full_ref_ps = kmin[3]*1e12
let min_pulse_ref_half_ps = kmin[4]*1e12
let min_pulse_half_full_ps = kmin[5]*1e12
let clkout_crossings = nc

* --- the mux output alone: shortest pulse after ts ---
let s = v(mo) gt vth
let n = length(s)
let tt = time[1,n-1]
let ds = abs(s[1,n-1] - s[0,n-2]) * (tt gt ts)
let ncm = floor(mean(ds)*(n-1) + 0.5)
let muxout_min_pulse_ps = 1e6
let tprev = 0
let k = 1
while k <= ncm
  meas tran dtc trig at=$&ts targ v(mo) val=$&vth cross=$&k td=$&ts
  if k gt 1
    if (dtc - tprev)*1e12 lt muxout_min_pulse_ps
      let muxout_min_pulse_ps = (dtc - tprev)*1e12
    end
  end
  let tprev = dtc
  let k = k + 1
end

print min_pulse_ps
print min_pulse_full_half_ps min_pulse_half_full_ps min_pulse_ref_full_ps
print min_pulse_full_ref_ps min_pulse_ref_half_ps min_pulse_half_ref_ps
print muxout_min_pulse_ps switch_failures clkout_crossings
.endc
.end
