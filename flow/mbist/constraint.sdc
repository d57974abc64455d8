# Self-test controller at 50 MHz, clock high for the macro's access half

create_clock -name clk -period 20.0 [get_ports clk]

# 5 % derate on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set to_macro [get_ports {sram_a[*] sram_din[*] sram_we busy}]
set results [get_ports {done fail fail_addr[*] fail_bits[*] fail_element[*] fail_background}]
set controls [get_ports {start rst_n}]

# port electrical
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [concat $controls [get_ports {sram_dout[*]}]]
set_load 0.02 [all_outputs]

# The macro holds address and data from 15 ns of the previous cycle, so they
# must settle 5 ns before the rising edge. busy steers the SoC's mux in front
# of the macro and is held to the same window.
set_output_delay -clock clk -max 5.0 $to_macro

# They may change only after the access half has ended, which is checked as
# hold against the falling edge. The wordline closes at 8.0 ns and we at
# 8.5 ns, so a change from the falling edge on reaches no open wordline.
set_output_delay -clock clk -clock_fall -min 0.0 -add_delay $to_macro

# Read data is valid at most 6 ns after the rising edge (the read access
# limit) and is held until the next rising edge.
set_input_delay -clock clk -max 6.0 [get_ports {sram_dout[*]}]
set_input_delay -clock clk -min 0.0 [get_ports {sram_dout[*]}]

# start, rst_n and the result outputs meet registers of the SoC on the rising
# edge, with a fifth of the period for their clock-to-output and wiring.
set_input_delay -clock clk -max 4.0 $controls
set_input_delay -clock clk -min 0.0 $controls
set_output_delay -clock clk -max 4.0 $results
set_output_delay -clock clk -min 0.0 $results
