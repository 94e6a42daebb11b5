* Behavioural view of bias: 10 uA into IBIAS and VREF = VDD/2 behind 100 ohm while EN is high.
.subckt bias VDD VSS EN IBIAS VREF
Bib VDD IBIAS I = 10e-6/rscale * (v(EN,VSS)>v(VDD,VSS)/2 ? 1 : 0)
Bvr vr VSS V = v(VDD,VSS)/2 * (v(EN,VSS)>v(VDD,VSS)/2 ? 1 : 0)
Rvr vr VREF 100
.ends bias
