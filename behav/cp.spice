* Behavioural view of cp: ideal steered currents, the fast stand-in for loop and fault runs.
* Icp = 25 uA * 4^(code/7) (code = ICP2..0), into VCTRL while UP, out while DN, none while
* FREEZE; PRESET ties VCTRL to VREF through 150 ohm; IBIAS is a 35 k load.
.subckt cp VDD VSS UP UPB DN DNB FREEZE PRESET ICP0 ICP1 ICP2 IBIAS VREF VCTRL
Bcode code VSS V = (v(ICP0,VSS)>0.35 ? 1 : 0) + (v(ICP1,VSS)>0.35 ? 2 : 0) + (v(ICP2,VSS)>0.35 ? 4 : 0)
Rcode code VSS 1meg
Bicp VDD VCTRL I = 25e-6*pow(4, v(code,VSS)/7) * (1/(1+exp(-(v(UP,VSS)-0.35)/0.01)) - 1/(1+exp(-(v(DN,VSS)-0.35)/0.01))) * (1/(1+exp((v(FREEZE,VSS)-0.35)/0.01)))
Spre VCTRL VREF PRESET VSS cp_sw
.model cp_sw sw(vt=0.35 vh=0 ron=150 roff=1e12)
Rib IBIAS VSS 35k
.ends cp
