# No tree on clk, whose buffers would switch through power-down
set_cts_config -skip_nets clk
