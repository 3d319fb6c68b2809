# Constraints of the crossing design. Times in ns and loads in pF, the libraries' units.

# the latch is enabled by sleep_b, which is its clock
create_clock -name sleep_b -period 20 [get_ports sleep_b]
set_propagated_clock [all_clocks]

set_input_delay 1.0 -clock sleep_b [get_ports {data_in enable_in sleep}]
set_output_delay 1.0 -clock sleep_b [get_ports data_out]

# every input port at the kit's third slew index, so that no pin is timed below the table's first index
set_input_transition 0.0531329 [all_inputs]

# a receiver in the switched domain
set_load 0.005 [get_ports data_out]
