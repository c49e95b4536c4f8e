# ==============================================================================
# constraint.sdc                     Trim search timing at 10 MHz
# ==============================================================================
current_design isagate_trim

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------
# 10 MHz is ten times the rated comparator clock.
set clock_period 100.0
set io_fraction  0.2

create_clock -name clk -period $clock_period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
set io_delay [expr {$clock_period * $io_fraction}]

set_input_delay  $io_delay -clock clk [get_ports {rst_n start ready cmp}]
set_output_delay $io_delay -clock clk [get_ports {trim[*] cmp_en busy done}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {rst_n start ready cmp}]
set_load 0.02 [all_outputs]

# ------------------------------------------------------------------------------
# On-chip variation
# ------------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05
