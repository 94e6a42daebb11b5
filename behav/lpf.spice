* Behavioural view of lpf: the same ideal elements as the schematic (R1 10 k, C1 10 p in
* series to VSS through VC1, C2 0.5 p across), times rscale and cscale.
.subckt lpf VCTRL VSS
R1 VCTRL VC1 {10k*rscale}
C1 VC1 VSS {10p*cscale}
C2 VCTRL VSS {0.5p*cscale}
.ends lpf
