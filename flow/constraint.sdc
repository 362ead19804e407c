# Taulis logic block timing
current_design taulis_logic

# Enable-gated clock, falling edge active
create_clock -name clk_seq -period 5.0 -waveform {0 1.5} [get_ports clk_seq]

# Derate of 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Tester inputs and cal
# The tester sets side, hold_exp and test_en well before start and keeps them through the
# read, start passes a synchroniser, and rst_n and en are released through the reset
# synchroniser. None of them needs a cycle-exact arrival, so a fifth of the period after
# the falling edge only keeps their paths bounded. cal is registered directly, and the
# port table states its setup and hold, so it takes the same budget.
set tester_inputs [all_inputs -no_clocks]
set_input_delay 1.0 -clock clk_seq -clock_fall $tester_inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 $tester_inputs

# Outputs to the core and buffer
# track_en and zero must settle at the driver's gates before clk rises, 3.5 ns after the
# falling edge that launches them. Keep 1 ns of that for the wire and the gate. The test
# buffer and the tester act over whole cycles, so they take the same budget.
set_output_delay 1.0 -clock clk_seq [all_outputs]
set_load 0.01 [all_outputs]
