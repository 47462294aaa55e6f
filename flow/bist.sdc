# BIST timing constraints

current_design bist

# clock
create_clock -name CLK -period 20.0 [get_ports CLK]

# on-chip variation on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# macro inputs
# The macro needs A, D, WE and SLEEP 1.0 ns before its rising edge and holds them 0.5 ns after it.
set macro_inputs [get_ports {A[*] D[*] WE SLEEP}]
set_output_delay -clock CLK -max 1.0 $macro_inputs
set_output_delay -clock CLK -min -0.5 $macro_inputs

# read data
# Q arrives between the fastest access time measured and the specification's access time limit.
set_input_delay -clock CLK -max 5.0 [get_ports {Q[*]}]
set_input_delay -clock CLK -min 1.3 [get_ports {Q[*]}]

# test control, from and to registers on CLK
set_input_delay -clock CLK -max 4.0 [get_ports {start reset_n}]
set_input_delay -clock CLK -min 0.0 [get_ports {start reset_n}]
set_output_delay -clock CLK -max 4.0 [get_ports {busy done fail fail_address[*]}]
set_output_delay -clock CLK -min 0.0 [get_ports {busy done fail fail_address[*]}]

# macro pins and their routes, estimated
set_load 0.01 [all_outputs]
