current_design sram16x16_bist

# MACRO FIGURES
# From the transistor-level macro with the extracted array (doc/timing_notes.rst, make timing-char
# and the access row): setup -0.20 ns at ss_cold and -0.10 ns at ff_hot, taken as 0; hold 0.45 ns
# at ss_cold; access 3.84 ns at ss_cold; the fastest read 1.30 ns at ff_hot (model bench), taken as 1.0.
set macro_setup 0.0        ;# CEN, WEN, A, D setup before the macro's rising CLK (ns)
set macro_hold 0.45        ;# CEN, WEN, A, D hold after the macro's rising CLK (ns)
set macro_access_max 3.84  ;# rising CLK to Q valid, longest, slow corner (ns)
set macro_access_min 1.0   ;# rising CLK to Q moving, shortest, fast corner (ns)

# HOST FIGURES
set host_input_max 4.0     ;# start and rst_n after the host's rising clk (ns)
set host_input_min 0.0
set host_output_max 4.0    ;# done, fail, fail_addr setup before the host's rising clk (ns)
set host_output_min 0.0
set port_load 0.010        ;# every output (pF)

# CLOCK
set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load $port_load [all_outputs]

# MACRO PINS
# Every macro pin is referenced to the rising edge of clk at the port, where the macro takes its
# clock. CEN, WEN, A and D leave falling-edge registers at 10 ns and the macro latches them at
# 20 ns, so setup leaves 10 - 0.0 = 10 ns. They must hold 0.45 ns past the rising edge at 0 ns
# (and at 20 ns), which leaves 10 - 0.45 = 9.55 ns for hold. Q is valid 3.84 ns after the rising
# edge at 0 ns and is captured at 10 ns, so setup leaves 10 - 3.84 = 6.16 ns. The next read moves
# Q at 21 ns at the earliest, 11 ns after that capture. Both corners take both access times, which
# is pessimistic at each.
set macro_inputs [get_ports {CEN WEN A[*] D[*]}]
set_output_delay -clock clk -max $macro_setup $macro_inputs
set_output_delay -clock clk -min [expr {-$macro_hold}] $macro_inputs
set_input_delay -clock clk -max $macro_access_max [get_ports {Q[*]}]
set_input_delay -clock clk -min $macro_access_min [get_ports {Q[*]}]

# HOST PINS
# The host is taken to run from rising-edge registers on clk and to use a fifth of the period
# outside, which leaves half a period less 4 ns for each host path. rst_n is timed as an input
# too, because its release must come from a host register on clk for recovery and removal at the
# falling-edge registers to hold.
set host_inputs [get_ports {start rst_n}]
set host_outputs [get_ports {done fail fail_addr[*]}]
set_input_delay -clock clk -max $host_input_max $host_inputs
set_input_delay -clock clk -min $host_input_min $host_inputs
set_output_delay -clock clk -max $host_output_max $host_outputs
set_output_delay -clock clk -min $host_output_min $host_outputs
