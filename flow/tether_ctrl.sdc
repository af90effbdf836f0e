# tether_ctrl constraints, in ps and fF

# clocks
# div is the divided ring. Its fastest case, the top band at ff over N = 12, is about 800 MHz,
# and the Gray counters use both of its edges.
set refb_period 4000
set div_period 1250
create_clock -name refb -period $refb_period [get_ports refb]
create_clock -name div -period $div_period [get_ports div]
set_clock_uncertainty 20 [all_clocks]

# on-chip derate
set derate_pct 5
set_timing_derate -early [expr {1.0 - $derate_pct / 100.0}] -cell_delay
set_timing_derate -late [expr {1.0 + $derate_pct / 100.0}] -cell_delay
set_timing_derate -early [expr {1.0 - $derate_pct / 100.0}] -net_delay
set_timing_derate -late [expr {1.0 + $derate_pct / 100.0}] -net_delay

# port drive and load
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 2.0 [all_outputs]

# port budgets
# Every port is timed against refb from the mean clock arrival at our registers, because the
# PHY's refb logic sits on a tree of about the same latency. The register bus arrives and the
# codes are read within 40 % of the period. lead and quad come from the slip detector and go
# through two-flop synchronisers.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival refb]
set_input_delay {*}$outside -max [expr {0.4 * $refb_period}] $inputs
set_input_delay {*}$outside -min 0 $inputs
set_output_delay {*}$outside -max [expr {0.4 * $refb_period}] [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]

# The combinational paths rst_n -> en and reg_addr -> reg_rdata are timed by the port budgets
# above, which leave them 20 % of the period. A set_max_delay on them would count the input
# delay against its own bound.

# div -> refb crossing
# The synchronisers read the Gray counts after each window closes. Each bit must reach its first
# flop within one div period, so that the count seen is off by one at most.
set_max_delay $div_period -ignore_clock_latency -from [get_clocks div] -to [get_clocks refb]
set_false_path -hold -from [get_clocks div] -to [get_clocks refb]

# rst_n into the div domain
# The counters leave reset while the divider is still held in reset and div is static, so the
# release gets one reference period and no removal check.
set_max_delay $refb_period -ignore_clock_latency -from [get_ports rst_n] -to [get_clocks div]
set_false_path -hold -from [get_ports rst_n] -to [get_clocks div]
