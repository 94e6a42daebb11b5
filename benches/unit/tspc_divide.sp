* ------------------------------------------------------------------------------------------
* tspc_divide.sp  Feedback divider: measured M at every DIV
* ------------------------------------------------------------------------------------------
.include header.spice
.include cells.spice

* supplies ramped from 0 with every node, as a loop deck starts
VDDT vddt 0 pwl(0 0 50p {vdd})
VDDC vddc 0 pwl(0 0 50p {vdd})

* HALF from the clock driver
VHALF halfin 0 pulse(0 {vdd} 100p 20p 20p 146.67p 333.33p)
xdrv vddc 0 halfin half clkdrv

* divider and its FB load
VD0 div0 0 0
VD1 div1 0 0
VD2 div2 0 0
xt vddt 0 half div0 div1 div2 fb tspc
CWfb fb 0 {cw_block*wire*cscale}
* 2 fins: the pfd's FB input
NLfn lfb fb 0 0 nmos_rvt l=20n nfin=2
VDDL vddl 0 {vdd}
* 2 fins: as NLfn
NLfp lfb fb vddl vddl pmos_rvt l=20n nfin=2
* VDD's value for the control block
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
* M for DIV = 0..4 at HALF = 3 GHz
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
* c3 is a net of spice/tspc.spice: the deck fails unless it runs the project's level
  meas tran c3max max v(xt.c3)
* From 0 V the chain takes about 2.7 M HALF cycles to count M: FB is read after 3 M.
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
* power and FB's levels at M = 12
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
