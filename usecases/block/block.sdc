# Budrift demo block: timing constraints for OpenSTA (sta.py).
# The block's logic inputs and outputs are timed against one virtual 100 MHz
# clock (the DCO output CLK is a free-running ring, not a clock of this
# interface). Inputs arrive at the clock edge with a 0.1 ns slew, outputs drive
# 5 fF, CLK the 50 fF it is buffered for (tbuf_c50f).
create_clock -name vclk -period 10
# STOPN opens the TDC slice's sampling latch (rising, 5 ns after the vclk edge at which
# START arrives) and closes it on its falling edge (the next vclk edge): the slice's Liberty
# setup/hold of IN against STOPN falling and its STOPN -> D delay are timed on the routed block.
create_clock -name stop -period 10 -waveform {5 10} [get_ports STOPN]
set logic_in  [get_ports {EN CODE0 CODE1 CODE2 CODE3 REF REQ0 REQ1 REQ2 START}]
set logic_out [get_ports {CLK UP DN GNT0 GNT1 GNT2 BUSY SOLO_N ID0 ID1 TDC_D TDC_OUT BB_UP BB_DN PF_UP PF_DN}]
set_input_delay 0 -clock vclk $logic_in
set_input_transition 0.1 [concat $logic_in [get_ports STOPN]]
set_output_delay 0 -clock vclk $logic_out
set_load 0.005 $logic_out
set_load 0.05 [get_ports CLK]
