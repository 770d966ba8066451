# Umbrack controller constraints

source /opt/signoff/sdc.tcl

# Clocks
create_clock -name ref_clk -period 32.0 [get_ports ref_clk]

# fb at 3.2 GHz over N = 16, just above the divider row's 1.1 times the extracted ring's
# top frequency at ff (2.867 GHz in band 0 with ctrl at vdd). The margin also covers the
# fast view's 1.95 V, above the ring's 1.89 V. A period of 5.0 ns gives the two clocks a
# common period of 160 ns, to avoid OpenSTA's warning that they have none (STA-1010).
# fb is high for one prescaler cycle, which is two ring periods at the shortest.
set fb_period 5.0
create_clock -name fb -period $fb_period -waveform {0 0.625} [get_ports fb]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# Host port, 40 % of the cycle on each side for the host's own logic and wiring
set host_inputs [get_ports {rst_n addr[*] wdata[*] wen ren}]
set host_clock [at_mean_arrival ref_clk]
set host_delay 12.8
set_input_delay {*}$host_clock -max $host_delay $host_inputs
set_input_delay {*}$host_clock -min 1.0 $host_inputs
set_output_delay {*}$host_clock -max $host_delay [get_ports {rdata[*]}]
set_output_delay {*}$host_clock -min 0.0 [get_ports {rdata[*]}]

# Core controls, 20 % of the cycle for the wiring into the analog blocks
set core_outputs [get_ports {en cal loop_en bias_bypass reg_bypass t0 t1 band[*] pump[*] p[*] s}]
set_output_delay {*}$host_clock -max 6.4 $core_outputs
set_output_delay {*}$host_clock -min 0.0 $core_outputs

# up and dn come from the detector at any phase of ref_clk and meet two flops on its
# falling edge, so only their wire delay is bounded.
set_input_delay 0.0 -clock ref_clk [get_ports {up dn}]
set_max_delay 2.0 -ignore_clock_latency -from [get_ports {up dn}]
set_false_path -hold -from [get_ports {up dn}]

# Crossings
# The domains meet at the mark and echo synchronizers, at the hold count, which the
# handshake keeps steady for a ref_clk cycle before it is sampled, and at the fb flops'
# reset. Each path between the clocks must settle within one fb period, whatever the
# tree, and has no hold check because the clocks have no fixed phase.
# OpenSTA has no -datapath_only, and -ignore_clock_latency is its form of it.
set_max_delay -ignore_clock_latency $fb_period -from [get_clocks ref_clk] -to [get_clocks fb]
set_max_delay -ignore_clock_latency $fb_period -from [get_clocks fb] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks fb]
set_false_path -hold -from [get_clocks fb] -to [get_clocks ref_clk]

# The reset's bound counts from its input delay, so it gets one fb period after the host's.
# Its release is safe in any case, because en falls with rst_n and fb stops with it.
set_max_delay -ignore_clock_latency [expr {$host_delay + $fb_period}] -from [get_ports rst_n] -to [get_clocks fb]
