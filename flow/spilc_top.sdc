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
# 20 fF, as the loop and blocks benches carry it) and its unit's switch
# gates (about 5 fF in the line bench); the routed wire inside the logic
# comes from the parasitics. The coarse lines and the flags carry less than
# 50 fF.
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
set_load 0.025 [get_ports {on_units[*] off_units[*]}]
set_load 0.05 [get_ports {coarse[*] fine[*] prop en div_rst_n locked fail}]
set_load 0.02 [get_ports {prdata[*] pready pslverr}]

# Detector decision
# early moves 250 to 400 ps after the rising edge of ref and is captured on
# the falling edge; the rising-edge logic takes it half a cycle later.
set_input_delay -clock ref_clk -max 0.40 [get_ports early]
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
