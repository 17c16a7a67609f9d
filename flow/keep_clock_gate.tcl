# Clock gate at the pin
# Resizing, buffering and port buffers are kept off the gate and the raw CLK
# net, which would otherwise toggle in power-down.
set_dont_touch [get_cells clock_gate]
set_dont_touch [get_nets clk]
