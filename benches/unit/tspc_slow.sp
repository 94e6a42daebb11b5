* tspc_slow: the feedback divider (three div23 cells) at the low end of HALF, 1.5 GHz, where
* its dynamic nodes hold longest (the last cell's clock is HALF/4 to HALF/6, 250-375 MHz), at
* M = 8 (DIV = 0) and M = 12 (DIV = 4).
* HALF: ideal pulse source, rail to rail, 20 ps edges, 50 % duty. FB carries cw_block and a
* 2-fin inverter on its own supply (the pfd's FB input). Each run starts from uic with all
* nodes at 0 V and VDD ramped in 50 ps; FB's rising edges (at VDD/2, interpolated) are found
* after a start window of 3 M HALF cycles, and each interval between later rising edges, times
* the HALF frequency, is one measured M; at least 3 intervals. Steps of 4 ps at most.
* Printed:
*   tspc_m_slow_m8, tspc_m_slow_m12: mean measured M at 1.5 GHz (8 and 12)
*   tspc_m_slow_spread_m8, tspc_m_slow_spread_m12: largest minus smallest measured M (0: exact)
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
set fh = 1.5e9
let th = 1/$fh
let pw = th/2 - 20p
alter @VHALF[pulse] = [ 0 $vd 100p 20p 20p $&pw $&th ]
foreach dv 0 4
  if $dv = 4
    alter @VD2[dc] = $vd
  else
    alter @VD2[dc] = 0
  end
  alter @VD0[dc] = 0
  alter @VD1[dc] = 0
  let tstop = 100e-12 + 7.2*(8 + $dv)/$fh
  tran 4p $&tstop uic
  meas tran c3max max v(xt.c3)
  let tskip = 100e-12 + 3*(8 + $dv)/$fh
  let s = v(fb)
  let tt = time
  let n = length(s)
  let i = 1
  while tt[i] le tskip
    let i = i + 1
  end
  let nr = 0
  let tp = 0
  let msum = 0
  let mmin = 1000
  let mmax = 0
  while i < n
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
      let tp = tc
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
  let mm = 8 + $dv
  echo "tspc_m_slow_m$&mm = $&mavg"
  echo "tspc_m_slow_spread_m$&mm = $&msp"
end
.endc
.end
