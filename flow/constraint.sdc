# Hazpod channel logic constraints

# clocks
create_clock -name word_clk -period 8.0 [get_ports word_clk]
create_clock -name phy_clk -period 4.0 [get_ports phy_clk]

# phy_clk follows each word edge by the divider latency less one word period, because the dividers
# start it that latency after the word edge that releases div_rst. The default setup edge from
# word_clk is then the crossing edge. A session with one corner loaded names it in SIGNOFF_ROLE.
# The flow loads both and takes the slow latency, because no hold check across the crossing
# depends on it and the fast corner has setup to spare.
set divider_latency {slow 8.37 fast 7.99}
set word_period 8.0
set corner slow
if {[info exists ::env(SIGNOFF_ROLE)] && [dict exists $divider_latency $::env(SIGNOFF_ROLE)]} {
  set corner $::env(SIGNOFF_ROLE)
}
set_clock_latency -source [expr {[dict get $divider_latency $corner] - $word_period}] [get_clocks phy_clk]
set_clock_uncertainty -setup 0.1 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# port budgets from the registers' mean clock arrival
source /opt/signoff/sdc.tcl
set word [at_mean_arrival word_clk]
set phy [at_mean_arrival phy_clk]
set word_inputs [get_ports {rst_n reg_write reg_addr[*] reg_wdata[*] zq_cmp}]
set word_outputs [get_ports {dram_pattern[*] div_rst tx_en odt_en sr_code[*] pu_code[*] pd_code[*] zq_sel dly_code[*] rx_edge_sel[*] vth0_code[*] vth1_code[*] vth2_code[*] vth3_code[*]}]
set_input_delay {*}$word -max 1.6 $word_inputs
set_input_delay {*}$word -min 0.0 $word_inputs

# wr_data must come straight from word_clk flops, because the write gear takes it on the crossing
# edge, and rd_data and the register read-back are taken by the controller's word_clk flops. Each
# gets a flop's timing and a wire.
set_input_delay {*}$word -max 0.8 [get_ports {wr_data[*]}]
set_input_delay {*}$word -min 0.0 [get_ports {wr_data[*]}]
set_output_delay {*}$word -max 0.8 [get_ports {rd_data[*] reg_rdata[*]}]
set_output_delay {*}$word -min 0.0 [get_ports {rd_data[*] reg_rdata[*]}]
set_output_delay {*}$word -max 1.6 $word_outputs
set_output_delay {*}$word -min 0.0 $word_outputs
set_input_delay {*}$phy -max 0.8 [get_ports {rx_data[*]}]
set_input_delay {*}$phy -min 0.0 [get_ports {rx_data[*]}]
set_output_delay {*}$phy -max 0.8 [get_ports {tx_data[*]}]
set_output_delay {*}$phy -min 0.0 [get_ports {tx_data[*]}]

# The toggle's first synchroniser stage is asynchronous and has no hold check. Its bound keeps the
# change a nanosecond clear of the falling edge that samples it, so every reset finds the same
# crossing edge.
set_max_delay 1.0 -ignore_clock_latency -from [get_cells {word_toggle_q*}] -to [get_pins {toggle_q[0]*/D}]
set_false_path -hold -to [get_pins {toggle_q[0]*/D}]

# The gears take word-domain data on the crossing edge alone, so that hold check moves back to
# the crossing edge before the next word edge. The copies taken on the other edges are never
# sent, and the phy flops' reset is released while div_rst still stops phy_clk.
set_multicycle_path 1 -hold -end -from [get_clocks word_clk] -to [get_clocks phy_clk]

# The dividers hold phy_clk while div_rst is asserted and restart it the divider latency after the
# word edge that releases it, so the phy flops' reset has until the second phy edge after that
# word edge.
set_multicycle_path 2 -setup -end -from [get_cells {div_rst*}] -to [get_clocks phy_clk]

# pair_q, the only phy flops that the word domain reads, changes on the crossing edge alone, so
# that hold check moves on to the crossing edge after the word edge.
set_multicycle_path 1 -hold -start -from [get_clocks phy_clk] -to [get_clocks word_clk]
