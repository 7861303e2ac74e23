# rolux_logic: clock, ports and derates
# Times in ns, loads in pF. Port delays count from the registers' mean clock arrival once the
# tree is built (at_mean_arrival, from the sign-off command's sdc.tcl); before it, from the ideal clock.
source /opt/signoff/sdc.tcl

# CLK: 1 MHz, high in the first half of each period
create_clock -name clk -period 1000 [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# on-chip variation, cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {clk rst_n start bs}]
# trim DAC switch gates, RST, and the reader of the codes and words, with their wires
set_load 0.02 [all_outputs]

set outside [at_mean_arrival clk]
# bs: the comparator's SR latch changes when CLKC has risen in the non-overlap gap after CLK's rise
# and the comparator has decided (3.2 ns at most over the corners); bounded at 2 and 30 ns
set_input_delay {*}$outside -max 30.0 [get_ports bs]
set_input_delay {*}$outside -min 2.0 [get_ports bs]
# rst_n (its release timed as recovery and removal), start: from the chip's logic on the same clock,
# within a fifth of the period
set_input_delay {*}$outside -max 200.0 [get_ports {rst_n start}]
set_input_delay {*}$outside -min 0.0 [get_ports {rst_n start}]
# outputs: read by the analog blocks and the chip's logic (word and valid by the logic alone) within a
# fifth of the period
set_output_delay {*}$outside -max 200.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
# rst_int: the channel's RST is released at a clock's start and must have fallen before CLKC rises
# in the non-overlap gap that follows CLK's rise (5.8 ns at the shortest, clkgen_tran): 3 ns
set_output_delay {*}$outside -max 997.0 [get_ports rst_int]
