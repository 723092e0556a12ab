current_design metra_logic
create_clock -name ck1g6 -period 625.0000 [get_ports {ck1g6}]
create_generated_clock -name clk_word -source [get_ports {ck1g6}] -divide_by 2 [get_pins {_25669_/Y}]
set_false_path -from [list [get_ports {det}] [get_ports {rst_n}]]
