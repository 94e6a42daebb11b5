* pfd_pulses: the phase detector's output pulses against the offset between REF and FB.
* REF and FB: 250 MHz, rail to rail, 20 ps edges (ideal pulse sources). Each output carries
* cw_block (the wire of the level above) and a 5-fin inverter, as large as the pump's steering
* gates on one input (cp schematic). One transient per offset, from the operating point (which
* may leave both flip-flops set: the first cycle carries the start); the second cycle, from
* 4.5 ns, is measured.
* Printed, for FB lagging REF by dt = 0, 10, 50, 500 ps and leading by the same (names _mNN),
* and lagging by 2 and 5 ps (the transfer near zero offset, where a locked loop sits):
*   up_width_ps_NN, dn_width_ps_NN: UP and DN high time (50 % to 50 %)
*   updn_ps_NN: UP width minus DN width (the charge the pump sees; ideally dt)
* and at zero offset:
*   reset_pulse_ps: both UP and DN high (the later rise to the earlier fall), the reset pulse
*   up_cross_v_rise, up_cross_v_fall, dn_cross_v_rise, dn_cross_v_fall: the level at which
*     UP meets UPB (DN meets DNB) on UP's rising and falling edge
*   pfd_power_uw: supply power at 250 MHz over one reference cycle
* RST: held high over two cycles with REF leading FB by 500 ps, then released while REF and FB
* are both high:
*   rst_up_max_mv, rst_dn_max_mv: the highest UP and DN while RST is high
*   release_up_max_mv, release_dn_max_mv: the highest UP and DN from the release to the next
*     REF edge (no edge, no pulse)
*   release_updn_ps: UP width minus DN width on the first cycle after the release (500 ps)
.include header.spice
.include cells.spice

VDDP vddp 0 {vdd}
VREFS ref 0 pulse(0 {vdd} 1n 20p 20p 1.98n 4n)
VFBS fb 0 pulse(0 {vdd} 1n 20p 20p 1.98n 4n)
VRSTS rst 0 pulse(0 0 1n 20p 20p 1n 100n)
xp vddp 0 ref fb rst up upb dn dnb pfd
CWup up 0 {cw_block*wire*cscale}
CWupb upb 0 {cw_block*wire*cscale}
CWdn dn 0 {cw_block*wire*cscale}
CWdnb dnb 0 {cw_block*wire*cscale}
* the pump's gates: 2 n + 3 p fins on each output
NL1n lu1 up 0 0 nmos_lvt l=20n nfin=2
NL1p lu1 up vddp vddp pmos_lvt l=20n nfin=3
NL2n lu2 upb 0 0 nmos_lvt l=20n nfin=2
NL2p lu2 upb vddp vddp pmos_lvt l=20n nfin=3
NL3n lu3 dn 0 0 nmos_lvt l=20n nfin=2
NL3p lu3 dn vddp vddp pmos_lvt l=20n nfin=3
NL4n lu4 dnb 0 0 nmos_lvt l=20n nfin=2
NL4p lu4 dnb vddp vddp pmos_lvt l=20n nfin=3
* a node that carries VDD's value for the control block
VSUP vsup 0 {vdd}
* chgtol: the default charge tolerance (1e-14 C) is about a hundred times a 7-nm node's charge
.option method=gear chgtol=1e-18

