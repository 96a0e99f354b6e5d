# SAR10 logic constraints, in ns and pF

set period 125.0
set analog_budget 5.0
set io_budget [expr {0.2 * $period}]

# 8 MHz with 1 ns edges
create_clock -name clk -period $period [get_ports CLK]
set_clock_transition 1.0 [get_clocks clk]
set_input_transition 1.0 [get_ports CLK]

# Port drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]
set_load 0.01 [all_outputs]

# Microcontroller
# RST_N and EN come from its registers on the same CLK. It gets a fifth of the
# period for its clock-to-output and wiring.
set_input_delay -clock clk -max $io_budget [get_ports {RST_N EN}]
set_input_delay -clock clk -min 0.0 [get_ports {RST_N EN}]

# Comparator
# The comparator decides in the low half of CLK and its latch holds the result
# until the next low half, so the delay counts from the falling edge: 5 ns for
# COMP_CLK to arrive, the 20 ns decision limit, and 5 ns for the latch, its
# buffers and the wiring back.
set_input_delay -clock clk -clock_fall -max 30.0 [get_ports {CMP_P CMP_N}]
set_input_delay -clock clk -clock_fall -min 0.0 [get_ports {CMP_P CMP_N}]

# Analog core
# Each output must settle within the logic-and-bridge budget after its CLK edge.
# The core latches nothing, so the minimum is zero.
set analog_outputs [get_ports {SAMPLE UP[*] DN[*]}]
set_output_delay -clock clk -max [expr {$period - $analog_budget}] $analog_outputs
set_output_delay -clock clk -min 0.0 $analog_outputs

# COMP_CLK is timed as data from CLK, not as a clock. Its rising edge comes from
# the falling edge of CLK through the gate, so its budget counts from that edge,
# half a period before the next rising edge.
set_output_delay -clock clk -max [expr {$period / 2 - $analog_budget}] [get_ports COMP_CLK]
set_output_delay -clock clk -min 0.0 [get_ports COMP_CLK]

# SoC
# DOUT and DONE are captured at the next rising edge of CLK, with a fifth of the
# period for the wiring and the capturing register's setup.
set soc_outputs [get_ports {DOUT[*] DONE}]
set_output_delay -clock clk -max $io_budget $soc_outputs
set_output_delay -clock clk -min 0.0 $soc_outputs

# Derates
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05
