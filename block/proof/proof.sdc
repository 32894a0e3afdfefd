# virtual clock: the block is combinational, and the clock only gives its
# paths a period to be reported against
create_clock -name virtual_clock -period 10
set_input_delay 0 -clock virtual_clock [all_inputs]
set_output_delay 0 -clock virtual_clock [all_outputs]
