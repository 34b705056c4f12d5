current_design chows_ctrl

# bit clock
create_clock -name clkb -period 6.25 [get_ports clkb]
set_clock_transition 0.1 [get_clocks clkb]

if { [info exists ::clock_tree_built] && $::clock_tree_built } {
  set_propagated_clock [all_clocks]
}

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]
# The comparator's clock pin took 8.3 fF at typical (7.9 fF at ss_1v08_0c), measured as the
# charge of a rising edge in a copy of the decision bench, and its wire is 15 fF.
set_load 0.024 [get_ports comp_clk]

# comparator decision
# dec counts from the comparator's clock, the gated copy of clkb. The decision bench gives dec
# 1.69 ns after that clock at 1 mV and ss_1v08_0c for the polarity decision after the idle
# cycles, the slowest, on the extracted comparator with the set-reset latch and the controller's
# load on dec. The rest is kept for inputs below 1 mV. dec holds until the next decision starts,
# which takes at least 0.3 ns.
set_input_delay -clock clkb -reference_pin [get_pins comp_gate/GCLK] -max 1.9 [get_ports dec]
set_input_delay -clock clkb -reference_pin [get_pins comp_gate/GCLK] -min 0.3 [get_ports dec]

# polarity
# The polarity latch is open in the low phase after decision 1, while the first window test
# reads dec itself. Every other reader of the polarity is opened a bit cycle later at the
# earliest, so its paths get one more cycle.
set_multicycle_path -setup 2 -from [get_cells {polarity$_DLATCH_P_}]
set_multicycle_path -hold 1 -from [get_cells {polarity$_DLATCH_P_}]

# sample clock
# clks changes on a falling edge of clkb and is sampled on the next rising edge.
set_input_delay -clock clkb -clock_fall -max 1.0 [get_ports clks]
set_input_delay -clock clkb -clock_fall -min 0.0 [get_ports clks]

# reset
# rst_n is asynchronous to clkb, so it has no input delay and no hold check. Only its spread is
# bounded: its release must reach every register within 3.0 ns, just under half a bit cycle.
set_max_delay 3.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# bottom-plate drivers
# The DAC controls must leave time for the driver chain (0.6 ns), DAC settling (1.4 ns) and a
# margin (0.1 ns) before the comparator's clock next rises, so they count from that pin.
set dac_controls [get_ports {p_a[*] p_b[*] n_a[*] n_b[*] p_l[*] n_l[*]}]
set_output_delay -clock clkb -reference_pin [get_pins comp_gate/GCLK] -max 2.1 $dac_controls
set_output_delay -clock clkb -reference_pin [get_pins comp_gate/GCLK] -min 0.0 $dac_controls

# output code
# DOUT must settle 1.0 ns before the falling edge on which DRDY rises, and DRDY 1.0 ns before
# the rising edge that follows.
set_output_delay -clock clkb -clock_fall -max 1.0 [get_ports {dout[*]}]
set_output_delay -clock clkb -clock_fall -min 0.0 [get_ports {dout[*]}]
set_output_delay -clock clkb -max 1.0 [get_ports drdy]
set_output_delay -clock clkb -min 0.0 [get_ports drdy]
