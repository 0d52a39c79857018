# Trim search logic constraints

# Clock
create_clock -name TRIM_CLK -period 6.0 [get_ports TRIM_CLK]
set_clock_uncertainty -setup 0.2 [get_clocks TRIM_CLK]
set_clock_uncertainty -hold 0.05 [get_clocks TRIM_CLK]
set period [get_property [get_clocks TRIM_CLK] period]
set budget [expr {0.2 * $period}]

# Port drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Port budgets
set tester [get_ports {EN TRIM_START CODE_IN[*] CODE_LOAD RF_OK RST_N}]
set_input_delay -clock TRIM_CLK -max $budget $tester
set_input_delay -clock TRIM_CLK -min 0.0 $tester
set_output_delay -clock TRIM_CLK -max $budget [all_outputs]
set_output_delay -clock TRIM_CLK -min 0.0 [all_outputs]

# COMP changes only after STROBE rises on the falling edge, and the detector's
# latch holds it through the rising edge that takes it, so it is timed from the
# falling edge. The 1.9 ns is this block's STROBE path (about 0.9 ns at the slow
# corner) and the 1 ns within which the detector test finds COMP decided. At a
# 5 ns period the COMP path misses setup by about 0.26 ns, so TRIM_CLK is rated
# and timed at 6 ns.
set_input_delay -clock TRIM_CLK -clock_fall -max 1.9 [get_ports COMP]
set_input_delay -clock TRIM_CLK -clock_fall -min 0.0 [get_ports COMP]

# RF_OK has no relation to TRIM_CLK and only reaches the first stage of its
# two-flip-flop synchroniser, which resolves it.
set_false_path -from [get_ports RF_OK]

# Release of RST_N is untimed. While TRIM_START is low every register keeps its
# reset value or loads a steady CODE_IN, so flip-flops leaving reset a cycle
# apart still agree.
set_false_path -from [get_ports RST_N]
