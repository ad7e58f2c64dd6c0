set period 1000.0

# CLOCK
# CLK is the analog half's PH1, which rises after the comparator has latched its decision.
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATES
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# DRIVERS AND LOADS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# PORT GROUPS
set synchronous_inputs {}
foreach port [all_inputs -no_clocks] {
  if { [lsearch -exact {rst_n comparator} [get_full_name $port]] < 0 } {
    lappend synchronous_inputs $port
  }
}

# PORT DELAYS
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

set_input_delay {*}$outside -max [expr {0.2 * $period}] $synchronous_inputs
set_input_delay {*}$outside -min 0.0 $synchronous_inputs

# The comparator's Q is assumed to settle 10 ns before this clock's edge and to hold until after it. The
# comparator is strobed as phase 2 ends, when the CLK pin rises, and PH1 (this clock) follows through the
# non-overlap chain more than 15 ns later even at the fast corner. Q changes again only at the next strobe.
set_input_delay {*}$outside -max [expr {$period - 10.0}] [get_ports comparator]
set_input_delay {*}$outside -min 0.0 [get_ports comparator]

# Selects must settle within the phase in which they are set, so outputs get half a period.
set_output_delay {*}$outside -max [expr {0.5 * $period}] [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# RESET
# RST_N is asynchronous. Its release is bounded to half a period from the pin with no hold check, because
# the reset is released well away from a clock edge by the system.
set_input_delay {*}$outside 0.0 [get_ports rst_n]
set_max_delay [expr {0.5 * $period}] -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
