# ==============================================================================
# constraint.sdc    Timing constraints of the loop logic
# ==============================================================================

# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------
set ref_period 40.0
create_clock -name ref_clk -period $ref_period [get_ports ref_clk]

# The fb counters are read as 3-bit differences, good for up to seven edges a
# reference cycle, so fb is timed at seven times ref (175 MHz). That is above
# the ring's fastest band over the smallest N.
set fb_period [expr {$ref_period / 7.0}]
create_clock -name fb -period $fb_period [get_ports fb]

# The prescaler's output is counted for the open-loop searches only. Band 0's
# fastest code gives about 30 edges a reference cycle (about 1.3 ns each), and
# the 6-bit count leaves room for 63, so 2.5 ns covers it with margin.
set pre_period 2.5
create_clock -name pre_count -period $pre_period [get_ports pre_count]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Drive and load
# ------------------------------------------------------------------------------
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# ------------------------------------------------------------------------------
# fb and prescaler crossings
# ------------------------------------------------------------------------------
# The Gray counts reach ref through a falling-edge sample and a rising-edge
# flop. The bits must land within one period of their own clock of each other
# so that a sample reads the old or the new count, and hold has no meaning
# across the crossing.
set_max_delay -ignore_clock_latency [expr {0.9 * $fb_period}] \
    -from [get_clocks fb] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks fb] -to [get_clocks ref_clk]
set_max_delay -ignore_clock_latency [expr {0.9 * $pre_period}] \
    -from [get_clocks pre_count] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks pre_count] -to [get_clocks ref_clk]

# The counters leave reset asynchronously to fb and the prescaler. One Gray
# step changes one bit, so a release on an edge leaves the old or the new
# count, and the first count after reset covers a partial cycle in any case.
set_false_path -from [get_clocks ref_clk] -to [get_clocks fb]
set_false_path -from [get_clocks ref_clk] -to [get_clocks pre_count]
set_false_path -from [get_clocks fb] -to [get_clocks pre_count]
set_false_path -from [get_clocks pre_count] -to [get_clocks fb]

# ------------------------------------------------------------------------------
# Reset
# ------------------------------------------------------------------------------
# rst_n is asynchronous. The sequencer leaves reset through the two-flop
# synchroniser, and the register block's flops see their reset value at D
# while no write is made, so its release needs only a bound on the tree.
set_input_delay -clock ref_clk 0.0 [get_ports rst_n]
set_max_delay -ignore_clock_latency [expr {0.25 * $ref_period}] -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# ------------------------------------------------------------------------------
# Retiming flop
# ------------------------------------------------------------------------------
# The flop is clocked by ref at the port, ahead of this logic's clock tree, and
# its decision settles within 500 ps of ref's rising edge. It is captured on
# ref's falling edge and never changes before the rising edge.
set_input_delay -clock ref_clk -max 0.5 [get_ports early]
set_input_delay -clock ref_clk -min 0.0 [get_ports early]

# ------------------------------------------------------------------------------
# Register port, presets and status
# ------------------------------------------------------------------------------
# The bus master runs on ref's rising edge and takes 40 % of the period on
# either side. The presets and the status come from and go to the same master.
set bus_budget [expr {0.4 * $ref_period}]
set bus_inputs [get_ports {reg_we reg_addr[*] reg_wdata[*] preset_en preset_band[*] preset_coarse[*] preset_fine[*]}]
set bus_outputs [get_ports {reg_rdata[*] locked stage[*]}]

set_input_delay  -clock ref_clk -max $bus_budget $bus_inputs
set_input_delay  -clock ref_clk -min 0.0         $bus_inputs
set_output_delay -clock ref_clk -max $bus_budget $bus_outputs
set_output_delay -clock ref_clk -min 0.0         $bus_outputs

# ------------------------------------------------------------------------------
# Analog controls
# ------------------------------------------------------------------------------
# The DAC and its pole switch, band bank, pump switches, PFD hold and forces,
# prescaler and output gate have no clock from this logic. Their codes must settle within half a period of ref's
# rising edge, so that no code steps near the falling edge where the decision
# and the fb counts are sampled. p and s are loaded at the divider's own
# terminal count and the gate enable by the buffer's latch, both in the ring's
# domain, and change only while the sequencer restarts the count or the gate.
set analog_outputs [get_ports {fine[*] coarse[*] band[*] isel[*] p[*] s gate_en
                               force_up force_down vint_fast}]

set_output_delay -clock ref_clk -max [expr {0.5 * $ref_period}] $analog_outputs
set_output_delay -clock ref_clk -min 0.0                         $analog_outputs

# The PFD's hold is launched on ref's falling edge, so it must settle by the
# rising edge that follows, half a period later.
set_output_delay -clock ref_clk -clock_fall -max [expr {0.5 * $ref_period}] [get_ports pfd_hold]
set_output_delay -clock ref_clk -clock_fall -min 0.0                         [get_ports pfd_hold]
