# cal_sar constraints: clk_cal at 50 MHz, 5% derate
current_design cal_sar

set period 20.0
create_clock -name clk_cal -period $period [get_ports clk]

# 5% on every delay, late and early. The SDC files that the flow writes between its steps leave
# it out, so flow/timing.tcl reads this file for the routed timing.
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# comparator decision: fired on the falling edge, valid 4 ns after it, held until the next firing
set_input_delay -clock clk_cal -max 14.0 [get_ports comp_out]
set_input_delay -clock clk_cal -min 10.0 [get_ports comp_out]

# asynchronous reset, released through the two-stage synchroniser
set_input_delay -clock clk_cal 0.0 [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# DAC code and flag: at the pins within 4 ns of the rising edge, which leaves the DAC and replica
# 6 ns before the comparator fires on the falling edge. The replica's R*C is 0.72 ns; the cal bench
# at ss_hot with the code lines held 6 ns late by a delay in a copy of cal_logic (4 ns to settle)
# held the same code and the same I*R error to 0.001 %.
set_output_delay -clock clk_cal -max 16.0 [get_ports {code[*] half cal_done}]
set_output_delay -clock clk_cal -min 0.0 [get_ports {code[*] half cal_done}]

# comparator clock enable: settled 2 ns before the falling edge that opens the gate
set_output_delay -clock clk_cal -clock_fall -max 2.0 [get_ports comp_clk]
set_output_delay -clock clk_cal -clock_fall -min 0.0 [get_ports comp_clk]

# pins: the slow calibration clock takes any driver, the DAC switch drivers load the outputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.02 [all_outputs]
