# ----------------------------------------------------------------------------
# constraint.sdc  trim register timing on the 50 MHz bus clock
# ----------------------------------------------------------------------------
current_design boslf_trim_reg

set clock_period 20.0
set io_delay     [expr {0.2 * $clock_period}]

create_clock -name clk -period $clock_period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# Bus side
set_input_delay  $io_delay -clock clk [get_ports {rst_n write write_data[*] lock}]
set_output_delay $io_delay -clock clk [get_ports {t[*] locked}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {rst_n write write_data[*] lock}]
set_load 0.02 [get_ports {t[*] locked}]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late  1.05
