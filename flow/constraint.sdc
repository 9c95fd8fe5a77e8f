#--------------------------------------------------------------------------------------------------
# constraint.sdc: the decoder at the 1 GS/s symbol clock
#--------------------------------------------------------------------------------------------------

# ---- clock ----
create_clock -name CLK -period 1.000 [get_ports CLK]

set inputs  [delete_from_list [all_inputs] [get_ports CLK]]
set outputs [all_outputs]

# ---- drivers and loads ----
# The clock and the inputs arrive through the kit's buffer cells, as in the benches.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports CLK]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $inputs
# a switch driver's first inverter (4.5 um of gate) or a DAC bit's inverter, and the wire into the core
set_load 0.010 $outputs

# ---- port budgets ----
# Inputs count from the clock at the CLK pin, where the outside's registers take it: 20 % of the
# period for their clock-to-Q and the buffer.
set_input_delay  -clock CLK -max 0.200 $inputs
# At least 0.15 ns: the fastest flop of the outside at the fast corner and the buffer at the pin.
set_input_delay  -clock CLK -min 0.150 $inputs
# Outputs count from the clock at the registers: the clock-to-switch delay is measured and the
# sampling follows it, so the block's own tree is latency, not budget.
set at_registers [lindex [all_registers -clock_pins] 0]
# switch controls: the drivers and the switches' settling take 0.3 ns of the symbol
set_output_delay -clock CLK -reference_pin $at_registers -max 0.300 [get_ports {S[*]}]
# weights: the DACs settle over many symbols, so they need only arrive within the cycle
set_output_delay -clock CLK -reference_pin $at_registers -max 0.000 [get_ports {DA[*] DB[*]}]
set_output_delay -clock CLK -reference_pin $at_registers -min 0.000 $outputs

# ---- exceptions ----
# DA and DB follow the PHASE pins through the table only in reset and until the first load is shown,
# while the setting is held; in operation they come from the weight registers.
set_false_path -from [get_ports {PHASE[*]}] -to [get_ports {DA[*] DB[*]}]
# Reset asserts asynchronously and the outputs' values in reset are static; its release keeps its
# recovery and removal checks.
set_false_path -from [get_ports RST_N] -to $outputs

# The code is sampled into phase_s when the decoder's count is 0, and decoded_q, which follows it, is
# taken only when the count is 3: that path has two cycles by construction.
set taken  [get_cells {phase_s*}]
set loaded [get_cells {decoded_q*}]
set_multicycle_path -setup 2 -from $taken -to $loaded
set_multicycle_path -hold  1 -from $taken -to $loaded

# The weights change at most once in four cycles and the DACs take tens of ns to follow them, so DA
# and DB are given two cycles; the switch controls S keep one.
set_multicycle_path -setup 2 -to [get_ports {DA[*] DB[*]}]
set_multicycle_path -hold  1 -to [get_ports {DA[*] DB[*]}]

# ---- derates ----
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -late  -net_delay  1.05
