# NEWTAP tap logic: 20 MHz clk, slicer signs, asynchronous controls, DAC codes.

current_design newtap_logic

# 20 MHz, 50% duty
set clk_period 50.0
create_clock -name clk -period $clk_period -waveform {0 25} [get_ports clk]
# reference jitter and tree noise
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5% on-chip variation, early and late, on cells and nets
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# Liberty's limit, held on clock nets too
set_max_fanout 8 [current_design]

set slicer_inputs [get_ports {sgn_e sgn_g}]
set async_inputs  [get_ports {rst_n enable speed}]
set dac_outputs   [get_ports {trim_e[*] trim_g[*] weight[*] therm[*] therm_n[*]}]

# pins driven by an ordinary buffer on the analog side
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
# a DAC switch gate and its wire
set_load 0.010 $dac_outputs

# Slicer signs change about 5 ns after the falling edge and are captured at the
# next rising edge. Counted from the falling edge: 10 ns late (the 5 ns and as
# much again for a slow decision, 35 ns into the period), never before the edge.
set_input_delay -clock clk -clock_fall -max 10.0 $slicer_inputs
set_input_delay -clock clk -clock_fall -min 0.0 $slicer_inputs

# DAC codes valid 2 ns after the rising edge at the clk pin, tree included;
# the DACs then settle over the remaining 48 ns of the period.
set_output_delay -clock clk -max [expr {$clk_period - 2.0}] $dac_outputs
set_output_delay -clock clk -min 0.0 $dac_outputs

# Asynchronous levels into two-flop synchronisers (rst_n: its release). The
# input delay names a clock only so that the timer reaches the first stage;
# the bound below, a fifth of the period on the wire, replaces its setup check.
set_input_delay -clock clk 0.0 $async_inputs
set_max_delay 10.0 -ignore_clock_latency -from $async_inputs
# asynchronous to clk: no hold relation
set_false_path -hold -from $async_inputs
