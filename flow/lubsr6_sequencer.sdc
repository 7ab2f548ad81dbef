# lubsr6 sequencer constraints

source /opt/signoff/sdc.tcl

set period 25.0
set input_max 10.0
set input_min 0.3
set output_max 2.0
set output_min 0.0

# Clock
create_clock -name CLK -period $period [get_ports CLK]

# Drive as in the benches, loads estimated for 16 columns and the replica
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.060 [get_ports WLEN_N]
set_load 0.150 [get_ports PRE_N]
set_load 0.060 [get_ports {SAE WDEN}]
set_load 0.040 [get_ports DLE]
set_load 0.030 [get_ports WMODE]
set_load 0.050 [get_ports HDR_N]
set_load 0.020 [get_ports {A[*] BLEED_EN}]
set_load 0.010 [get_ports REPLICA_OFF]
set_load 0.010 [get_ports READY]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Address and control latches, outputs
# The latches close at CLK rising, so EN, WE and ADDR are timed against
# that edge, from the mean clock arrival at the registers.
set outside [at_mean_arrival CLK]
set clocked_inputs [get_ports {EN WE ADDR[*]}]
set_input_delay {*}$outside -max $input_max $clocked_inputs
set_input_delay {*}$outside -min $input_min $clocked_inputs
set_output_delay {*}$outside -max $output_max [all_outputs]
set_output_delay {*}$outside -min $output_min [all_outputs]

# Time the latches from CLK alone
# The delayed precharge keeps the latches and DLE closed after CLK falls
# until precharge is back on, and the latches' own outputs reach it through
# PRE_N, a loop. Disable the delay cell's arc, so the latches open at CLK
# falling for the timer. The closing edge at CLK rising does not depend on
# it, and the order at the end of a write (word line, then write drivers,
# then precharge, then DLE and the latches) is held by the delay cells in
# series and checked on the transistors. Note that the timer breaks the loop
# again by itself, at an arc that it picks from the netlist alone
# (report_disabled_edges lists it as "loop"), and paths through that arc are
# not timed.
set_disable_timing -from A -to X [get_cells pre_delay]

# Bound the replica bitline's detector
# RDONE comes from the replica bitline in the high phase of CLK, at no fixed
# time, so it has no input delay. What it needs is a short delay to the word
# line enable and the sense enable. The read budget gives RDONE to SAE
# 0.6 ns. The bound here is 1.0 ns at the slow Liberty corner (-40 C, 1.60 V)
# with the derate, and the read bench holds the access time itself. The
# output delay at the ports counts against the bound, so it is added.
set rdone_bound 1.0
set_max_delay [expr {$rdone_bound + $output_max}] -ignore_clock_latency \
    -from [get_ports RDONE] -to [get_ports {SAE WLEN_N}]

# RDONE has no minimum, because nothing samples it.
set_false_path -hold -from [get_ports RDONE]

# Bound sleep and reset
# SLEEP and RESET_N are asynchronous. The header and the bleed follow them
# at once, the wake counter's first two stages synchronise the release, and
# asleep samples SLEEP only while the macro is idle. The bound of 5 ns holds
# for every endpoint, with the output delay included at the ports.
set_max_delay 5.0 -ignore_clock_latency -from [get_ports {SLEEP RESET_N}]

# SLEEP and RESET_N keep no hold check, because no clock launches them.
set_false_path -hold -from [get_ports {SLEEP RESET_N}]
