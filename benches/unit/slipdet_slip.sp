* ------------------------------------------------------------------------------------------
* slipdet_slip.sp  Slip detector with HALF off FULL/2
* ------------------------------------------------------------------------------------------
.include header.spice
.include cells.spice

* supplies ramped from 0 with every node, as a loop deck starts
VDDS vdds 0 pwl(0 0 50p {vdd})
VDDC vddc 0 pwl(0 0 50p {vdd})

* FULL and HALF from clock drivers
VFULL fullin 0 pulse(0 {vdd} 100p 20p 20p 63.33p 166.67p)
VHALF halfin 0 pulse(0 {vdd} 100p 20p 20p 146.67p 333.33p)
xdfull vddc 0 fullin full clkdrv
xdhalf vddc 0 halfin half clkdrv

* slip detector and its wire
xs vdds 0 full half slip slipdet
CWslip slip 0 {cw_block*wire*cscale}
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
* four cases: FULL, HALF's ratio to FULL/2, window
foreach cs 1 2 3 4
  if $cs = 1
    set fg = 6
    set rt = 1.01
    set tw = 60e-9
    set tag = offset
  end
  if $cs = 2
    set fg = 6
    set rt = 0.99
    set tw = 60e-9
    set tag = offset_slow
  end
  if $cs = 3
    set fg = 4
    set rt = 1.05
    set tw = 20e-9
    set tag = offset5_4ghz
  end
  if $cs = 4
    set fg = 12
    set rt = 1.05
    set tw = 10e-9
    set tag = offset5_12ghz
  end
  let tf = 1e-9/$fg
  let th = 2*tf/$rt
  let pwf = tf/2 - 20p
  let pwh = th/2 - 20p
  alter @VFULL[pulse] = [ 0 $vd 100p 20p 20p $&pwf $&tf ]
  alter @VHALF[pulse] = [ 0 $vd 100p 20p 20p $&pwh $&th ]
  let tstep = tf/40
  if tstep gt 3p
    let tstep = 3p
  end
  tran $&tstep $tw uic
  let tf = 1e-9/$fg
  let tset = 100p + 12*tf
  let s = v(slip)
  let n = length(s)
  let n1 = n - 1
  let n2 = n - 2
  let hi = s gt $vh
  let ch = hi[1,$&n1] ne hi[0,$&n2]
  let tt = time
  let late = tt[1,$&n1] gt tset
  let nw = mean(ch and late)*length(ch)
* slips expected after the start's 12 FULL cycles
* SLIP toggles at one phase point a FULL period, so a window of W slips holds floor(W) or
* ceil(W) of them, less one when the first only sets SLIP to its value after the start.
  let nexp = abs($fg*1e9 - 2*$fg*1e9*$rt/2)*($tw - tset)
  echo "slip_toggles_$tag = $&nw"
  echo "slips_expected_$tag = $&nexp"
end
.endc
.end