.control
op
* vectors belong to a plot: keep VDD and its half as variables across the transients
let vd0 = v(vsup)
let vh0 = vd0/2
set vd = "$&vd0"
set vh = "$&vh0"
* ---- offsets: FB starts dt after REF; the second cycle's edges are at 5 ns (+dt).
* First loop: FB lags by d ps (names _d); second loop: FB leads by d ps (names _md).
foreach d 0 2 5 10 50 500
  let tfb = 1n + $d*1e-12
  alter @VFBS[pulse] = [ 0 $vd $&tfb 20p 20p 1.98n 4n ]
  tran 1p 9.5n
  meas tran tupr when v(up)=$vh rise=1 from=4.5n
  meas tran tupf when v(up)=$vh fall=1 from=4.5n
  meas tran tdnr when v(dn)=$vh rise=1 from=4.5n
  meas tran tdnf when v(dn)=$vh fall=1 from=4.5n
  let upw = (tupf - tupr)*1e12
  let dnw = (tdnf - tdnr)*1e12
  let dud = upw - dnw
  echo "up_width_ps_$d = $&upw"
  echo "dn_width_ps_$d = $&dnw"
  echo "updn_ps_$d = $&dud"
  if $d = 0
    let r1 = tupr
    if tdnr > tupr
      let r1 = tdnr
    end
    let f1 = tupf
    if tdnf < tupf
      let f1 = tdnf
    end
    let rp = (f1 - r1)*1e12
    echo "reset_pulse_ps = $&rp"
    meas tran txur when v(up)=v(upb) cross=1 from=4.5n
    meas tran txuf when v(up)=v(upb) cross=2 from=4.5n
    meas tran txdr when v(dn)=v(dnb) cross=1 from=4.5n
    meas tran txdf when v(dn)=v(dnb) cross=2 from=4.5n
    meas tran vxur find v(up) at=txur
    meas tran vxuf find v(up) at=txuf
    meas tran vxdr find v(dn) at=txdr
    meas tran vxdf find v(dn) at=txdf
    echo "up_cross_v_rise = $&vxur"
    echo "up_cross_v_fall = $&vxuf"
    echo "dn_cross_v_rise = $&vxdr"
    echo "dn_cross_v_fall = $&vxdf"
    meas tran iavg avg i(VDDP) from=4.5n to=8.5n
    let pw = -iavg*$vd*1e6
    echo "pfd_power_uw = $&pw"
  end
end
foreach d 10 50 500
  let tfb = 1n - $d*1e-12
  alter @VFBS[pulse] = [ 0 $vd $&tfb 20p 20p 1.98n 4n ]
  tran 1p 9.5n
  meas tran tupr when v(up)=$vh rise=1 from=4.5n
  meas tran tupf when v(up)=$vh fall=1 from=4.5n
  meas tran tdnr when v(dn)=$vh rise=1 from=4.5n
  meas tran tdnf when v(dn)=$vh fall=1 from=4.5n
  let upw = (tupf - tupr)*1e12
  let dnw = (tdnf - tdnr)*1e12
  let dud = upw - dnw
  echo "up_width_ps_m$d = $&upw"
  echo "dn_width_ps_m$d = $&dnw"
  echo "updn_ps_m$d = $&dud"
end
* ---- RST: high from 4.6 ns to 13.6 ns, over the REF edges at 5 and 9 ns and the FB edges at
* 5.5 and 9.5 ns; released while both REF and FB are high (after their edges at 13 and 13.5 ns),
* so that nothing may rise before REF's edge at 17 ns; FB follows at 17.5 ns.
alter @VFBS[pulse] = [ 0 $vd 1.5n 20p 20p 1.98n 4n ]
alter @VRSTS[pulse] = [ 0 $vd 4.6n 20p 20p 8.98n 100n ]
tran 1p 19n
meas tran rupmax max v(up) from=4.7n to=13.6n
meas tran rdnmax max v(dn) from=4.7n to=13.6n
meas tran relumax max v(up) from=13.65n to=16.9n
meas tran reldmax max v(dn) from=13.65n to=16.9n
meas tran trr when v(up)=$vh rise=1 from=16.9n
meas tran trf when v(up)=$vh fall=1 from=16.9n
meas tran tdr when v(dn)=$vh rise=1 from=16.9n
meas tran tdf when v(dn)=$vh fall=1 from=16.9n
let rum = rupmax*1e3
let rdm = rdnmax*1e3
let rlu = relumax*1e3
let rld = reldmax*1e3
let rud = ((trf - trr) - (tdf - tdr))*1e12
echo "rst_up_max_mv = $&rum"
echo "rst_dn_max_mv = $&rdm"
echo "release_up_max_mv = $&rlu"
echo "release_dn_max_mv = $&rld"
echo "release_updn_ps = $&rud"
.endc
.end
