# mean clock arrival at the registers
source /opt/signoff/sdc.tcl

# CLOCK
# CLK runs at four times the sample rate and both edges clock registers, so
# every path between a rising and a falling register has half a period.
set period 25.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 0.2 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT GROUPS
set coarse_inputs [get_ports {thc[*]}]
set fine_inputs [get_ports {thf[*]}]
set asynchronous_inputs [get_ports {bist_enable capture address[*]}]
set reset_input [get_ports rst_n]
set phase_outputs [get_ports {track strc amp strf sel[*]}]
set data_outputs [get_ports {d[*] dvalid data[*] done}]

# DRIVERS AND LOADS
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]
set_load 0.02 [all_outputs]

# BUDGETS
set phase_settle 2.5      ;# logic, clock at the registers to a phase output
set phase_driver 0.5
set decision 3.0          ;# comparator at 1 mV, slow corner

# INPUTS
# Budgets count from the clock at the registers because the comparators are
# strobed by this logic's own phase outputs. Each thermometer is launched by
# its strobe (STRC on a rising edge, STRF on a falling one) and settles once
# the strobe has passed its phase driver and the comparator has decided. It
# returns to zero when the strobe falls, at least 0.5 ns after that edge.
# The tester changes RST_N between 0.5 and 5 ns after a rising edge.
set outside [at_mean_arrival clk]
set thermometer [expr {$phase_settle + $phase_driver + $decision}]
set_input_delay {*}$outside -max $thermometer $coarse_inputs
set_input_delay {*}$outside -min 0.5 $coarse_inputs
set_input_delay {*}$outside -clock_fall -max $thermometer $fine_inputs
set_input_delay {*}$outside -clock_fall -min 0.5 $fine_inputs
set_input_delay {*}$outside -max 5.0 $reset_input
set_input_delay {*}$outside -min 0.5 $reset_input

# The self-test's controls are asynchronous. BIST_ENABLE and CAPTURE pass synchronisers,
# and the readout loop tolerates an address that changes at its sampling
# edge, so both get a bound to their first register and no hold check.
set_input_delay 0.0 -clock clk $asynchronous_inputs
set_max_delay 5.0 -ignore_clock_latency -from $asynchronous_inputs
set_false_path -hold -from $asynchronous_inputs

# OUTPUTS
# A phase must settle within phase_settle of the edge that launched it,
# whichever edge that is, so it is checked against the next edge of either kind.
set_output_delay {*}$outside -max [expr {$period / 2 - $phase_settle}] $phase_outputs
set_output_delay {*}$outside -min 0.0 $phase_outputs
set_output_delay {*}$outside -clock_fall -max [expr {$period / 2 - $phase_settle}] -add_delay $phase_outputs
set_output_delay {*}$outside -clock_fall -min 0.0 -add_delay $phase_outputs

# The code and the self-test's results are taken at a rising edge, with 8 ns
# left for the wires and the receiving register.
set_output_delay {*}$outside -max 8.0 $data_outputs
set_output_delay {*}$outside -min 0.0 $data_outputs
