# ------------------------------------------------------------------------------------------
# hurdle_ctrl.sdc  Timing constraints of the control logic, in ps and fF
# ------------------------------------------------------------------------------------------
source /opt/signoff/sdc.tcl

# ------------------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------------------
# FB is timed at its fastest, the search's fastest band at the fast corner. It is high for
# one HALF cycle only, so its falling-edge flops (the watchdog's caught) get 156 ps. The
# watchdog has no faster clock of its own: it runs on FB itself.
set ref_period  4000
set fb_period   1200
set fb_high     156
set pclk_period 4000

create_clock -name REF  -period $ref_period  -waveform [list 0 [expr {$ref_period / 2}]]  [get_ports ref_clk]
create_clock -name FB   -period $fb_period   -waveform [list 0 $fb_high]                  [get_ports fb]
create_clock -name PCLK -period $pclk_period -waveform [list 0 [expr {$pclk_period / 2}]] [get_ports pclk]

# the flow reads this file again once the tree is built
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# REF's falling-edge flops (up_strobe, dn_strobe, fb_count's g_fall) feed REF's rising-edge
# flops over half a period, 2 ns, and are timed as such without an exception.

# ------------------------------------------------------------------------------------------
# Derates, drivers and loads
# ------------------------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05

set clock_ports [get_ports {ref_clk fb pclk}]
set data_inputs [get_ports {presetn psel penable pwrite paddr[*] pwdata[*] upmon dnmon slip duty_q}]

set_driving_cell -lib_cell BUFx4_ASAP7_75t_R -pin Y $clock_ports
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y $data_inputs
set_load 4 [all_outputs]

# ------------------------------------------------------------------------------------------
# Ports, 20 % of the period, counted from the clock's mean arrival at its registers
# ------------------------------------------------------------------------------------------
set apb_inputs  [get_ports {presetn psel penable pwrite paddr[*] pwdata[*]}]
set apb_outputs [get_ports {prdata[*] pready pslverr rstb}]
set monitors    [get_ports {upmon dnmon slip}]
set ref_inputs  [get_ports {duty_q}]
set ref_outputs [get_ports {bt[*] div[*] icp[*] pfdrst preset freeze selref selfull selhalf lock duty_en duty_chop}]
set fb_outputs  [get_ports {lostref clrref}]

set pclk_outside [at_mean_arrival PCLK]
set ref_outside  [at_mean_arrival REF]
set fb_outside   [at_mean_arrival FB]

# register bus; PRESETN and RSTB, which follows it, count with the bus
set_input_delay  {*}$pclk_outside -max [expr {0.2 * $pclk_period}] $apb_inputs
set_input_delay  {*}$pclk_outside -min 0                           $apb_inputs
set_output_delay {*}$pclk_outside -max [expr {0.2 * $pclk_period}] $apb_outputs
set_output_delay {*}$pclk_outside -min 0                           $apb_outputs

# core monitors
set_input_delay  {*}$ref_outside  -max [expr {0.2 * $ref_period}]  $monitors
set_input_delay  {*}$ref_outside  -min 0                           $monitors

# the duty-cycle sensor's output, launched by REF's rising edge inside the sensor and taken
# on REF's falling edge
set_input_delay  {*}$ref_outside  -max [expr {0.2 * $ref_period}]  $ref_inputs
set_input_delay  {*}$ref_outside  -min 0                           $ref_inputs

# core controls; LOSTREF and CLRREF come straight from the watchdog's FB flop
set_output_delay {*}$ref_outside  -max [expr {0.2 * $ref_period}]  $ref_outputs
set_output_delay {*}$ref_outside  -min 0                           $ref_outputs
set_output_delay {*}$fb_outside   -max [expr {0.2 * $fb_period}]   $fb_outputs
set_output_delay {*}$fb_outside   -min 0                           $fb_outputs

# UPMON, DNMON and SLIP come from the analog core asynchronously and are synchronised on
# REF: they keep the bound above but no hold check, which no REF edge defines.
set_false_path -hold -from $monitors

# ------------------------------------------------------------------------------------------
# Crossings: a bound on the data path, no hold check
# ------------------------------------------------------------------------------------------
# Each crossing is synchronised in the logic, so the bound limits only the data path and its
# skew, with clock latency left out; a hold check between unrelated clocks means nothing.

# FB to REF: fb_count's Gray count into g_fall, LOSTREF into u_lost and into the core
# controls that it forces, the watchdog's turn clearing the REF catches. The Gray bits must
# settle within one FB period, when the next bit may move.
set_max_delay -ignore_clock_latency $fb_period   -from [get_clocks FB]   -to [get_clocks REF]
set_false_path -hold                             -from [get_clocks FB]   -to [get_clocks REF]

# REF to FB: the threshold thermometer, arm, hold_ready and pll_seq's acknowledge toggle into
# u_levels, the catches into caught_meta. Each bit moves alone; one FB period.
set_max_delay -ignore_clock_latency $fb_period   -from [get_clocks REF]  -to [get_clocks FB]
set_false_path -hold                             -from [get_clocks REF]  -to [get_clocks FB]

# PCLK to FB: the registers' acknowledge toggle into u_levels, the logic's reset into
# u_fb_rst; one FB period
set_max_delay -ignore_clock_latency $fb_period   -from [get_clocks PCLK] -to [get_clocks FB]
set_false_path -hold                             -from [get_clocks PCLK] -to [get_clocks FB]

# PCLK to REF: the request toggle into u_req and the settings, held while the request is
# open, the duty-cycle sensor's enable into its synchroniser, the logic's reset into
# u_ref_rst; one REF period
set_max_delay -ignore_clock_latency $ref_period  -from [get_clocks PCLK] -to [get_clocks REF]
set_false_path -hold                             -from [get_clocks PCLK] -to [get_clocks REF]

# REF to PCLK: status and the duty reading, taken once two samples agree, event toggles and
# the acknowledge toggle; one PCLK period
set_max_delay -ignore_clock_latency $pclk_period -from [get_clocks REF]  -to [get_clocks PCLK]
set_false_path -hold                             -from [get_clocks REF]  -to [get_clocks PCLK]

# FB to PCLK: LOSTREF into u_status and u_events; one PCLK period
set_max_delay -ignore_clock_latency $pclk_period -from [get_clocks FB]   -to [get_clocks PCLK]
set_false_path -hold                             -from [get_clocks FB]   -to [get_clocks PCLK]
