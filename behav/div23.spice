* Behavioural view of div23: a divide-by-2/3 cell of a modular chain, clocked on CKIN's rising
* edge. State q (CKOUT), e (swallowing), m (MODOUT):
*   q' = !q & (e | !(MODIN & P))      the output rises every second edge, third when swallowing
*   e' = !q & !e & MODIN & P          one extra input cycle, once per MODIN window
*   m' = MODIN & (q & !P | !q & !e & P)   MODOUT high for the last input period of the window
* A chain of three with the last MODIN high divides by 8 + P0 + 2 P1 + 4 P2.
.subckt div23 VDD VSS CKIN MODIN P CKOUT MODOUT
aadc [CKIN MODIN P VSS] [dck dmi dp dlo] d23_adc
aswr [dmi dp] dsw d23_and
anq dq dnq d23_inv
ane de dne d23_inv
answ dsw dnsw d23_inv
aor1 [de dnsw] dqo d23_or
aq1 [dnq dqo] dqd d23_and
ae1 [dnq dne dsw] ded d23_and
anp dp dnp d23_inv
am1 [dq dnp] dma d23_and
am2 [dnq dne dp] dmb d23_and
am3 [dma dmb] dmo d23_or
am4 [dmi dmo] dmd d23_and
afq dqd dck dlo dlo dq dqx d23_ff
afe ded dck dlo dlo de dex d23_ff
afm dmd dck dlo dlo dm dmx d23_ff
adac [dq dm] [CKOUT MODOUT] d23_dac
.model d23_adc adc_bridge(in_low=0.35 in_high=0.35 rise_delay=1e-12 fall_delay=1e-12)
.model d23_and d_and(rise_delay=1e-12 fall_delay=1e-12)
.model d23_or d_or(rise_delay=1e-12 fall_delay=1e-12)
.model d23_inv d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model d23_ff d_dff(clk_delay=10e-12 ic=0 rise_delay=1e-12 fall_delay=1e-12)
.model d23_dac dac_bridge(out_low=0 out_high=0.7 t_rise=10e-12 t_fall=10e-12)
.ends div23
