current_design qctl

# qctl closes the 100 MHz clock that the mixed-signal code walk also uses. At one
# LSB per 10 ns the code walks from 0 to the Q = 40 code in under 400 ns.
set clock_period 10.0
set io_fraction 0.2

create_clock -name clk -period $clock_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# a fifth of the period outside qctl on every port
set_input_delay [expr {$clock_period * $io_fraction}] -clock clk [all_inputs -no_clocks]
set_output_delay [expr {$clock_period * $io_fraction}] -clock clk [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs -no_clocks]

# each q pin carries one code driver of the drawn core, at most 18 fF at every
# corner in the extracted drivers bench of the drawn core
set_load 0.018 [get_ports {q[*]}]
# the calibration pins drive the same kind of driver input (qf, kick) or the
# detector's enable, taken at the same load
set_load 0.018 [get_ports {qf[*] kick cal_en}]
# refused goes to the host's logic, taken as a few gate inputs
set_load 0.005 [get_ports refused]

# 5% derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
