# Rhovell self-test constraints

current_design rhovell_bist

set clk_period 50.0

# 20 MHz clock from the bench
create_clock -name CLK -period $clk_period [get_ports CLK]
set_clock_uncertainty 0.25 [get_clocks CLK]

# Drive and load
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs -no_clocks]
set_load 0.01 [all_outputs]

# Control and functional inputs
set_input_delay 5.0 -clock CLK [get_ports {RST_N TEST F_CEN F_WEN F_A[*] F_D[*]}]

# Q is valid up to 20 ns after the macro's CLK rise at 0.75 V and holds
# until the next read's rise, when the output latch reopens.
set_input_delay -max 20.0 -clock CLK [get_ports {Q[*]}]
set_input_delay -min 0.15 -clock CLK [get_ports {Q[*]}]

# Macro pins and status are launched on CLK fall and sampled at CLK rise
set_output_delay -max 5.0 -clock CLK [all_outputs]
set_output_delay -min 0.0 -clock CLK [all_outputs]

# Derate for the final timing
set_timing_derate -early 0.95
set_timing_derate -late 1.05
