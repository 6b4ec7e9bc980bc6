# flagic_ctrl's constraints. Clocks: the bus clock pclk, 10 MHz (period 100 ns), and the filter
# clock CLK (port clk_filt), 1 MHz (1000 ns), which the logic only samples through its two-stage
# synchroniser: a virtual clock asynchronous to pclk. Bus inputs arrive, and the pins to the
# macro's level shifters must be steady, within 20 % of the bus period. The 5 % derate is the
# sign-off's (flow/run.sh times the routed logic at slow and fast with it).
current_design flagic_ctrl

set clk_period 100.0
set clk_io_pct 0.2

create_clock -name pclk -period $clk_period [get_ports pclk]
create_clock -name clk_filt -period 1000.0
set_clock_groups -asynchronous -group {pclk} -group {clk_filt}

set_input_delay [expr {$clk_period * $clk_io_pct}] -clock pclk [get_ports {rst_n wr wdata[*]}]
set_input_delay 0.0 -clock clk_filt [get_ports clk_filt]
set_output_delay [expr {$clk_period * $clk_io_pct}] -clock pclk [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
