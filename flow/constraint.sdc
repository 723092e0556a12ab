current_design metra_logic

# Times in ps and loads in fF, as the asap7 Liberty has them
set ck1g6_period 625
set word_period  1250
set io_fraction  0.2

# CLOCKS
create_clock -name ck1g6 -period $ck1g6_period [get_ports ck1g6]

# The word clock is the divider flop in rx_deser. It is declared on the gate that drives the clk_word
# net, not on the flop's own output, because the tree builder stops on a clock whose source pin also
# feeds its flop's D. The gate is looked up by its net, since synthesis names it freely.
set word_clock_pin [get_pins -of_objects [get_nets clk_word] -filter "direction == output"]
create_generated_clock -name clk_word -source [get_ports ck1g6] -divide_by 2 $word_clock_pin

# The pair registers load on the ck1g6 edge where clk_word falls, so each pair holds for a whole
# ck1g6 period after the clk_word edge that captures it, and the word clock's own reset is released a
# ck1g6 period before the divider's first edge. Their hold checks are moved to the next ck1g6 edge.
set word_crossing [get_cells -filter "ref_name =~ DFF*" {deser.pair_data* deser.pair_monitor* fast_reset.rst_sync_n*}]
set_multicycle_path -hold 1 -from $word_crossing -to [get_clocks clk_word]

# ON-CHIP VARIATION
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# INPUTS
# d and m leave the lane's demux on the rising edge of ck1g6. The minimum is the demux bench's
# ck1g6_to_word_min_ps at fast on the schematic, 19.74 ps (signoff sim signoff/metra.toml demux
# --corner fast), rounded down.
set lane_clock_to_output_min 19.7
set_input_delay -max [expr {$ck1g6_period * $io_fraction}] -clock ck1g6 [get_ports {d[*] m[*]}]
set_input_delay -min $lane_clock_to_output_min -clock ck1g6 [get_ports {d[*] m[*]}]

# The register port is driven and read on the word clock that the logic sends out, so its delays
# count from that clock at the clk_word port.
set word_port [get_ports clk_word]
set register_inputs [get_ports {reg_addr[*] reg_write reg_wdata[*]}]
set_input_delay -max [expr {$word_period * $io_fraction}] -clock clk_word -reference_pin $word_port $register_inputs
set_input_delay -min 0 -clock clk_word -reference_pin $word_port $register_inputs

# rst_n asserts every flop at once and is released through reset_sync, and det is the lane's
# comparator with no clock relation, read only through sync2. Neither has a timing relation to
# either clock, so both are cut here.
set_false_path -from [get_ports {rst_n det}]

# OUTPUTS
# The word and the register port are read on clk_word at its port. The lane's codes drive its DACs
# and switches, which have no clock, and are held to the same budget so that each settles in a word
# period. clk_word itself is the clock that goes out with them.
set word_outputs [get_ports {reg_rdata[*] word[*] t0[*] t1[*] t2[*] t3[*] mtrim[*] thr[*] mph[*] mdly[*]
                             medge agc[*] dsel[*] cal ready fail fail_code[*]}]
set_output_delay -max [expr {$word_period * $io_fraction}] -clock clk_word -reference_pin $word_port $word_outputs
set_output_delay -min 0 -clock clk_word -reference_pin $word_port $word_outputs

set_load 2 [all_outputs]
