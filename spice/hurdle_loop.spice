* ------------------------------------------------------------------------------------------
* hurdle_loop.spice  Hurdle core without its output multiplexer and buffer
* ------------------------------------------------------------------------------------------
* The loop bench's step and preparation runs. The devices and node names of hurdle_core,
* less clkmux, outbuf and the nets that only they use. The multiplexer's gates on REF, FULL
* and HALF stay as capacitors cmux_ref, cmux_full and cmux_half, which the bench measures at
* its corner as the charge that a rising edge draws from each input, over VDD.
.subckt hurdle_loop VDD VSS REF BT0 BT1 BT2 BT3 BT4 BT5 BT6 BT7 BT8 BT9 BT10 BT11 BT12 BT13 BT14 DIV0 DIV1 DIV2 ICP0 ICP1 ICP2 PFDRST PRESET FREEZE FB UPMON DNMON SLIP
* phase detector: REF against the divided output FB; PFDRST holds it in reset
xpfd VDD VSS REF FB PFDRST UP UPB DN DNB pfd
* charge pump with its bias; the bias is always enabled (EN tied to VDD)
xcp VDD VSS UP UPB DN DNB FREEZE PRESET ICP0 ICP1 ICP2 IBIAS VREF VCTRL cp
xbias VDD VSS VDD IBIAS VREF bias
xlpf VCTRL VSS lpf
* oscillator and the injection-locked divide-by-two: INJ0 <- P0, INJ1 <- P2, INJ2 <- P1
xvco VDD VSS VCTRL BT0 BT1 BT2 BT3 BT4 BT5 BT6 BT7 BT8 BT9 BT10 BT11 BT12 BT13 BT14 P0 P1 P2 FULL vco
xilfd VDD VSS VCTRL BT0 BT1 BT2 BT3 BT4 BT5 BT6 BT7 BT8 BT9 BT10 BT11 BT12 BT13 BT14 P0 P2 P1 HALF ilfd
* slip detector on the divider, and the TSPC divider by M = 8 + DIV
xslip VDD VSS FULL HALF SLIP slipdet
xtspc VDD VSS HALF DIV0 DIV1 DIV2 FB tspc
* the multiplexer's input load, in place of its gates
CMUX_REF REF VSS {cmux_ref}
CMUX_FULL FULL VSS {cmux_full}
CMUX_HALF HALF VSS {cmux_half}
* monitor buffers, UP -> UPMB -> UPMON and DN -> DNMB -> DNMON
* 1 fin: the first inverter adds about 0.1 fF to UP, small beside the pump's steering gates
NupmA UPMB UP VSS VSS nmos_rvt l=20n nfin=1 m=1
* 1 fin: as NupmA, so that UPMB switches near mid-rail
NupmB UPMB UP VDD VDD pmos_rvt l=20n nfin=1 m=1
* 2 fins: drives UPMON's 2 fF of wire to the logic in about 10 ps
NupmC UPMON UPMB VSS VSS nmos_rvt l=20n nfin=2 m=1
* 2 fins: as NupmC
NupmD UPMON UPMB VDD VDD pmos_rvt l=20n nfin=2 m=1
* 1 fin: DN's copy of NupmA, so that UP and DN see the same load
NdnmA DNMB DN VSS VSS nmos_rvt l=20n nfin=1 m=1
* 1 fin: as NupmB
NdnmB DNMB DN VDD VDD pmos_rvt l=20n nfin=1 m=1
* 2 fins: as NupmC, for DNMON
NdnmC DNMON DNMB VSS VSS nmos_rvt l=20n nfin=2 m=1
* 2 fins: as NupmD
NdnmD DNMON DNMB VDD VDD pmos_rvt l=20n nfin=2 m=1
* wire loads between blocks (UPMB and DNMB are short: the local load)
CW_UP UP VSS {cw_block*wire*cscale}
CW_UPB UPB VSS {cw_block*wire*cscale}
CW_DN DN VSS {cw_block*wire*cscale}
CW_DNB DNB VSS {cw_block*wire*cscale}
CW_VCTRL VCTRL VSS {cw_block*wire*cscale}
CW_IBIAS IBIAS VSS {cw_block*wire*cscale}
CW_VREF VREF VSS {cw_block*wire*cscale}
CW_P0 P0 VSS {cw_block*wire*cscale}
CW_P1 P1 VSS {cw_block*wire*cscale}
CW_P2 P2 VSS {cw_block*wire*cscale}
CW_FULL FULL VSS {cw_block*wire*cscale}
CW_HALF HALF VSS {cw_block*wire*cscale}
CW_UPMB UPMB VSS {cw_local*wire*cscale}
CW_DNMB DNMB VSS {cw_local*wire*cscale}
CW_REF REF VSS {cw_block*wire*cscale}
CW_BT0 BT0 VSS {cw_block*wire*cscale}
CW_BT1 BT1 VSS {cw_block*wire*cscale}
CW_BT2 BT2 VSS {cw_block*wire*cscale}
CW_BT3 BT3 VSS {cw_block*wire*cscale}
CW_BT4 BT4 VSS {cw_block*wire*cscale}
CW_BT5 BT5 VSS {cw_block*wire*cscale}
CW_BT6 BT6 VSS {cw_block*wire*cscale}
CW_BT7 BT7 VSS {cw_block*wire*cscale}
CW_BT8 BT8 VSS {cw_block*wire*cscale}
CW_BT9 BT9 VSS {cw_block*wire*cscale}
CW_BT10 BT10 VSS {cw_block*wire*cscale}
CW_BT11 BT11 VSS {cw_block*wire*cscale}
CW_BT12 BT12 VSS {cw_block*wire*cscale}
CW_BT13 BT13 VSS {cw_block*wire*cscale}
CW_BT14 BT14 VSS {cw_block*wire*cscale}
CW_DIV0 DIV0 VSS {cw_block*wire*cscale}
CW_DIV1 DIV1 VSS {cw_block*wire*cscale}
CW_DIV2 DIV2 VSS {cw_block*wire*cscale}
CW_ICP0 ICP0 VSS {cw_block*wire*cscale}
CW_ICP1 ICP1 VSS {cw_block*wire*cscale}
CW_ICP2 ICP2 VSS {cw_block*wire*cscale}
CW_PFDRST PFDRST VSS {cw_block*wire*cscale}
CW_PRESET PRESET VSS {cw_block*wire*cscale}
CW_FREEZE FREEZE VSS {cw_block*wire*cscale}
CW_FB FB VSS {cw_block*wire*cscale}
CW_UPMON UPMON VSS {cw_block*wire*cscale}
CW_DNMON DNMON VSS {cw_block*wire*cscale}
CW_SLIP SLIP VSS {cw_block*wire*cscale}
.ends hurdle_loop
