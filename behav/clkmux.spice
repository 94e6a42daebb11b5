* Behavioural view of clkmux: OUT follows the selected input while RSTB is high; CLRREF
* drops REF. No synchronisers, so it can glitch: a stand-in for loop runs only.
.subckt clkmux VDD VSS REF FULL HALF SELREF SELFULL SELHALF CLRREF RSTB OUT
Bo OUT VSS V = v(VDD,VSS) * (v(RSTB,VSS)>0.35) * ( (v(SELREF,VSS)>0.35)*(v(CLRREF,VSS)<0.35)*(v(REF,VSS)>0.35)
+ + (v(SELFULL,VSS)>0.35)*v(FULL,VSS)/v(VDD,VSS) + (v(SELHALF,VSS)>0.35)*v(HALF,VSS)/v(VDD,VSS) )
.ends clkmux
