* clkmux + outbuf, leaving a dead reference (design review DR-4) at one corner (unit bench).
* The core runs on REF (250 MHz). REF stops HIGH after its edge at 16.1 ns; at 20 ns the logic
* (its lost-reference response) raises CLRREF and moves the one-hot select from REF to HALF.
* REF returns at 26.1 ns, CLRREF falls at 27 ns and the select goes back to REF at 28 ns
* (an ordinary switch). REF then stops LOW after its falling edge at 40.1 ns, and at 44 ns
* CLRREF and the select to HALF come again.
* Printed: for each case the time from the CLRREF edge to the first rising edge of HALF at
* CLKOUT, in HALF cycles (deadref_high_half_cycles, deadref_low_half_cycles); the HALF period
* at CLKOUT after each (deadref_*_period_ps, 333.3 ps when CLKOUT follows HALF); and the
* shortest high or low pulse at CLKOUT from 11 ns to the end (deadref_min_pulse_ps).
* FULL (6 GHz) and HALF (3 GHz) run throughout: 50 % clocks through the bench driver (clkdrv).
* A measure that fails prints an error, and the runner fails the run on it.
.include header.spice
.include cells.spice
* abstol 100 pA: at the default 1 pA, runs here stopped with "timestep too small" on the
* branch current of a select source, whose only load is gates (pA of gate leakage).
.option method=gear abstol=1e-10
.param pf={1/6e9} ph={2/6e9} tedge=20p
.param tsh=20n tsl=44n tstop=46.5n
.csparam vddc={vdd}
.csparam ph={ph}
.csparam tsh={tsh}
.csparam tsl={tsl}
.csparam tstop={tstop}

vdm vddm 0 {vdd}
vdb vddb 0 {vdd}
vss VSS 0 0
* REF: 250 MHz, 20 ps edges; high from 16.1 ns to 24.05 ns (stopped high), back at 26.1 ns,
* low from 40.1 ns on (stopped low)
vref REFI 0 pwl(0 0
+ 0.10n 0 0.12n {vdd} 2.10n {vdd} 2.12n 0
+ 4.10n 0 4.12n {vdd} 6.10n {vdd} 6.12n 0
+ 8.10n 0 8.12n {vdd} 10.10n {vdd} 10.12n 0
+ 12.10n 0 12.12n {vdd} 14.10n {vdd} 14.12n 0
+ 16.10n 0 16.12n {vdd} 24.05n {vdd} 24.07n 0
+ 26.10n 0 26.12n {vdd} 28.10n {vdd} 28.12n 0
+ 30.10n 0 30.12n {vdd} 32.10n {vdd} 32.12n 0
+ 34.10n 0 34.12n {vdd} 36.10n {vdd} 36.12n 0
+ 38.10n 0 38.12n {vdd} 40.10n {vdd} 40.12n 0)
vfull FULLI 0 pulse(0 {vdd} 50p {tedge} {tedge} {pf/2-tedge} {pf})
vhalf HALFI 0 pulse(0 {vdd} 60p {tedge} {tedge} {ph/2-tedge} {ph})
vrstb RSTB 0 pwl(0 0 300p 0 320p {vdd})
vclr CLRREF 0 pwl(0 0 {tsh} 0 {tsh+20p} {vdd} 27n {vdd} 27.02n 0 {tsl} 0 {tsl+20p} {vdd})
vsr SELREF 0 pwl(0 {vdd} {tsh} {vdd} {tsh+20p} 0 28n 0 28.02n {vdd} {tsl} {vdd} {tsl+20p} 0)
vsh SELHALF 0 pwl(0 0 {tsh} 0 {tsh+20p} {vdd} 28n {vdd} 28.02n 0 {tsl} 0 {tsl+20p} {vdd})
vsf SELFULL 0 0

* clocks through the bench driver
vdk vddk 0 {vdd}
xdref vddk VSS REFI REF clkdrv
xdfull vddk VSS FULLI FULL clkdrv
xdhalf vddk VSS HALFI HALF clkdrv

xm vddm VSS REF FULL HALF SELREF SELFULL SELHALF CLRREF RSTB MO clkmux
xb vddb VSS MO CLKOUT outbuf
cwr REF 0 {cw_block*wire*cscale}
cwf FULL 0 {cw_block*wire*cscale}
cwh HALF 0 {cw_block*wire*cscale}
cwm MO 0 {cw_block*wire*cscale}
cwo CLKOUT 0 {cw_block*wire*cscale}
cld CLKOUT 0 {cload*cscale}

.tran 2p {tstop} uic

.control
run
let vth = vddc/2
* --- REF stopped high: CLRREF edge to the first rising edge at CLKOUT, then the period ---
meas tran dth trig at=$&tsh targ v(clkout) val=$&vth rise=1 td=$&tsh
meas tran pth trig v(clkout) val=$&vth rise=3 td=$&tsh targ v(clkout) val=$&vth rise=4 td=$&tsh
let deadref_high_half_cycles = dth/ph
let deadref_high_period_ps = 1e12*pth
* --- REF stopped low ---
meas tran dtl trig at=$&tsl targ v(clkout) val=$&vth rise=1 td=$&tsl
meas tran ptl trig v(clkout) val=$&vth rise=3 td=$&tsl targ v(clkout) val=$&vth rise=4 td=$&tsl
let deadref_low_half_cycles = dtl/ph
let deadref_low_period_ps = 1e12*ptl
* --- shortest pulse at CLKOUT from ts on (CLKOUT is low at ts, before the first REF pulse) ---
let ts = 11n
let s = v(clkout) gt vth
let n = length(s)
let tt = time[1,n-1]
let ds = abs(s[1,n-1] - s[0,n-2]) * (tt gt ts)
let nc = floor(mean(ds)*(n-1) + 0.5)
let deadref_min_pulse_ps = 1e6
let tprev = 0
let k = 1
while k <= nc
  meas tran dtc trig at=$&ts targ v(clkout) val=$&vth cross=$&k td=$&ts
  if k gt 1
    if (dtc - tprev)*1e12 lt deadref_min_pulse_ps
      let deadref_min_pulse_ps = (dtc - tprev)*1e12
    end
  end
  let tprev = dtc
  let k = k + 1
end
let deadref_crossings = nc
print deadref_high_half_cycles deadref_high_period_ps
print deadref_low_half_cycles deadref_low_period_ps
print deadref_min_pulse_ps deadref_crossings
.endc
.end
