* bias_start: the bias block's start, its IBIAS and VREF, and the preset of the loop filter.
* Every node starts at 0 (uic); VDD and EN rise together in 1 ns. IBIAS feeds the pump
* (code 3), VREF its PRESET switch. The pump is held as in the band search (FREEZE high, UP
* and DN low). At 200 ns PRESET rises and the switch ties VCTRL, still at 0, to VREF. At 800 ns
* EN falls and at 1000 ns it rises again: the start leg must restart the bias from its off state.
* Printed:
*   start_ns       time for IBIAS to reach 90 % of its value at 790 ns, from t = 0
*   ibias_ua       IBIAS at 790 ns, and ibias_190_ua at 190 ns
*   vref_v and vref_err_mv (VREF - VDD/2) at 190 ns, before the preset loads VREF
*   vctrl_err_mv_16ns    |VCTRL - VREF(190 ns)| 16 ns after PRESET rose
*   vctrl_preset_ns      time after PRESET until VCTRL stays within 1 % of VDD of VREF(190 ns)
*   vc1_preset_ns        the same for the filter's C1 node VC1 (set by R1 C1 = 100 ns)
*   ibias_off_na, vref_off_v   IBIAS and VREF at 990 ns, EN low (PRESET still ties VREF to
*                  the filter, which the 1-fin NoffV discharges slowly)
*   restart_ns     time after EN rose again for IBIAS to reach 90 % of its 790 ns value
*   ibias_restart_ua     IBIAS at 1290 ns
.include header.spice
.include cells.spice

VDD vdd 0 pwl(0 0 1n {vdd})
VSUP vsup 0 {vdd}
ven en 0 pwl(0 0 1n {vdd} 800n {vdd} 801n 0 1000n 0 1001n {vdd})
vpre pre 0 pwl(0 0 200n 0 200.02n {vdd})
xb vdd 0 en ibx vref bias
vib ibx ibias 0
* pump: UP, DN low; UPB, DNB, FREEZE high; code 3
xc vdd 0 0 vdd 0 vdd vdd pre vdd vdd 0 ibias vref vctrl cp
xl vctrl 0 lpf
* max step 20 ps: with 50 ps ngspice stopped at EN's second rising edge (timestep too small)
.option method=gear
.tran 20p 1300n 0 20p uic

.control
run
let vdv = v(vsup)[0]
meas tran ib190 find i(vib) at=190n
meas tran ib790 find i(vib) at=790n
meas tran vr190 find v(vref) at=190n
let thr = 0.9*ib790
meas tran t90 when i(vib)=$&thr rise=1
let st = t90*1e9
let ibu = ib790*1e6
let ibu190 = ib190*1e6
let verr = (vr190 - vdv/2)*1e3
echo "start_ns = $&st"
echo "ibias_ua = $&ibu"
echo "ibias_190_ua = $&ibu190"
echo "vref_v = $&vr190"
echo "vref_err_mv = $&verr"
let lim = 0.01*vdv
let errc = abs(v(vctrl) - vr190)
let err1 = abs(v(xl.vc1) - vr190)
meas tran ec16 find errc at=216n
let ec16m = ec16*1e3
echo "vctrl_err_mv_16ns = $&ec16m"
meas tran tc when errc=$&lim fall=last from=200n to=800n
meas tran tv when err1=$&lim fall=last from=200n to=800n
let tcn = tc*1e9 - 200
let tvn = tv*1e9 - 200
echo "vctrl_preset_ns = $&tcn"
echo "vc1_preset_ns = $&tvn"
meas tran iboff find i(vib) at=990n
meas tran vroff find v(vref) at=990n
let iboffn = iboff*1e9
echo "ibias_off_na = $&iboffn"
echo "vref_off_v = $&vroff"
meas tran tr90 when i(vib)=$&thr rise=1 td=1000n
let rst = tr90*1e9 - 1000
echo "restart_ns = $&rst"
meas tran ib1290 find i(vib) at=1290n
let ibr = ib1290*1e6
echo "ibias_restart_ua = $&ibr"
.endc
.end
