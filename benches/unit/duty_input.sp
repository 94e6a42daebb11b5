* ------------------------------------------------------------------------------------------
* duty_input.sp  Duty sensor's input stages against CLKOUT's duty cycle
* ------------------------------------------------------------------------------------------
.include header.spice
.include cells.spice

* outbuf drives cload and the sensor's CLK from an ideal 6 GHz source; EN high, CK low, so
* the comparator is idle. R1 takes B's area, so the sensor reads B's mean over VDD, while
* CLKOUT's duty cycle is defined at its VDD/2 crossings: their difference is the input
* stages' error.
VDDB vddb 0 {vdd}
VDDS vdds 0 {vdd}
VIN in 0 pulse(0 {vdd} 0.1n 10p 10p 73.333p 166.6667p)
xb vddb 0 in clk outbuf
Cload clk 0 {cload*cscale}
Cwclk clk 0 {cw_block*wire*cscale}
VEN en 0 {vdd}
VCK ck 0 0
Cwq q 0 {cw_block*wire*cscale}
* CH low: the comparator unchopped
VCH ch 0 0
xs vdds 0 clk ck en ch q duty
* VDD's value for the control block
VSUP vsup 0 {vdd}
* abstol 100 pA: EN's and CK's sources drive gates alone
.option method=gear abstol=1e-10
* X and M at VDD/2, where the running loop holds them: R1's current, and so B's levels
* through the drivers' resistance, are the loop's (X moves under 6 mV in 3.2 ns)
.ic v(xs.x)={vdd/2} v(xs.m)={vdd/2}

.control
op
let vd0 = v(vsup)
let vh0 = vd0/2
set vd = "$&vd0"
set vh = "$&vh0"
* source high time (50 % to 50 %) for 40, 50 and 60 %; 12 whole cycles from 1 ns are 2 ns
foreach d 40 50 60
  let pw = $d*1e-2*166.6667e-12 - 10e-12
  alter @VIN[pulse] = [ 0 $vd 0.1n 10p 10p $&pw 166.6667p ]
  tran 0.5p 3.2n 0 0.5p
  meas tran tr when v(clk)=$vh rise=1 from=1n
  let trv = tr
  set trs = "$&trv"
  meas tran tf when v(clk)=$vh fall=1 from=$trs
  meas tran bavg avg v(xs.b) from=1n to=3n
  let clkd = (tf - tr)/166.6667e-12*100
  let bd = bavg/$vd*100
  let dd = bd - clkd
  echo "clk_duty_pct_$d = $&clkd"
  echo "b_area_duty_pct_$d = $&bd"
  echo "input_error_pct_$d = $&dd"
end
.endc
.end
