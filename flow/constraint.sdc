# Umbrack controller constraints

source /opt/signoff/sdc.tcl

# Clocks
create_clock -name ref_clk -period 32.0 [get_ports ref_clk]

# fb at its fastest, the ring's 3.1 GHz at ff in the divider bench over N = 16
create_clock -name fb -period 5.16 [get_ports fb]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# The domains meet only at the mark and echo synchronizers and at the hold count,
# which the handshake keeps steady for a ref_clk cycle before it is sampled.
# The fb flops leave reset with fb stopped, because en falls with rst_n.
set_clock_groups -name domains -asynchronous -group [get_clocks ref_clk] -group [get_clocks fb]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# Host port, 40 % of the cycle on each side for the host's own logic and wiring
set host_inputs [get_ports {rst_n addr[*] wdata[*] wen ren}]
set host_clock [at_mean_arrival ref_clk]
set_input_delay {*}$host_clock -max 12.8 $host_inputs
set_input_delay {*}$host_clock -min 1.0 $host_inputs
set_output_delay {*}$host_clock -max 12.8 [get_ports {rdata[*]}]
set_output_delay {*}$host_clock -min 0.0 [get_ports {rdata[*]}]

# Core controls, 20 % of the cycle for the wiring into the analog blocks
set core_outputs [get_ports {en cal loop_en bias_bypass t0 t1 band[*] pump[*] p[*] s}]
set_output_delay {*}$host_clock -max 6.4 $core_outputs
set_output_delay {*}$host_clock -min 0.0 $core_outputs

# up and dn come from the detector at any phase of ref_clk and meet two flops on its
# falling edge, so only their wire delay is bounded.
set_input_delay 0.0 -clock ref_clk [get_ports {up dn}]
set_max_delay 2.0 -ignore_clock_latency -from [get_ports {up dn}]
set_false_path -hold -from [get_ports {up dn}]
