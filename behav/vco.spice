* Behavioural view of vco: the fast stand-in for loop and fault runs, not a sign-off netlist.
* A quadrature oscillator (x, y on 1 pF, amplitude held at 1) at
*   f = F0 / 1.087^code * (1 + KV * (VCTRL - VDD/2)),  code = number of BT inputs high,
* with F0 = 9.0 GHz (band 0 at VREF, typical corner) and KV = 0.35 /V, the plan's figures.
* Ring node k lags P0 by k*240 degrees (each inverter adds 180 degrees and a sixth of a cycle).
.subckt vco VDD VSS VCTRL BT0 BT1 BT2 BT3 BT4 BT5 BT6 BT7 BT8 BT9 BT10 BT11 BT12 BT13 BT14 P0 P1 P2 FULL
.param F0=9.0e9 KV=0.35
Bcode code VSS V = (v(BT0,VSS)>0.35)+(v(BT1,VSS)>0.35)+(v(BT2,VSS)>0.35)+(v(BT3,VSS)>0.35)
+ +(v(BT4,VSS)>0.35)+(v(BT5,VSS)>0.35)+(v(BT6,VSS)>0.35)+(v(BT7,VSS)>0.35)+(v(BT8,VSS)>0.35)
+ +(v(BT9,VSS)>0.35)+(v(BT10,VSS)>0.35)+(v(BT11,VSS)>0.35)+(v(BT12,VSS)>0.35)+(v(BT13,VSS)>0.35)
+ +(v(BT14,VSS)>0.35)
Rcode code VSS 1meg
Bw w VSS V = 2*pi*F0/pow(1.087, v(code,VSS))*(1+KV*(v(VCTRL,VSS)-v(VDD,VSS)/2))*1e-10
Rw w VSS 1meg
* dx/dt = -w y + a (1 - r^2) x ; dy/dt = w x + a (1 - r^2) y   (w in units of 1e10 rad/s)
Cx x VSS 1p
Cy y VSS 1p
* 1 G to VSS gives the operating point a solution (x = y = 0); it damps nothing measurable
Rx x VSS 1G
Ry y VSS 1G
Bx VSS x I = 1p*1e10*(-v(w)*v(y) + 0.1*v(w)*(1-v(x)*v(x)-v(y)*v(y))*v(x))
By VSS y I = 1p*1e10*( v(w)*v(x) + 0.1*v(w)*(1-v(x)*v(x)-v(y)*v(y))*v(y))
Ikick VSS x PULSE(0 1m 0 10p 10p 1n 1)
BP0 P0 VSS V = v(VDD,VSS)/2*(1+tanh(4*v(y)))
BP1 P1 VSS V = v(VDD,VSS)/2*(1+tanh(4*(v(y)*cos(4*pi/3)-v(x)*sin(4*pi/3))))
BP2 P2 VSS V = v(VDD,VSS)/2*(1+tanh(4*(v(y)*cos(2*pi/3)-v(x)*sin(2*pi/3))))
BF FULL VSS V = v(VDD,VSS)/2*(1+tanh(30*v(y)))
.ends vco
