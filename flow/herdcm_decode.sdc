current_design herdcm_decode

# 10 MHz is a fast tester code rate, well above what the 10 us settling of the test bus allows,
# and 30 ns on each side covers the tester's pin skew and the wiring to the switch gates
set period 100.0
set io_delay 30.0

create_clock -name tester -period $period
set_input_delay $io_delay -clock tester [all_inputs]
set_output_delay $io_delay -clock tester [all_outputs]

# loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
