# novrlm logic constraints (ps, fF)

current_design novrlm_logic

set serial_period 500
set word_period [expr {4 * $serial_period}]

# Symbol window and clock budget (datasheet, Clock budget)
# msb and lsb must change between window_early and window_late after ck2 at the transmitter
# pins. The serialiser's latch b closes two UI before the next word, so the early end
# is no race; the late end is where stream 0 still retimes symbol 0 with margin at ss with
# doubled wire loads and ck2 late by its skew. ck2_uncertainty is the budget between
# clk_ser at this block's pin and ck2 at the transmitter's pin.
set window_early 16
set window_late 146
set ck2_uncertainty 10

# Find the word clock gate
# clk_word is defined on the gate that drives the clk_word port, found by walking back
# through buffers, because its instance name changes with every synthesis run.
proc word_clock_pin {} {
  set pin [get_pins -of_objects [get_nets clk_word] -filter "direction==output"]
  while {[llength $pin] == 1} {
    set cell [get_cells -of_objects $pin]
    set master [get_property [get_lib_cells -of_objects $cell] name]
    if {![string match BUF* $master] && ![string match HB* $master]} {
      return $pin
    }
    set input [get_pins -of_objects $cell -filter "direction==input"]
    set pin [get_pins -of_objects [get_nets -of_objects $input] -filter "direction==output"]
  }
  error "no single driver found for clk_word"
}

# Clocks
# ck2 is the transmitter's clock. The clock source delivers clk_ser at this block's pin and ck2
# at the transmitter's pin on the same edge, so ck2 is a virtual clock with no latency.
create_clock -name clk_ser -period $serial_period [get_ports clk_ser]
create_clock -name ck2 -period $serial_period
set_clock_uncertainty $ck2_uncertainty [get_clocks ck2]
create_generated_clock -name clk_word -source [get_ports clk_ser] -divide_by 4 [word_clock_pin]
set_clock_uncertainty 10 [get_clocks {clk_ser clk_word}]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks {clk_ser clk_word}]
}

# Derate every cell and net by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load
set_input_transition 15 [all_inputs]
set_load 2 [all_outputs]

# Word to output stage
# The word launched as clk_word rises is loaded two clk_ser cycles later, when the count is zero.
set_multicycle_path -setup -end 2 -from [get_clocks clk_word] -to [get_clocks clk_ser]
set_multicycle_path -hold -end 1 -from [get_clocks clk_word] -to [get_clocks clk_ser]

# Word reset release
# word_reset_n changes only as the count goes from 3 to 0, two clk_ser cycles away from
# either rising edge of clk_word. Setup is given those two cycles, and hold is checked one
# clk_ser cycle after the capture edge, which keeps one cycle in hand.
set_multicycle_path -setup -start 2 -from [get_clocks clk_ser] -to [get_clocks clk_word]
set_multicycle_path -hold -start 2 -from [get_clocks clk_ser] -to [get_clocks clk_word]

# Symbol outputs against ck2
# OpenSTA takes an output's uncertainty from the capture clock, so ck2 carries its own.
set symbol_ports [get_ports {msb[*] lsb[*]}]
set_output_delay -clock ck2 -max [expr {$serial_period - $window_late}] $symbol_ports
set_output_delay -clock ck2 -min [expr {-$window_early}] $symbol_ports

# Word inputs and register bus
# The bus and the word source run on clk_word as their registers see it, so their budgets
# count from the mean arrival of clk_word at this block's registers once the tree is built.
source /opt/signoff/sdc.tcl
set word_clock [at_mean_arrival clk_word]
set word_inputs [get_ports {data_word[*] psel penable pwrite paddr[*] pwdata[*]}]
set_input_delay {*}$word_clock -max [expr {0.4 * $word_period}] $word_inputs
set_input_delay {*}$word_clock -min 0 $word_inputs
set bus_outputs [get_ports {prdata[*] pready}]
set_output_delay {*}$word_clock -max [expr {0.4 * $word_period}] $bus_outputs
set_output_delay {*}$word_clock -min 0 $bus_outputs

# Asynchronous inputs
# decision and valid enter through two-flop synchronisers, and reset_n is released through
# one on clk_ser. Each keeps a one-cycle bound on its wire and no hold check.
set async_inputs [get_ports {decision valid reset_n}]
set_input_delay -clock clk_ser 0 $async_inputs
set_max_delay $serial_period -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# Static outputs
# Codes, flags and the comparator strobe set the analog blocks, which do not sample them on
# a clock of this block. They keep a bound of one word cycle and no hold check.
set static_outputs [get_ports {tap_post[*] post1_quarter[*] post2_quarter[*] zq_up[*] zq_down[*] dac_msb[*] dac_lsb[*] comparator_trim[*] ladder_scale[*] level_source replica_state[*] replica_swap replica_mode[*] comparator_clock cal_enable cal_done cal_timeout cal_range}]
set_max_delay $word_period -ignore_clock_latency -to $static_outputs
set_false_path -hold -to $static_outputs
