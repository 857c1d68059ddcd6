# Trim register constraints

current_design trim_reg

# declare the clocks
create_clock -name clk -period 100 [get_ports clk]
create_clock -name sclk -period 100 [get_ports sclk]

# The tester's shift clock has no phase relation to clk. The code crosses through the sle synchroniser, so
# the two domains are cut here.
set_clock_groups -asynchronous -group {clk} -group {sclk}

# time the serial input against sclk
set_input_delay 20 -clock sclk [get_ports sdi]

# Strobes, reset and the stored code are synchronised or sampled only once their strobe has passed two
# flops, so their paths from the pins are not timed.
set_input_delay 0 -clock clk [get_ports {rst_n sle nv_valid nv_code[*]}]
set_false_path -from [get_ports {rst_n sle nv_valid nv_code[*]}]

# hold the trim outputs to the DAC within the period
set_output_delay 20 -clock clk [get_ports {trim4 trim3 trim2 trim1 trim0}]

set_max_transition 1.5 [current_design]
