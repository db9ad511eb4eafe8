# units: ps and fF (asap7 liberty)

create_clock -name clk_ref -period 2000 [get_ports clk_ref]
create_clock -name ck2 -period 500 [get_ports ck2]

# clk_word is ck2 divided by four on its falling edges and gated by a latch and an AND gate;
# the clock is made on the gate's output, because a clock on the divider's own register stops
# the tree builder
set word_gate [get_pins -of_objects [get_nets clk_word] -filter "direction == output"]
create_generated_clock -name clk_word -source [get_ports ck2] -edges {2 6 10} $word_gate

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# rank2 launches d and e on ck2's rise; the gearbox takes them on the fall. Least 28.9 ps (ff,
# the DEMUX chain run's loads), most 62.1 ps (ss at the whole lane's own loads, clean-clone run of
# 00ffe58, schematic, as read in the fourth design review; the chain run's 56.3 ps fell short)
set_input_delay -clock ck2 -min 28.9 [get_ports {d[*] e[*]}]
set_input_delay -clock ck2 -max 62.1 [get_ports {d[*] e[*]}]

set_driving_cell -lib_cell BUFx2_ASAP7_75t_R [all_inputs]
set_load 4 [all_outputs]

# the comparator answers on clk_ref as it leaves clk_refdiv, ahead of this block's tree
set_input_delay -clock clk_ref -min 0 [get_ports cmp]
set_input_delay -clock clk_ref -max 400 [get_ports cmp]

# the host's apb and the analog controls count from the mean clock arrival at the registers
source /opt/signoff/sdc.tcl
set ref_clock [at_mean_arrival clk_ref]
set word_clock [at_mean_arrival clk_word]
set ref_inputs [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set_input_delay {*}$ref_clock -min 0 $ref_inputs
set_input_delay {*}$ref_clock -max 400 $ref_inputs
set ref_outputs [get_ports {prdata[*] pready trim[*] ctle_g[*] en idle div_rst cal_en status[*]}]
set_output_delay {*}$ref_clock -min 0 $ref_outputs
set_output_delay {*}$ref_clock -max 400 $ref_outputs
set word_outputs [get_ports {word[*] pi_t[*] pi_s[*]}]
set_output_delay {*}$word_clock -min 0 $word_outputs
set_output_delay {*}$word_clock -max 400 $word_outputs

# the reset and the idle request are asynchronous and enter through synchronisers: bounded to
# one ck2 period, with no hold check
set async_inputs [get_ports {rst_n idle_req}]
set_max_delay 500 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# clk_ref against ck2 and clk_word: every crossing is a two-flop synchroniser, the handshake of
# rx_handoff, or the wake advance, which changes only while clk_word is gated and is first used
# at least two ck2 periods after the gate's enable; each is bounded instead of timed
set_max_delay 500 -ignore_clock_latency -from [get_clocks clk_ref] -to [get_clocks ck2]
set_max_delay 500 -ignore_clock_latency -from [get_clocks ck2] -to [get_clocks clk_ref]
set_max_delay 1000 -ignore_clock_latency -from [get_clocks clk_ref] -to [get_clocks clk_word]
set_max_delay 1000 -ignore_clock_latency -from [get_clocks clk_word] -to [get_clocks clk_ref]
set_false_path -hold -from [get_clocks clk_ref] -to [get_clocks {ck2 clk_word}]
set_false_path -hold -from [get_clocks {ck2 clk_word}] -to [get_clocks clk_ref]
