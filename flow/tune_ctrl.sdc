source /opt/signoff/sdc.tcl

set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set inputs [all_inputs -no_clocks]
set outputs [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]

# Range and code drive the bit drivers of four cap banks. The load is four sg13g2_inv_1 inputs at 3.06 fF,
# their capacitance in the fast Liberty, the largest of the three corners.
set_load 0.0122 [get_ports {range_hi code*}]

# pd drives the power-down inverter and clamps of the bias block, 11.5 um of minimum-length gate. In ngspice
# they take 5.7 to 5.8 times the charge of an sg13g2_inv_1 input at every corner, so the load is six such inputs.
set_load 0.0184 [get_ports pd]

# ports
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max [expr {0.3 * $clk_period}] $inputs
set_input_delay {*}$outside -min [expr {0.05 * $clk_period}] $inputs
set_output_delay {*}$outside -max [expr {0.3 * $clk_period}] $outputs
set_output_delay {*}$outside -min 0.0 $outputs
