* cp_static: static figures of the charge pump with its bias (operating points).
* - up current (UP on, DN off) and down current (DN on, UP off) into VCTRL, VCTRL held by a
*   source at 0.2, 0.5 and 0.8 VDD, at the nominal code 3, and their mismatch
*   100 |Iup - Idn| / ((Iup + Idn)/2), with the largest of the three;
* - the same mismatch at the window's ends at codes 0 and 7 (largest printed);
* - up and down current at each ICP code at 0.5 VDD;
* - FREEZE high with UP or DN on: the current into VCTRL;
* - PRESET high: the resistance of the preset switch from VCTRL to VREF, VREF held by a source
*   at VDD/2 and VCTRL 5 mV above it;
* - supply power of the pump and of the bias, code 3, VCTRL at 0.5 VDD, no pulse.
* IBIAS comes from the bias block; the pump's VREF pin is driven by a source here (the bias's
* own VREF output is loaded by nothing), so that the switch is measured alone.
.include header.spice
.include cells.spice

* supply of the bias, of the pump, and a node that carries VDD's value for the control block
VDDB vddb 0 {vdd}
VDDC vddc 0 {vdd}
VSUP vsup 0 {vdd}
xb vddb 0 vddb ibias vrefb bias
xc vddc 0 up upb dn dnb frz pre i0 i1 i2 ibias vref vctrl cp
vvref vref 0 {vdd/2}
vctl vctrl 0 {vdd/2}
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
vfrz frz 0 0
vpre pre 0 0
* code 3 (ICP0 = ICP1 = 1, ICP2 = 0), the nominal
vi0 i0 0 {vdd}
vi1 i1 0 {vdd}
vi2 i2 0 0

.control
op
let vdv = v(vsup)
set vd = "$&vdv"
* power at code 3, VCTRL at 0.5 VDD, both currents steered to the dump node
let pc = -i(vddc)*v(vsup)*1e6
let pb = -i(vddb)*v(vsup)*1e6
let pt = pc + pb
echo "cp_power_uw = $&pc"
echo "bias_power_uw = $&pb"
echo "cp_bias_power_uw = $&pt"

* up and down currents across the window, code 3
foreach t 2 5 8
  let vc = $t*0.1*$vd
  set vcs = "$&vc"
  alter vctl dc = $vcs
  alter vup dc = $vd
  alter vupb dc = 0
  op
  let iu = i(vctl)*1e6
  set iu$t = "$&iu"
  alter vup dc = 0
  alter vupb dc = $vd
  alter vdn dc = $vd
  alter vdnb dc = 0
  op
  let id = -i(vctl)*1e6
  set id$t = "$&id"
  alter vdn dc = 0
  alter vdnb dc = $vd
end
let m2 = 100*abs(($iu2) - ($id2))/((($iu2) + ($id2))/2)
let m5 = 100*abs(($iu5) - ($id5))/((($iu5) + ($id5))/2)
let m8 = 100*abs(($iu8) - ($id8))/((($iu8) + ($id8))/2)
echo "iup_ua_0p2 = $iu2"
echo "idn_ua_0p2 = $id2"
echo "mismatch_pct_0p2 = $&m2"
echo "iup_ua_0p5 = $iu5"
echo "idn_ua_0p5 = $id5"
echo "mismatch_pct_0p5 = $&m5"
echo "iup_ua_0p8 = $iu8"
echo "idn_ua_0p8 = $id8"
echo "mismatch_pct_0p8 = $&m8"
compose mall values $&m2 $&m5 $&m8
let mmax = vecmax(mall)
echo "mismatch_pct_max = $&mmax"

* the window's ends at codes 0 and 7
foreach c 0 7
  let b = floor(($c + 1)/8)*$vd
  set bs = "$&b"
  alter vi0 dc = $bs
  alter vi1 dc = $bs
  alter vi2 dc = $bs
  foreach t 2 8
    let vc = $t*0.1*$vd
    set vcs = "$&vc"
    alter vctl dc = $vcs
    alter vup dc = $vd
    alter vupb dc = 0
    op
    let iu = i(vctl)*1e6
    set ju$c$t = "$&iu"
    alter vup dc = 0
    alter vupb dc = $vd
    alter vdn dc = $vd
    alter vdnb dc = 0
    op
    let id = -i(vctl)*1e6
    set jd$c$t = "$&id"
    alter vdn dc = 0
    alter vdnb dc = $vd
  end
end
let n02 = 100*abs(($ju02) - ($jd02))/((($ju02) + ($jd02))/2)
let n08 = 100*abs(($ju08) - ($jd08))/((($ju08) + ($jd08))/2)
let n72 = 100*abs(($ju72) - ($jd72))/((($ju72) + ($jd72))/2)
let n78 = 100*abs(($ju78) - ($jd78))/((($ju78) + ($jd78))/2)
echo "mismatch_pct_code0_0p2 = $&n02"
echo "mismatch_pct_code0_0p8 = $&n08"
echo "mismatch_pct_code7_0p2 = $&n72"
echo "mismatch_pct_code7_0p8 = $&n78"
compose nall values $&n02 $&n08 $&n72 $&n78
let nmax = vecmax(nall)
echo "mismatch_pct_max_codes_0_7 = $&nmax"

* current at each code, VCTRL at 0.5 VDD
let vc = 0.5*$vd
set vcs = "$&vc"
alter vctl dc = $vcs
foreach c 0 1 2 3 4 5 6 7
  let b0 = ($c - 2*floor($c/2))*$vd
  let b1 = (floor($c/2) - 2*floor($c/4))*$vd
  let b2 = floor($c/4)*$vd
  set s0 = "$&b0"
  set s1 = "$&b1"
  set s2 = "$&b2"
  alter vi0 dc = $s0
  alter vi1 dc = $s1
  alter vi2 dc = $s2
  alter vup dc = $vd
  alter vupb dc = 0
  op
  let iu = i(vctl)*1e6
  set ku = "$&iu"
  alter vup dc = 0
  alter vupb dc = $vd
  alter vdn dc = $vd
  alter vdnb dc = 0
  op
  let id = -i(vctl)*1e6
  echo "icp_up_ua_code$c = $ku"
  echo "icp_dn_ua_code$c = $&id"
  alter vdn dc = 0
  alter vdnb dc = $vd
end

* FREEZE high: UP on, then DN on; code 3; current into VCTRL in nA
alter vi0 dc = $vd
alter vi1 dc = $vd
alter vi2 dc = 0
alter vfrz dc = $vd
alter vup dc = $vd
alter vupb dc = 0
op
let fu = i(vctl)*1e9
echo "freeze_up_na = $&fu"
alter vup dc = 0
alter vupb dc = $vd
alter vdn dc = $vd
alter vdnb dc = 0
op
let fd = i(vctl)*1e9
echo "freeze_dn_na = $&fd"
alter vdn dc = 0
alter vdnb dc = $vd

* PRESET high (with FREEZE, as in the band search): switch resistance at VDD/2
let vc = 0.5*$vd + 0.005
set vcs = "$&vc"
alter vctl dc = $vcs
alter vpre dc = $vd
op
let rp = 0.005/(-i(vctl))
echo "preset_ohm = $&rp"
.endc
.end
