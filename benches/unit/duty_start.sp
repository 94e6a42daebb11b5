* ------------------------------------------------------------------------------------------
* duty_start.sp  Duty sensor parked, then enabled
* ------------------------------------------------------------------------------------------
.include header.spice
.include cells.spice

* The sensor starts parked (EN low) from its operating point. CLK is still until 30 ns, then
* runs at 6 GHz and 60 % through outbuf (the slowest start: X falls towards M the least fast);
* CK runs at 250 MHz throughout. EN rises at 60 ns. Prints the supply current while parked,
* with CLK still and running, Q's highest level while parked, the time from EN's rise to
* Q's first low (X has fallen to M) and M's distance from VDD/2 over the last two REF cycles.
VDDB vddb 0 {vdd}
VDDS vdds 0 {vdd}
VIN in 0 pulse(0 {vdd} 30n 10p 10p 90p 166.6667p)
xb vddb 0 in clk outbuf
Cload clk 0 {cload*cscale}
Cwclk clk 0 {cw_block*wire*cscale}
VEN en 0 pwl(0 0 60n 0 60.02n {vdd})
Cwen en 0 {cw_block*wire*cscale}
VCK ck 0 pulse(0 {vdd} 0.99n 20p 20p 1.98n 4n)
Cwck ck 0 {cw_block*wire*cscale}
Cwq q 0 {cw_block*wire*cscale}
* CH low: the comparator unchopped
VCH ch 0 0
xs vdds 0 clk ck en ch q duty
* VDD's value for the control block
VSUP vsup 0 {vdd}
* abstol 100 pA: EN's and CK's sources drive gates alone
.option method=gear abstol=1e-10

.control
op
let vd0 = v(vsup)
let vh0 = vd0/2
set vd = "$&vd0"
set vh = "$&vh0"
tran 1p 541n 0 3p
meas tran istill avg i(VDDS) from=10n to=30n
meas tran irun avg i(VDDS) from=31n to=59n
meas tran qpark max v(q) from=1n to=60n
meas tran xpark find v(xs.x) at=59n
meas tran tq0 when v(q)=$vh fall=1 from=61n
meas tran mend avg v(xs.m) from=532.99n to=540.99n
let still = -istill*$vd*1e9
let park = -irun*$vd*1e6
let qmv = qpark*1e3
let xmv = xpark*1e3
let start = (tq0 - 60e-9)*1e9
let moff = (mend - $vh)*1e3
echo "parked_still_nw = $&still"
echo "parked_clk_uw = $&park"
echo "parked_q_max_mv = $&qmv"
echo "parked_x_mv = $&xmv"
echo "start_ns = $&start"
echo "m_offset_mv = $&moff"
.endc
.end
