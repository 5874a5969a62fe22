current_design sequencer

# CLOCK
set period 3.125
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.05 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT LOADS
# Every output drives the first inverter of a switch driver in the stage, two at most.
set_driving_cell -lib_cell sg13g2_buf_2 [all_inputs -no_clocks]
set_load 0.01 [all_outputs]

# COMPARATOR OUTPUTS
# The comparators fire at the later of strobe and tpoff after a falling edge, and the decision is
# captured at the next one. At ss the p1e fall leaves this block 0.84 ns after the edge, tpoff
# follows 0.35 ns later, the comparator clock 0.19 ns after that and a 5 mV decision 0.71 ns after
# that (doc/notes/mdac.md, doc/notes/subadc.md), 2.09 ns in all. At ff the chain takes 0.60 ns
# before any decision.
set_input_delay -clock clk -clock_fall -max 2.2 [get_ports {cmp[*]}]
set_input_delay -clock clk -clock_fall -min 0.6 [get_ports {cmp[*]}]

# ASYNCHRONOUS INPUTS
# lowrate passes two synchronising registers. rst_n releases every register at once, but running
# stays low for two more rising edges and holds the logic idle meanwhile, so the release needs no timing.
set_false_path -from [get_ports {lowrate rst_n}]

# SWITCH DRIVERS
# The phases of the stage are ordered by edges half a period apart (p1e falls half a slot before
# p1), so every output must settle before the next edge of either polarity.
set_output_delay -clock clk 0 [all_outputs]
set_output_delay -clock clk -clock_fall -add_delay 0 [all_outputs]
