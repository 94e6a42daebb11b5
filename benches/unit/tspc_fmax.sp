* tspc_fmax: the highest HALF at which the feedback divider (three div23 cells) still divides
* exactly, at M = 8 (DIV = 0) and M = 12 (DIV = 4).
* HALF: ideal pulse source, rail to rail, 20 ps edges (pulse width at least 10 ps), 50 % duty.
* FB carries cw_block and a 2-fin inverter on its own supply (the pfd's FB input). Each run
* starts from uic with all nodes at 0 V and VDD ramped in 50 ps; FB's rising edges (at VDD/2,
* interpolated) are found after a start window of 3 M HALF cycles, and each interval between
* later rising edges, times the HALF frequency, is one measured M; a frequency passes when at
* least 3 intervals are found and each is within 0.02 of M. 40 steps a HALF cycle.
* Printed:
*   tspc_fmax_ghz_m8, tspc_fmax_ghz_m12: the highest HALF of the list 4.7, 6.4, 9, 12 GHz up
*     to which every listed frequency passes; 4.7 GHz is about the fastest HALF at tt and
*     6.4 GHz at ff_cold (architecture, "Frequency plan"); 0 if 4.7 GHz fails. The list ends
*     at 12 GHz: a 12 means at least 12 GHz.
* The deck reads v(xt.c3), a net of spice/tspc.spice, so that it fails unless it runs the
* project's tspc level.
.include header.spice
.include cells.spice

VDDT vddt 0 pwl(0 0 50p {vdd})
VHALF half 0 pulse(0 {vdd} 100p 20p 20p 146.67p 333.33p)
VD0 div0 0 0
VD1 div1 0 0
VD2 div2 0 0
xt vddt 0 half div0 div1 div2 fb tspc
CWfb fb 0 {cw_block*wire*cscale}
NLfn lfb fb 0 0 nmos_rvt l=20n nfin=2
VDDL vddl 0 {vdd}
NLfp lfb fb vddl vddl pmos_rvt l=20n nfin=2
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
* ---------------- highest HALF for M = 8 and M = 12
foreach dv 0 4
  if $dv = 4
    alter @VD2[dc] = $vd
  else
    alter @VD2[dc] = 0
  end
  alter @VD0[dc] = 0
  alter @VD1[dc] = 0
  set ok = 1
  set fmaxs = 0
  foreach f 4.7e9 6.4e9 9e9 12e9
    if $ok = 1
      let th = 1/$f
      let pw = th/2 - 20p
      if pw lt 10p
        let pw = 10p
      end
      alter @VHALF[pulse] = [ 0 $vd 100p 20p 20p $&pw $&th ]
      let tstop = 100e-12 + 7.2*(8 + $dv)*th
      let tstep = th/40
      tran $&tstep $&tstop uic
      meas tran c3max max v(xt.c3)
      let mexp = 8 + $dv
      let tskip = 100e-12 + 3*(8 + $dv)/$f
      let s = v(fb)
      let tt = time
      let n = length(s)
      let i = 1
      while tt[i] le tskip
        let i = i + 1
      end
      let nr = 0
      let tp = 0
      let nbad = 0
      while i < n
        if tt[i] gt tskip
          if (s[i] ge $vh) and (s[i-1] lt $vh)
            let nr = nr + 1
            let tc = tt[i-1] + ($vh - s[i-1])*(tt[i]-tt[i-1])/(s[i]-s[i-1])
            if nr ge 2
              let mi = (tc - tp)*$f
              if abs(mi - mexp) gt 0.02
                let nbad = nbad + 1
              end
            end
            let tp = tc
          end
        end
        let i = i + 1
      end
      if (nr ge 4) and (nbad = 0)
        set fmaxs = $f
      else
        set ok = 0
      end
    end
  end
  let fm = $fmaxs/1e9
  if $dv = 4
    echo "tspc_fmax_ghz_m12 = $&fm"
  else
    echo "tspc_fmax_ghz_m8 = $&fm"
  end
end
.endc
.end
