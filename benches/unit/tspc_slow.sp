* ------------------------------------------------------------------------------------------
* tspc_slow.sp  Feedback divider at HALF = 1.5 GHz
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
* c3 is a net of spice/tspc.spice: the deck fails unless it runs the project's level
  meas tran c3max max v(xt.c3)
* From 0 V the chain takes about 2.7 M HALF cycles to count M: FB is read after 3 M.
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
