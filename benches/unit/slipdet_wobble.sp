* ------------------------------------------------------------------------------------------
* slipdet_wobble.sp  Slip detector locked, HALF's phase swung
* ------------------------------------------------------------------------------------------
.include header.spice
.include cells.spice

* frequency, centre phase and edge of HALF
.param fgw = 6e9
.param kph = 0
.param kk = {2.2/(20e-12*2*3.14159265*fgw/2)}
* supplies ramped from 0 with every node, as a loop deck starts
VDDS vdds 0 pwl(0 0 50p {vdd})
VDDC vddc 0 pwl(0 0 50p {vdd})

* FULL and HALF from clock drivers
* HALF's phase wanders +-1/32 of a FULL period, one swing in 24 FULL cycles, about k/16 of a
* FULL period: the 16 ranges cover every phase, and a slip would need a whole period.
VFULL fullin 0 pulse(0 {vdd} 100p 20p 20p {0.5/fgw - 20p} {1/fgw})
BHALF halfin 0 V = {vdd/2}*(1 + tanh({kk}*sin(2*3.14159265*({fgw/2}*(time - 100p - {kph/(16*fgw)})) + 2*3.14159265/64*sin(2*3.14159265*{fgw/24}*time))))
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
op
let vd0 = v(vsup)
set vd = "$&vd0"
let vh0 = vd0/2
set vh = "$&vh0"
set worst = 0
set exmax = 0
set samp = 0
* FULL at 6 and 12 GHz, 16 centre phases each
* The first 12 FULL cycles are the start; the next 48 (two swings) are watched.
foreach fg 6e9 12e9
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam fgw = $fg
  alterparam kph = $k
  reset
  let tf = 1/$fg
  let tstop = 100p + 60*tf
  let tstep = tf/40
  if tstep gt 3p
    let tstep = 3p
  end
  tran $&tstep $&tstop uic
  let tf = 1/$fg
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
  let ha = v(xs.sa) gt $vh
  let hb = v(xs.sb) gt $vh
  let cha = ha[1,$&n1] ne ha[0,$&n2]
  let chb = hb[1,$&n1] ne hb[0,$&n2]
  let na = mean(cha and late)*length(cha)
  let nb = mean(chb and late)*length(chb)
  let nab = na + nb + $samp
  set samp = "$&nab"
  meas tran smax max v(slip) from=$&tset
  meas tran smin min v(slip) from=$&tset
  let ex = smax
  if ($vd - smin) lt ex
    let ex = $vd - smin
  end
  let exmv = ex*1e3
  echo "slipdet: FULL $fg Hz, wobble about phase $k/16: toggles $&nw, excursion $&exmv mV, sample A toggles $&na, sample B toggles $&nb"
  if nw gt $worst
    set worst = "$&nw"
  end
  if exmv gt $exmax
    set exmax = "$&exmv"
  end
end
end
echo "slip_toggles_wobble_max = $worst"
echo "slip_wobble_excursion_mv_max = $exmax"
echo "slip_wobble_sample_toggles = $samp"
.endc
.end
