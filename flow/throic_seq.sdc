current_design throic_seq

create_clock -name clock -period 100 [get_ports clock]

# reset_n comes from the top level's synchroniser on the same clock, a register and a route away
set_input_delay 20 -clock clock [get_ports reset_n]

# the phases are levels for the column's switches, and no register there captures them. Each
# edge must reach the macro pin within 20 ns of its clock edge, which leaves 80 ns of the period
# for the phase lines across the array and the column's buffers.
set_output_delay 80 -clock clock [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
