current_design sram16x16_bist

# MACRO FIGURES
# Hold comes from make timing-char on the macro with the extracted array (doc/timing_notes.rst), the
# worst of CEN, WEN, each address bit, D0 and D15 going to either level. It read 0.275 ns at ss_cold
# and is taken as 0.3 ns. The setup is not characterised on the current macro, where an input
# 0.05 ns after CLK fails, so macro_setup is a bound with margin, not a measurement. The longest
# access is the specification's limit rather than the 4.1 ns measured at ss_cold, so that the collar
# reads right from any macro that meets the limit. The shortest is the model bench's fastest read,
# 1.34 ns at ff_hot, taken as 1.0 ns.
set macro_setup 1.0        ;# CEN, WEN, A, D setup before the macro's rising CLK, a bound (ns)
set macro_hold 0.3         ;# CEN, WEN, A, D hold after the macro's rising CLK (ns)
set macro_access_max 8.0   ;# rising CLK to Q valid, the specification's limit at 1.4 V, slow, -20 C (ns)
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
# 20 ns, so setup has half a period less macro_setup. They must hold for macro_hold past the
# rising edge at 0 ns, which leaves half a period less macro_hold for hold.
#
# Q of the read latched at 0 ns is valid macro_access_max later and is captured by rising-edge
# registers a full period after that edge, which leaves the input path 12 ns for setup. The macro
# latches the next access at the capture edge itself, and its Q can move macro_access_min after
# it. That is all the hold margin that the capture registers have, less their clock insertion
# delay. Both corners take both access times, which is pessimistic at each.
set macro_inputs [get_ports {CEN WEN A[*] D[*]}]
set_output_delay -clock clk -max $macro_setup $macro_inputs
set_output_delay -clock clk -min [expr {-$macro_hold}] $macro_inputs
set_input_delay -clock clk -max $macro_access_max [get_ports {Q[*]}]
set_input_delay -clock clk -min $macro_access_min [get_ports {Q[*]}]

# HOST PINS
# The host is taken to run from rising-edge registers on clk and to use a fifth of the period
# outside, which leaves half a period less 4 ns for each host path. rst_n is timed as an input
# too, because its release must come from a host register on clk for recovery and removal to hold
# at the registers of both clock edges.
set host_inputs [get_ports {start rst_n}]
set host_outputs [get_ports {done fail fail_addr[*]}]
set_input_delay -clock clk -max $host_input_max $host_inputs
set_input_delay -clock clk -min $host_input_min $host_inputs
set_output_delay -clock clk -max $host_output_max $host_outputs
set_output_delay -clock clk -min $host_output_min $host_outputs

# STATIC OUTPUT
# SLEEP is tied low and may change only while the macro is idle with its clock low, so it is static.
set_false_path -to [get_ports SLEEP]
