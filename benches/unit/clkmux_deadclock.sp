* ------------------------------------------------------------------------------------------
* clkmux_deadclock.sp  Multiplexer stops by RSTB on running and dead clocks
* ------------------------------------------------------------------------------------------
* clkmux + outbuf at one corner (unit bench). FULL (6 GHz) and HALF (3 GHz) run through the
* bench driver (clkdrv), REF runs at 250 MHz, CLRREF stays low.
*   running  FULL selected, RSTB low from 3 ns to 5 ns: CLKOUT ends low after a whole pulse
*   stopped high  FULL stops HIGH at 8.11 ns and RSTB falls at 9 ns: the dead-clock clear
*            (clrd) lowers CLKOUT; the select moves to HALF at 40 ns, RSTB rises at 41 ns,
*            and FULL runs again from 42.09 ns
*   stopped low   HALF stops LOW at 44.3 ns and RSTB falls at 45 ns: clrd clears HALF's
*            enable; the select moves to FULL at 76 ns, RSTB rises at 77 ns
* Printed: the running stop's last fall at CLKOUT from RSTB's fall in FULL cycles
* (deadclk_run_stop_cycles); the dead-clock clear's delay from RSTB's fall (deadclk_clrd_ns,
* above the 10.1 ns that a running REF's flip-flops and latch take at most); CLKOUT's fall
* on the clock stopped high (deadclk_high_fall_ns) and en_h's fall on the clock stopped low
* (deadclk_low_clear_ns), both from RSTB's fall; the next input's first rising edge at
* CLKOUT from RSTB's rise (deadclk_high_next_cycles in HALF cycles, deadclk_low_next_cycles
* in FULL cycles) and its period there; and the shortest high or low pulse at CLKOUT from
* 0.5 ns to the end (deadclk_min_pulse_ps).
* A measure that fails prints an error, and the runner fails the run on it.
.include header.spice
.include cells.spice
* abstol 100 pA: the select sources' branch currents are gate leakage alone
.option method=gear abstol=1e-10
.param pf={1/6e9} ph={2/6e9} tedge=20p
.csparam vddc={vdd}
.csparam pf={pf}
.csparam ph={ph}

* supplies
vdm vddm 0 {vdd}
vdb vddb 0 {vdd}
vdk vddk 0 {vdd}
vss VSS 0 0

* clocks: FULL held high from 8.11 ns to 42.09 ns (both inside a high phase), HALF held low
* from 44.3 ns (inside a low phase)
vfp fp 0 pulse(0 {vdd} 50p {tedge} {tedge} {pf/2-tedge} {pf})
vhp hp 0 pulse(0 {vdd} 60p {tedge} {tedge} {ph/2-tedge} {ph})
bf FULLI 0 V = (time > 8.11n && time < 42.09n) ? vdd : v(fp)
bh HALFI 0 V = (time > 44.3n) ? 0 : v(hp)
vref REFI 0 pulse(0 {vdd} 0.1n 20p 20p {2n-20p} 4n)

* controls
vrstb RSTB 0 pwl(0 0 300p 0 320p {vdd} 3.0n {vdd} 3.02n 0 5n 0 5.02n {vdd}
+ 9n {vdd} 9.02n 0 41n 0 41.02n {vdd} 45n {vdd} 45.02n 0 77n 0 77.02n {vdd})
vclr CLRREF 0 0
vsr SELREF 0 0
vsf SELFULL 0 pwl(0 {vdd} 40n {vdd} 40.02n 0 76n 0 76.02n {vdd})
vsh SELHALF 0 pwl(0 0 40n 0 40.02n {vdd} 76n {vdd} 76.02n 0)

* clocks through the bench driver
xdref vddk VSS REFI REF clkdrv
xdfull vddk VSS FULLI FULL clkdrv
xdhalf vddk VSS HALFI HALF clkdrv

* multiplexer, buffer, loads
xm vddm VSS REF FULL HALF SELREF SELFULL SELHALF CLRREF RSTB MO clkmux
xb vddb VSS MO CLKOUT outbuf
cwr REF 0 {cw_block*wire*cscale}
cwf FULL 0 {cw_block*wire*cscale}
cwh HALF 0 {cw_block*wire*cscale}
cwm MO 0 {cw_block*wire*cscale}
cwo CLKOUT 0 {cw_block*wire*cscale}
cld CLKOUT 0 {cload*cscale}

.tran 2p 80n 0 3p uic

.control
run
let vth = vddc/2
* --- running FULL: the last fall at CLKOUT before RSTB rises ---
meas tran trs when v(rstb)=$&vth fall=1
meas tran tlast when v(clkout)=$&vth fall=last from=3n to=5n
let deadclk_run_stop_cycles = (tlast - trs)/pf
* --- FULL stopped high ---
meas tran trh when v(rstb)=$&vth fall=2
meas tran tclrd when v(xm.clrd)=$&vth rise=1 td=6n
meas tran tfh when v(clkout)=$&vth fall=1 td=8.5n
let deadclk_clrd_ns = 1e9*(tclrd - trh)
let deadclk_high_fall_ns = 1e9*(tfh - trh)
meas tran tbh when v(rstb)=$&vth rise=3
meas tran tnh when v(clkout)=$&vth rise=1 td=41n
meas tran pnh trig v(clkout) val=$&vth rise=2 td=41n targ v(clkout) val=$&vth rise=3 td=41n
let deadclk_high_next_cycles = (tnh - tbh)/ph
let deadclk_high_next_period_ps = 1e12*pnh
* --- HALF stopped low ---
meas tran trl when v(rstb)=$&vth fall=3
meas tran tel when v(xm.en_h)=$&vth fall=1 td=45n
let deadclk_low_clear_ns = 1e9*(tel - trl)
meas tran tbl when v(rstb)=$&vth rise=4
meas tran tnl when v(clkout)=$&vth rise=1 td=77n
meas tran pnl trig v(clkout) val=$&vth rise=2 td=77n targ v(clkout) val=$&vth rise=3 td=77n
let deadclk_low_next_cycles = (tnl - tbl)/pf
let deadclk_low_next_period_ps = 1e12*pnl
* --- shortest pulse at CLKOUT from ts on ---
let ts = 0.5n
let s = v(clkout) gt vth
let n = length(s)
let tt = time[1,n-1]
let ds = abs(s[1,n-1] - s[0,n-2]) * (tt gt ts)
let nc = floor(mean(ds)*(n-1) + 0.5)
let deadclk_min_pulse_ps = 1e6
let tprev = 0
let k = 1
while k <= nc
  meas tran dtc trig at=$&ts targ v(clkout) val=$&vth cross=$&k td=$&ts
  if k gt 1
    if (dtc - tprev)*1e12 lt deadclk_min_pulse_ps
      let deadclk_min_pulse_ps = (dtc - tprev)*1e12
    end
  end
  let tprev = dtc
  let k = k + 1
end
let deadclk_crossings = nc
print deadclk_run_stop_cycles deadclk_clrd_ns
print deadclk_high_fall_ns deadclk_high_next_cycles deadclk_high_next_period_ps
print deadclk_low_clear_ns deadclk_low_next_cycles deadclk_low_next_period_ps
print deadclk_min_pulse_ps deadclk_crossings
.endc
.end
