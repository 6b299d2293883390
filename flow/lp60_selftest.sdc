source /opt/signoff/sdc.tcl

# CLOCK
create_clock -name st_clk -period 4.0 [get_ports st_clk]
set_clock_uncertainty -setup 0.1 [get_clocks st_clk]
set_clock_uncertainty -hold 0.05 [get_clocks st_clk]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
set inputs [get_ports {st_rst_n st_start cmp_out}]
set outputs [get_ports {test_en data_test pd_test st_done st_pass}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_load 0.01 $outputs

# st_start and cmp_out are asynchronous to st_clk and each lands on the first flop of a
# two-flop synchroniser, and st_rst_n clears the registers directly. Half the period is
# given to the pin or the comparator outside, which leaves the other half for the route
# to the first flop. A -min of 0 checks hold against an input that changes on the edge.
set outside [at_mean_arrival st_clk]
set_input_delay {*}$outside -max 2.0 $inputs
set_input_delay {*}$outside -min 0.0 $inputs

# The outputs drive the driver's inverter chain, which is not clocked. A quarter of the
# period is kept for the route to the chain and its delay at the slow corner, so the
# driver settles well inside the cycle.
set_output_delay {*}$outside -max 1.0 $outputs
set_output_delay {*}$outside -min 0.0 $outputs
