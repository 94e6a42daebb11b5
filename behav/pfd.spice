* Behavioural view of pfd: the fast stand-in for loop and fault runs, not a sign-off netlist.
* Two D flip-flops (D = 1) clocked by REF and FB; both reset by UP AND DN through a 30 ps
* delay (the plan's reset pulse) or by RST. Bridges slice at mid-rail of the typical corner.
.subckt pfd VDD VSS REF FB RST UP UPB DN DNB
aadc [REF FB RST VDD VSS] [dref dfb drst dhi dlo] pfd_adc
aup dhi dref dlo dres dup dupb pfd_ff
adn dhi dfb dlo dres ddn ddnb pfd_ff
aand [dup ddn] dboth pfd_and
aor [dboth drst] dres pfd_or
adac [dup dupb ddn ddnb] [UP UPB DN DNB] pfd_dac
.model pfd_adc adc_bridge(in_low=0.35 in_high=0.35 rise_delay=1e-12 fall_delay=1e-12)
.model pfd_ff d_dff(clk_delay=8e-12 set_delay=8e-12 reset_delay=8e-12 ic=0 rise_delay=1e-12 fall_delay=1e-12)
.model pfd_and d_and(rise_delay=30e-12 fall_delay=5e-12)
.model pfd_or d_or(rise_delay=1e-12 fall_delay=1e-12)
.model pfd_dac dac_bridge(out_low=0 out_high=0.7 t_rise=10e-12 t_fall=10e-12)
.ends pfd
