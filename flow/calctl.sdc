current_design calctl

# CLOCK
# CLK drives the stage's clock generator too, so every budget below counts from its pin.
create_clock -name clk -period 200 [get_ports clk]
set_clock_transition 0.2 [get_clocks clk]

# DERATES
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# INPUTS
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports {cmp rst_n}]
set_input_transition 0.2 [get_ports clk]

# The decision comes 1 to 5 ns after CLK rises (STBC) and is held until STBC falls, at least 1 ns
# after CLK falls (the phase gap at ff_cold).
set_input_delay -max 5 -clock clk [get_ports cmp]
set_input_delay -min 1 -clock clk -clock_fall -add_delay [get_ports cmp]

# RST_N is asynchronous. A release in any cycle moves only the wait count's first bit and the CMFB
# preset, so the bound covers the spread of the reset net and not the clock.
set_input_delay 0 -clock clk [get_ports rst_n]
set_max_delay 5 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# OUTPUTS
# Each output must reach the stage within 5 ns of the CLK edge that loads it. The trim and the
# forcing act in phi2, whose residue needs 40 ns of its 98 ns to settle. The load is a buffer beside
# the stage and 100 um of wire.
set fall_outputs [get_ports {trim[*] half fen fup pre_en cmp_sel cmfb_pre done sat}]
set rise_outputs [get_ports {in_short in_ref pre_az}]
set_load 0.025 [all_outputs]
set_output_delay -max 195 -clock clk -clock_fall $fall_outputs
set_output_delay -min 0 -clock clk -clock_fall $fall_outputs
set_output_delay -max 195 -clock clk $rise_outputs
set_output_delay -min 0 -clock clk $rise_outputs
