* Behavioural view of ilfd: an ideal divide-by-two, a toggle flip-flop on INJ0's rising edge.
* It ignores VCTRL and the band (it never loses lock): a stand-in for loop runs only.
.subckt ilfd VDD VSS VCTRL BT0 BT1 BT2 BT3 BT4 BT5 BT6 BT7 BT8 BT9 BT10 BT11 BT12 BT13 BT14 INJ0 INJ1 INJ2 HALF
aadc [INJ0 VSS] [dinj dlo] ilfd_adc
aff dq dinj dlo dlo dqn dq ilfd_ff
adac [dq] [HALF] ilfd_dac
.model ilfd_adc adc_bridge(in_low=0.35 in_high=0.35 rise_delay=1e-12 fall_delay=1e-12)
.model ilfd_ff d_dff(clk_delay=10e-12 ic=0 rise_delay=1e-12 fall_delay=1e-12)
.model ilfd_dac dac_bridge(out_low=0 out_high=0.7 t_rise=15e-12 t_fall=15e-12)
.ends ilfd
