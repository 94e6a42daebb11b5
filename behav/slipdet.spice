* Behavioural view of slipdet: a flip-flop on FULL samples HALF, one on HALF retimes it.
.subckt slipdet VDD VSS FULL HALF SLIP
aadc [FULL HALF VSS] [dfull dhalf dlo] sd_adc
af1 dhalf dfull dlo dlo ds1 ds1n sd_ff
af2 ds1 dhalf dlo dlo ds2 ds2n sd_ff
adac [ds2] [SLIP] sd_dac
.model sd_adc adc_bridge(in_low=0.35 in_high=0.35 rise_delay=1e-12 fall_delay=1e-12)
.model sd_ff d_dff(clk_delay=10e-12 ic=0 rise_delay=1e-12 fall_delay=1e-12)
.model sd_dac dac_bridge(out_low=0 out_high=0.7 t_rise=15e-12 t_fall=15e-12)
.ends slipdet
