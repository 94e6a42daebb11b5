* slipdet_wobble: the slip detector in lock with HALF's phase moving back and forth, so that
* every phase between FULL and HALF/2 is crossed, and crossed again, without a slip.
* FULL: 6 and 12 GHz, ideal pulse source, rail to rail, 20 ps edges. HALF = FULL/2 from a behavioural
* source: VDD/2 (1 + tanh(kk sin(phase))), 20 ps edges (10-90 %), 50 % duty, its phase
* 2 pi f_HALF (t - t0) + 2 pi/64 sin(2 pi f_FULL t/24): a wander of +-1/32 of a FULL period, one
* swing in 24 FULL cycles, about t0 = k/16 of a FULL period (k = 0..15). The 16 wander ranges
* cover every phase of HALF against FULL; a slip needs a whole FULL period of wander.
* SLIP carries cw_block. Each run starts from uic with all nodes at 0 V and VDD ramped in 50 ps;
* the first 12 FULL cycles are the start and the next 48 (two swings) are watched. 40 steps a
* FULL cycle.
* Printed:
*   slip_toggles_wobble_max: the most SLIP toggles (crossings of VDD/2) over the 32 runs in
*     the watched cycles (must be 0)
*   slip_wobble_excursion_mv_max: SLIP's largest move from its rail in the watched cycles
*   slip_wobble_sample_toggles: toggles of the two samples (A, B inside slipdet) over all runs
*     in the watched cycles: more than 0 shows that the wander crossed their decision points
.include header.spice
.include cells.spice

.param fgw = 6e9
.param kph = 0
.param kk = {2.2/(20e-12*2*3.14159265*fgw/2)}
VDDS vdds 0 pwl(0 0 50p {vdd})
VFULL full 0 pulse(0 {vdd} 100p 20p 20p {0.5/fgw - 20p} {1/fgw})
BHALF half 0 V = {vdd/2}*(1 + tanh({kk}*sin(2*3.14159265*({fgw/2}*(time - 100p - {kph/(16*fgw)})) + 2*3.14159265/64*sin(2*3.14159265*{fgw/24}*time))))
xs vdds 0 full half slip slipdet
CWslip slip 0 {cw_block*wire*cscale}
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
