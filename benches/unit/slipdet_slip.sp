* slipdet_slip: the slip detector with HALF off FULL/2, so that HALF slips against FULL.
* FULL and HALF: ideal pulse sources, rail to rail, 20 ps edges, 50 % duty. SLIP carries
* cw_block. Each run starts from uic with all nodes at 0 V and VDD ramped in 50 ps; toggles of
* SLIP (crossings of VDD/2) are counted after the first 12 FULL cycles.
* A slip is one FULL period gained or lost by HALF against FULL/2: in a window W there are
* |f_FULL - 2 f_HALF| W of them. Cases:
*   FULL 6 GHz, HALF 1 % above FULL/2, 60 ns: slip_toggles_offset, slips_expected_offset
*   FULL 6 GHz, HALF 1 % below FULL/2, 60 ns: slip_toggles_offset_slow, slips_expected_offset_slow
*   FULL 4 GHz, HALF 5 % above, 20 ns: slip_toggles_offset5_4ghz, slips_expected_offset5_4ghz
*   FULL 12 GHz, HALF 5 % above, 10 ns: slip_toggles_offset5_12ghz, slips_expected_offset5_12ghz
* (the last two show that the detector works at the ends of the FULL range of slipdet_lock.sp).
* One toggle a slip is the design. SLIP toggles at one phase point a FULL period, so a window of
* W slips holds floor(W) or ceil(W) of them, less one when the first only sets SLIP to the value
* it already had after the start: a count from floor(W) - 1 to ceil(W) is one toggle a slip.
* 40 steps a FULL cycle, 3 ps at most.
.include header.spice
.include cells.spice

VDDS vdds 0 pwl(0 0 50p {vdd})
VFULL full 0 pulse(0 {vdd} 100p 20p 20p 63.33p 166.67p)
VHALF half 0 pulse(0 {vdd} 100p 20p 20p 146.67p 333.33p)
xs vdds 0 full half slip slipdet
CWslip slip 0 {cw_block*wire*cscale}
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
  let nexp = abs($fg*1e9 - 2*$fg*1e9*$rt/2)*($tw - tset)
  echo "slip_toggles_$tag = $&nw"
  echo "slips_expected_$tag = $&nexp"
end
.endc
.end
