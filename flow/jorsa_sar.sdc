# Constraints of the SAR logic

# Clocks
# The clock starts at the output of the pin's gate (CLK AND EN), so the tree is
# built behind it and the gate stays the only load on CLK. The gate's own delay
# is common to every register and to cmpclk.
create_clock -name clk -period 12.5 [get_pins clock_gate/X]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# Drive and load
set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]
set_load 0.010 [all_outputs]

# Comparator output
# The comparator resolves while CLK is low, into a decision latch that is open
# for that low phase and closes on the rising edge. We allow 4 ns after the
# falling edge: up to 2.5 ns of decision time plus the way out through cmpclk
# and back. The comparator's output latch holds the decision through its
# reset, so cmp moves no earlier than the next evaluation.
set_input_delay -clock clk -clock_fall -max 4.0 [get_ports cmp]
set_input_delay -clock clk -clock_fall -min 0.3 [get_ports cmp]

# A decision latch moves only while its own mask holds DP and DN low, so its
# paths to them, open or through a borrowed cmp, are false. The mask's rise
# behind the closed latch is timed as usual.
set_false_path -from [all_registers -level_sensitive] -to [get_ports {down_p[*] down_n[*]}]

# EN is asynchronous to CLK. The two-flop synchroniser releases the reset a
# cycle after it, and keeps the runt first pulse of the gate away from the
# sequencer, so no path from EN is timed.
set_false_path -from [get_ports en]

# Outputs
# Every output drives a kit buffer or level shifter in the analog macro, and
# 2 ns covers its delay with the wire to it.
set data_outputs [get_ports {sample down_p[*] down_n[*] dout[*] done}]
set_output_delay -clock clk 2.0 $data_outputs

# cmpclk is the comparator's clock and has no capture edge outside. We bound
# its delay from the gated clock instead, because the 4 ns budget of cmp counts
# on it.
set_max_delay 1.0 -through [get_pins clock_gate/X] -to [get_ports cmpclk]
