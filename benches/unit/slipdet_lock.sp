* slipdet_lock: the slip detector with HALF locked to FULL/2, at 16 phases and 3 frequencies.
* FULL: 4, 6 and 12 GHz; HALF = FULL/2, delayed by k/16 of a FULL period (k = 0..15) from
* FULL's first edge: offsets across one FULL period (a FULL period more is the same lock, one
* slip on). Ideal pulse sources, rail to rail, 20 ps edges, 50 % duty. SLIP carries cw_block.
* Each run starts from uic with all nodes at 0 V and VDD ramped in 50 ps; the first 12 FULL
* cycles are the start (R2 and the samples settle, SLIP may toggle once) and the next 24 are
* watched. 40 steps a FULL cycle, 3 ps at most.
* Printed:
*   slip_toggles_locked_4ghz, _6ghz, _12ghz: the most SLIP toggles (crossings of VDD/2) over
*     the 16 phases, in the watched cycles
*   slip_toggles_locked_max: the most over all 48 runs (must be 0)
*   slip_locked_excursion_mv_max: SLIP's largest move from its rail in the watched cycles,
*     over all runs (a glitch that does not reach VDD/2)
*   slip_startup_toggles_max: the most toggles in the 12 start cycles (for a loop deck that
*     starts from uic; the logic ignores SLIP in its first cycles)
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
set worst = 0
set exmax = 0
set stmax = 0
foreach fg 4 6 12
  set wf = 0
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let tf = 1e-9/$fg
    let pwf = tf/2 - 20p
    let pwh = tf - 20p
    let th = 2*tf
    let dl = 100p + $k*tf/16
    alter @VFULL[pulse] = [ 0 $vd 100p 20p 20p $&pwf $&tf ]
    alter @VHALF[pulse] = [ 0 $vd $&dl 20p 20p $&pwh $&th ]
    let tstop = 100p + 36*tf
    let tstep = tf/40
    if tstep gt 3p
      let tstep = 3p
    end
    tran $&tstep $&tstop uic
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
    let early = tt[1,$&n1] le tset
    let nw = mean(ch and late)*length(ch)
    let ns = mean(ch and early)*length(ch)
    meas tran smax max v(slip) from=$&tset
    meas tran smin min v(slip) from=$&tset
    let ex = smax
    if ($vd - smin) lt ex
      let ex = $vd - smin
    end
    let exmv = ex*1e3
    echo "slipdet: FULL $fg GHz phase $k/16: toggles $&nw, at start $&ns, excursion $&exmv mV"
    if nw gt $wf
      set wf = "$&nw"
    end
    if nw gt $worst
      set worst = "$&nw"
    end
    if exmv gt $exmax
      set exmax = "$&exmv"
    end
    if ns gt $stmax
      set stmax = "$&ns"
    end
  end
  echo "slip_toggles_locked_{$fg}ghz = $wf"
end
echo "slip_toggles_locked_max = $worst"
echo "slip_locked_excursion_mv_max = $exmax"
echo "slip_startup_toggles_max = $stmax"
.endc
.end
