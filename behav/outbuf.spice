* Behavioural view of outbuf: a sharp non-inverting buffer behind 100 ohm (5 ps into cload).
.subckt outbuf VDD VSS IN OUT
Bo o VSS V = v(VDD,VSS)/2*(1+tanh((v(IN,VSS)-v(VDD,VSS)/2)/0.02))
Ro o OUT 100
.ends outbuf
