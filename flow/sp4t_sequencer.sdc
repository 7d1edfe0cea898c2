# sp4t_sequencer timing constraints

current_design sp4t_sequencer

# Clock
create_clock -name clk -period 4.0 [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port electrical
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
# Each control drives one or two inverters of the gate driver (6 plus 2 um of gate at 0.13 um,
# about 20 fF each) and its wire, so 50 fF covers every output.
set_load 0.05 [all_outputs]

# Asynchronous inputs
# sel and en come from outside with no relation to clk. Only the first synchroniser stage samples
# them, and the second stage gives a metastable first stage a period to settle, so their hold
# checks are removed. The max delay of 1 ns keeps the skew between the two sel bits well below one
# period, so that a torn code lasts one sample at most, and keeps the input path small against
# the settling budget.
set asynchronous_inputs [get_ports {sel[*] en}]
set_input_delay 0.0 -clock clk $asynchronous_inputs
set_max_delay 1.0 -ignore_clock_latency -from $asynchronous_inputs
set_false_path -hold -from $asynchronous_inputs

# en low is also the asynchronous clear of the enable path and the output registers. Its release
# needs no recovery or removal margin, because at that moment every cleared register other than
# a first synchroniser stage has its reset value on its D input. Its D comes from a register that
# is still cleared, or from the decode, which is 0 while en_now is low. The max delay above
# applies to the clear too, so en low turns the switch off within about 1 ns, with or without a
# clock.

# Outputs
# The controls feed the analog gate drivers, not a register. A change of throw puts one clock
# period between the old series control falling and the new one rising, and any skew between the
# controls comes out of it. The output delay of 3 ns holds every clock-to-output below 1 ns,
# so the skew stays below a quarter period.
set_output_delay 3.0 -clock clk [all_outputs]
set_output_delay 0.0 -min -clock clk [all_outputs]
