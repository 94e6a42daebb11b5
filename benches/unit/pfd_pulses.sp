* ------------------------------------------------------------------------------------------
* pfd_pulses.sp  Phase detector: output pulses against REF-FB offset
* ------------------------------------------------------------------------------------------
.include header.spice
.include cells.spice

VDDP vddp 0 {vdd}
VDDC vddc 0 {vdd}

* REF and FB from clock drivers, 250 MHz
VREFS refin 0 pulse(0 {vdd} 1n 20p 20p 1.98n 4n)
VFBS fbin 0 pulse(0 {vdd} 1n 20p 20p 1.98n 4n)
xdref vddc 0 refin ref clkdrv
xdfb vddc 0 fbin fb clkdrv

* phase detector, RST a level
VRSTS rst 0 pulse(0 0 1n 20p 20p 1n 100n)
xp vddp 0 ref fb rst up upb dn dnb pfd

* output loads: wire and the pump's steering gates
CWup up 0 {cw_block*wire*cscale}
CWupb upb 0 {cw_block*wire*cscale}
CWdn dn 0 {cw_block*wire*cscale}
CWdnb dnb 0 {cw_block*wire*cscale}
* 2 n + 3 p fins on each output: the pump's steering gates (cp schematic)
NL1n lu1 up 0 0 nmos_lvt l=20n nfin=2
NL1p lu1 up vddp vddp pmos_lvt l=20n nfin=3
NL2n lu2 upb 0 0 nmos_lvt l=20n nfin=2
NL2p lu2 upb vddp vddp pmos_lvt l=20n nfin=3
NL3n lu3 dn 0 0 nmos_lvt l=20n nfin=2
NL3p lu3 dn vddp vddp pmos_lvt l=20n nfin=3
NL4n lu4 dnb 0 0 nmos_lvt l=20n nfin=2
NL4p lu4 dnb vddp vddp pmos_lvt l=20n nfin=3
* VDD's value for the control block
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
* offsets, FB lagging by d ps (names _d), then leading (names _md)
* The operating point may leave both flip-flops set, so the first cycle carries the start:
* the second cycle, from 4.5 ns, is measured.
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
* RST: high from 4.6 ns to 13.6 ns, over the REF edges at 5 and 9 ns and the FB edges at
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
