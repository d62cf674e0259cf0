# spilc_top timing constraints

current_design spilc_top

# Clocks
# ref_clk is the 125 MHz reference from ref_buf. pclk is the register bus
# clock, taken at up to 100 MHz and asynchronous to ref.
set ref_period 8.0
set bus_period 10.0
create_clock -name ref_clk -period $ref_period [get_ports ref_clk]
create_clock -name pclk -period $bus_period [get_ports pclk]
set_clock_uncertainty 0.1 [all_clocks]

# Derate every delay by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Input drive and output load
# Each bank line carries its route from the logic's edge to the bank (120 um,
# 20 fF, as the loop and blocks benches carry it) and its lines inside the
# drawn bank, 5 to 282 fF by .ac at typ of its extraction; the routed wire
# inside the logic comes from the parasitics. The coarse lines and the flags
# carry less than 50 fF.
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
set_load 0.302 [get_ports {on_units[0] off_units[0]}]
set_load 0.258 [get_ports {on_units[1] off_units[1]}]
set_load 0.252 [get_ports {on_units[2] off_units[2]}]
set_load 0.050 [get_ports {on_units[3] off_units[3]}]
set_load 0.095 [get_ports {on_units[4] off_units[4]}]
set_load 0.102 [get_ports {on_units[5] off_units[5]}]
set_load 0.147 [get_ports {on_units[6] off_units[6]}]
set_load 0.154 [get_ports {on_units[7] off_units[7]}]
set_load 0.200 [get_ports {on_units[8] off_units[8]}]
set_load 0.208 [get_ports {on_units[9] off_units[9]}]
set_load 0.026 [get_ports {on_units[10] off_units[10]}]
set_load 0.294 [get_ports {on_units[11] off_units[11]}]
set_load 0.263 [get_ports {on_units[12] off_units[12]}]
set_load 0.243 [get_ports {on_units[13] off_units[13]}]
set_load 0.054 [get_ports {on_units[14] off_units[14]}]
set_load 0.085 [get_ports {on_units[15] off_units[15]}]
set_load 0.106 [get_ports {on_units[16] off_units[16]}]
set_load 0.137 [get_ports {on_units[17] off_units[17]}]
set_load 0.158 [get_ports {on_units[18] off_units[18]}]
set_load 0.190 [get_ports {on_units[19] off_units[19]}]
set_load 0.212 [get_ports {on_units[20] off_units[20]}]
set_load 0.288 [get_ports {on_units[21] off_units[21]}]
set_load 0.269 [get_ports {on_units[22] off_units[22]}]
set_load 0.237 [get_ports {on_units[23] off_units[23]}]
set_load 0.060 [get_ports {on_units[24] off_units[24]}]
set_load 0.079 [get_ports {on_units[25] off_units[25]}]
set_load 0.112 [get_ports {on_units[26] off_units[26]}]
set_load 0.131 [get_ports {on_units[27] off_units[27]}]
set_load 0.137 [get_ports {on_units[28] off_units[28]}]
set_load 0.184 [get_ports {on_units[29] off_units[29]}]
set_load 0.218 [get_ports {on_units[30] off_units[30]}]
set_load 0.034 [get_ports {on_units[31] off_units[31]}]
set_load 0.282 [get_ports {on_units[32] off_units[32]}]
set_load 0.276 [get_ports {on_units[33] off_units[33]}]
set_load 0.231 [get_ports {on_units[34] off_units[34]}]
set_load 0.067 [get_ports {on_units[35] off_units[35]}]
set_load 0.073 [get_ports {on_units[36] off_units[36]}]
set_load 0.119 [get_ports {on_units[37] off_units[37]}]
set_load 0.126 [get_ports {on_units[38] off_units[38]}]
set_load 0.172 [get_ports {on_units[39] off_units[39]}]
set_load 0.179 [get_ports {on_units[40] off_units[40]}]
set_load 0.225 [get_ports {on_units[41] off_units[41]}]
set_load 0.040 [get_ports {on_units[42] off_units[42]}]
set_load 0.05 [get_ports {coarse[*] fine[*] prop en div_rst_n locked fail}]
set_load 0.02 [get_ports {prdata[*] pready pslverr}]

# Detector decision
# early changes from 0.25 ns after ref's rising edge, later for decisions near
# the balance (536 ps after the reference edge in the balance run at typ). The
# 1.0 ns maximum is a bound with margin over the slow decisions near the
# balance. early is captured on the falling edge, and the rising-edge logic
# takes it half a cycle later.
set_input_delay -clock ref_clk -max 1.0 [get_ports early]
set_input_delay -clock ref_clk -min 0.25 [get_ports early]

# Reference-domain reset
# rst_n is released by a synchroniser in the ref domain of the SoC.
set_input_delay -clock ref_clk -max 1.0 [get_ports rst_n]
set_input_delay -clock ref_clk -min 0.2 [get_ports rst_n]

# Divider state
# div8's state changes at every reference edge in lock and enters the logic
# through two-flop synchronisers on both edges of ref. It is a Johnson code,
# so one bit changes at a time and the bits need no matching.
set_input_delay -clock ref_clk 0.0 [get_ports {div_state[*]}]
set_false_path -from [get_ports {div_state[*]}]

# Codes, bank lines and controls
# Every ref-domain output settles within half a reference cycle of the edge
# that launches it, clear of the next decision.
set ref_outputs [get_ports {coarse[*] fine[*] prop on_units[*] off_units[*] en div_rst_n}]
set_output_delay -clock ref_clk -max [expr {$ref_period / 2}] $ref_outputs
set_output_delay -clock ref_clk -min 0.0 $ref_outputs

# Flags
# locked and fail are levels that the SoC reads through its own
# synchronisers. locked also drops at a falling edge of ref, so each flag
# must settle within half a reference cycle of whichever edge launches it.
set_max_delay [expr {$ref_period / 2}] -to [get_ports {locked fail}]

# Register bus
set bus_inputs [get_ports {presetn psel penable pwrite paddr[*] pwdata[*]}]
set_input_delay -clock pclk -max [expr {0.3 * $bus_period}] $bus_inputs
set_input_delay -clock pclk -min 0.0 $bus_inputs
set bus_outputs [get_ports {prdata[*] pready pslverr}]
set_output_delay -clock pclk -max [expr {0.3 * $bus_period}] $bus_outputs
set_output_delay -clock pclk -min 0.0 $bus_outputs

# Handshake between the bus and ref domains
# The request and acknowledge toggles pass two-flop synchronisers, and the
# shadow and snapshot words they carry are held still for two cycles of the
# receiving clock. Each crossing must arrive within one reference cycle, and
# no hold relation exists between the two clocks.
set_max_delay $ref_period -from [get_clocks pclk] -to [get_clocks ref_clk]
set_max_delay $ref_period -from [get_clocks ref_clk] -to [get_clocks pclk]
set_false_path -hold -from [get_clocks pclk] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks pclk]
