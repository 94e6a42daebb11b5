* tspc_divide: the feedback divider (three div23 cells) from HALF to FB.
* HALF: ideal pulse source, rail to rail, 20 ps edges, 50 % duty. DIV2..0 ideal levels.
* FB carries cw_block and the pfd's FB input (about 4 fins of gates: a 2-fin inverter on its
* own supply stands in). Every run starts from uic with all nodes at 0 V and VDD ramped in
* 50 ps, the way a loop deck starts, so the start-up of the dynamic nodes is part of the test.
* FB's rising edges (at VDD/2, interpolated) are found after a start window of 3 M HALF cycles
* (from 0 V the chain took about 2.7 M at tt); each interval between later rising edges, times
* the HALF frequency, is one measured M; each run holds at least 3 such intervals.
* Printed:
*   tspc_m_div0 .. tspc_m_div4: mean measured M, HALF = 3 GHz (8 + DIV)
*   tspc_m_spread_div0 .. 4: largest minus smallest measured M of those intervals (0: exact)
*   fb_high_ps_div0 .. 4: FB's high time (one HALF cycle)
*   tspc_power_uw: supply power at HALF = 3 GHz, M = 12 (DIV = 4), after the start window
*   fb_low_max_mv, fb_high_min_mv: FB's highest level while low and lowest while high (40 ps
*     from its edges), M = 12 at 3 GHz: the output stage's glitch on each HALF edge
* The highest HALF that the divider divides at is printed by tspc_fmax.sp.
* Steps: 5 ps at most (67 a HALF cycle at 3 GHz).
* The deck reads v(xt.c3), a net of spice/tspc.spice, so that it fails unless it runs the
* project's tspc level.
.include header.spice
.include cells.spice

VDDT vddt 0 pwl(0 0 50p {vdd})
VHALF half 0 pulse(0 {vdd} 100p 20p 20p 146.67p 333.33p)
VD0 div0 0 0
VD1 div1 0 0
VD2 div2 0 0
xt vddt 0 half div0 div1 div2 fb tspc
CWfb fb 0 {cw_block*wire*cscale}
NLfn lfb fb 0 0 nmos_rvt l=20n nfin=2
VDDL vddl 0 {vdd}
NLfp lfb fb vddl vddl pmos_rvt l=20n nfin=2
VSUP vsup 0 {vdd}
* chgtol: the default charge tolerance (1e-14 C) is about a hundred times a 7-nm node's charge
.option method=gear chgtol=1e-18

.control
* Vectors belong to the plot of the analysis that made them: values that must outlive a
* transient are kept as variables (set), and vectors are made anew after each one.
op
let vd0 = v(vsup)
set vd = "$&vd0"
let vh0 = vd0/2
set vh = "$&vh0"
* ---------------- M for DIV = 0..4 at HALF = 3 GHz
set fh = 3e9
let th = 1/$fh
let pw = th/2 - 20p
alter @VHALF[pulse] = [ 0 $vd 100p 20p 20p $&pw $&th ]
foreach dv 0 1 2 3 4
  let b0 = 0
  let b1 = 0
  let b2 = 0
  if $dv = 1
    let b0 = 1
  end
  if $dv = 2
    let b1 = 1
  end
  if $dv = 3
    let b0 = 1
    let b1 = 1
  end
  if $dv = 4
    let b2 = 1
  end
  let v0 = b0*$vd
  let v1 = b1*$vd
  let v2 = b2*$vd
  alter @VD0[dc] = $&v0
  alter @VD1[dc] = $&v1
  alter @VD2[dc] = $&v2
  let tstop = 100e-12 + 7.2*(8 + $dv)/$fh
  set tstops = "$&tstop"
  tran 5p $&tstop uic
  meas tran c3max max v(xt.c3)
  let tskip = 100e-12 + 3*(8 + $dv)/$fh
  let s = v(fb)
  let tt = time
  let n = length(s)
* start the search at the end of the start window
  let i = 1
  while tt[i] le tskip
    let i = i + 1
  end
  let nr = 0
  let tp = 0
  let ra = 0
  let fa = 0
  let rb = 0
  let hi = 0
  let msum = 0
  let mmin = 1000
  let mmax = 0
  while i < n
    if tt[i] gt tskip
      if (s[i] ge $vh) and (s[i-1] lt $vh)
        let nr = nr + 1
        let tc = tt[i-1] + ($vh - s[i-1])*(tt[i]-tt[i-1])/(s[i]-s[i-1])
        if nr ge 2
          let mi = (tc - tp)*$fh
          let msum = msum + mi
          if mi lt mmin
            let mmin = mi
          end
          if mi gt mmax
            let mmax = mi
          end
        end
        if nr = 1
          let ra = tc
        end
        if nr = 2
          let rb = tc
        end
        let tp = tc
      end
      if (s[i] lt $vh) and (s[i-1] ge $vh)
        let tc = tt[i-1] + ($vh - s[i-1])*(tt[i]-tt[i-1])/(s[i]-s[i-1])
        if nr = 1
          let hi = (tc - ra)*1e12
          let fa = tc
        end
      end
    end
    let i = i + 1
  end
  if nr lt 4
    echo "tspc: fewer than four FB edges after the start at DIV = $dv"
    let msum = 0
    let nr = 2
  end
  let mavg = msum/(nr - 1)
  let msp = mmax - mmin
  echo "tspc_m_div$dv = $&mavg"
  echo "tspc_m_spread_div$dv = $&msp"
  echo "fb_high_ps_div$dv = $&hi"
  if $dv = 4
    let tpa = tskip
    meas tran iavg avg i(VDDT) from=$&tpa to=$tstops
    let pwr = -iavg*$vd*1e6
    echo "tspc_power_uw = $&pwr"
    let a1 = ra + 40p
    let a2 = fa - 40p
    let a3 = fa + 40p
    let a4 = rb - 40p
    meas tran fbhimin min v(fb) from=$&a1 to=$&a2
    meas tran fblomax max v(fb) from=$&a3 to=$&a4
    let fhm = fbhimin*1e3
    let flm = fblomax*1e3
    echo "fb_high_min_mv = $&fhm"
    echo "fb_low_max_mv = $&flm"
  end
end
.endc
.end
