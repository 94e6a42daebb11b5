* ------------------------------------------------------------------------------------------
* slipdet_lock.sp  Slip detector locked: 16 phases at 3 frequencies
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
set worst = 0
set exmax = 0
set stmax = 0
* FULL at 4, 6, 12 GHz; HALF = FULL/2, delayed by k/16 of a FULL period
* The first 12 FULL cycles are the start, where SLIP may toggle once; the next 24 are watched.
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
