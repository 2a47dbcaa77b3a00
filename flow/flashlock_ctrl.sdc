# CLOCKS
create_clock -name ref -period 20.0 [get_ports clk]

# Calibration divides the ring by M = 5 (fout / 10), and the ring reaches about 1.45 GHz there,
# so fb tops out near 145 MHz. It is timed at the dividers' own 1.6 GHz ceiling over 10.
create_clock -name fb -period 6.25 [get_ports fb]

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
set asynchronous_names {rst_n inwin}
set asynchronous_inputs [get_ports $asynchronous_names]
set register_inputs {}
foreach port [all_inputs -no_clocks] {
  if {[get_name $port] ni $asynchronous_names} {
    lappend register_inputs $port
  }
}

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports {clk fb}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]
set_load 0.01 [all_outputs]

set_input_delay -clock ref -max 4.0 $register_inputs
set_input_delay -clock ref -min 0.5 $register_inputs
set_output_delay -clock ref -max 4.0 [all_outputs]
set_output_delay -clock ref -min 0.5 [all_outputs]

# ASYNCHRONOUS INPUTS
# rst_n and inwin have no phase to ref. They are referred to ref only to start a path, and
# the wire to their first synchroniser stage is bounded.
set_input_delay -clock ref 0.0 $asynchronous_inputs
set_max_delay -ignore_clock_latency -from $asynchronous_inputs 2.0
set_false_path -hold -from $asynchronous_inputs

# CLOCK CROSSINGS
# Every ref to fb path and back goes through a two-flop synchroniser (count enable, falling-edge
# toggle) or is read only after the counting window closed (count bus, count clear). One fb period
# bounds them, so the count bus settles long before it is read.
set_max_delay -ignore_clock_latency -from [get_clocks ref] -to [get_clocks fb] 6.25
set_max_delay -ignore_clock_latency -from [get_clocks fb] -to [get_clocks ref] 6.25
set_false_path -hold -from [get_clocks ref] -to [get_clocks fb]
set_false_path -hold -from [get_clocks fb] -to [get_clocks ref]
