# ==============================================================================
# seq.sdc -- timing constraints of the self-test sequencer
# ==============================================================================

current_design seq

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------

set period 50.0
create_clock -name clk -period $period [get_ports CLK]
set_clock_uncertainty 0.2 [get_clocks clk]

# ------------------------------------------------------------------------------
# Derates
# ------------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

set inputs  [get_ports {RST_N TEST CMPH CMPL}]
set outputs [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.01 $outputs

# The comparators decide within 2 ns of a rising edge and are read one clock
# later, and the clock generator takes SEL and HOLDX at the next rising edge,
# so 10 ns outside on each side leaves both ends a wide margin.
set_input_delay  -clock clk -max 10.0 $inputs
set_input_delay  -clock clk -min  0.0 $inputs
set_output_delay -clock clk -max 10.0 $outputs
set_output_delay -clock clk -min  0.0 $outputs
