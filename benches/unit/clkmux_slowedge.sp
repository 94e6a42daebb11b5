* clkmux + outbuf with slow input edges at one corner (unit bench, hold margin of the enable latch).
* The enable latch closes as its input clock rises past VDD - |Vtp|, while the flip-flops move
* two inverter delays after it crosses mid-rail: slow input edges shrink this margin. Here FULL
* (6 GHz) and HALF (3 GHz) have 60 ps edges (0-100 %, 36 ps 20-80 %), against 20 ps in the other
* unit benches. Eight switches alternate FULL->HALF and HALF->FULL, 2 ns + pf/8 apart, so
* each kind of switch meets four instants spread across a FULL cycle.
* Printed: the shortest high or low pulse at CLKOUT after 0.5 ns (slowedge_min_pulse_ps), and
* the number of switch windows whose last pulse is not a half period (+-10 %) of the newly
* selected input (slowedge_switch_failures).
* A measure that fails prints an error, and the runner fails the run on it.
.include header.spice
.include cells.spice
* abstol 100 pA: at the default 1 pA, runs here stopped with "timestep too small" on the
* branch current of a select source, whose only load is gates (pA of gate leakage).
.option method=gear abstol=1e-10
.param pf={1/6e9} ph={2/6e9} pr=4n tedge=60p
.param r={2n+pf/8} t1=1n
.param tstop={t1+8*r+1n}
.csparam vddc={vdd}
.csparam pf={pf}
.csparam ph={ph}
.csparam r={r}
.csparam t1={t1}
.csparam tstop={tstop}

vdm vddm 0 {vdd}
vdb vddb 0 {vdd}
vss VSS 0 0
vref REF 0 pulse(0 {vdd} 100p 20p 20p {pr/2-20p} {pr})
vfull FULL 0 pulse(0 {vdd} 50p {tedge} {tedge} {pf/2-tedge} {pf})
vhalf HALF 0 pulse(0 {vdd} 60p {tedge} {tedge} {ph/2-tedge} {ph})
vrstb RSTB 0 pwl(0 0 300p 0 320p {vdd})
vclr CLRREF 0 0
vsr SELREF 0 0
vsf SELFULL 0 pwl(0 {vdd}
+ {t1+0*r} {vdd} {t1+0*r+20p} 0 {t1+1*r} 0 {t1+1*r+20p} {vdd} {t1+2*r} {vdd} {t1+2*r+20p} 0 {t1+3*r} 0 {t1+3*r+20p} {vdd}
+ {t1+4*r} {vdd} {t1+4*r+20p} 0 {t1+5*r} 0 {t1+5*r+20p} {vdd} {t1+6*r} {vdd} {t1+6*r+20p} 0 {t1+7*r} 0 {t1+7*r+20p} {vdd})
vsh SELHALF 0 pwl(0 0
+ {t1+0*r} 0 {t1+0*r+20p} {vdd} {t1+1*r} {vdd} {t1+1*r+20p} 0 {t1+2*r} 0 {t1+2*r+20p} {vdd} {t1+3*r} {vdd} {t1+3*r+20p} 0
+ {t1+4*r} 0 {t1+4*r+20p} {vdd} {t1+5*r} {vdd} {t1+5*r+20p} 0 {t1+6*r} 0 {t1+6*r+20p} {vdd} {t1+7*r} {vdd} {t1+7*r+20p} 0)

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
let evt = vector(9)
let ehp = vector(8)
let i = 0
while i < 8
  let evt[i] = t1 + i*r
  if i - 2*floor(i/2) eq 0
    let ehp[i] = ph/2
  else
    let ehp[i] = pf/2
  end
  let i = i + 1
end
let evt[8] = tstop
let wlast = vector(8)
let wcount = 0*vector(8)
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
let slowedge_min_pulse_ps = 1e6
let i = 0
let k = 1
while k < nc
  let w = tcx[k] - tcx[k-1]
  if w*1e12 lt slowedge_min_pulse_ps
    let slowedge_min_pulse_ps = w*1e12
  end
  let ta = tcx[k-1]
  if ta ge evt[0]
    while ta ge evt[i+1]
      let i = i + 1
    end
    let wlast[i] = w
    let wcount[i] = wcount[i] + 1
  end
  let k = k + 1
end
let slowedge_switch_failures = 0
let i = 0
while i < 8
  if wcount[i] lt 1
    let slowedge_switch_failures = slowedge_switch_failures + 1
  else
    if abs(wlast[i]/ehp[i] - 1) gt 0.1
      let slowedge_switch_failures = slowedge_switch_failures + 1
    end
  end
  let i = i + 1
end
print slowedge_min_pulse_ps slowedge_switch_failures
.endc
.end
