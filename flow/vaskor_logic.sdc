# ==============================================================================
# vaskor_logic.sdc   Timing constraints of the Vaskor logic (ps, fF)
# ==============================================================================
current_design vaskor_logic

# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------
# ck_hw is a quarter of the ring, and band search can set any code, so it is
# timed for a ring at 7.3 GHz, the ceiling that the ring_ceiling row holds.
set clk_period 540
create_clock -name ck_hw -period $clk_period [get_ports ck_hw]

# word_clk is generated on the gate that drives the word_clk net, after the
# divider flop. On the flop's own output it crashes clock tree synthesis.
set word_clk_driver [get_pins -of_objects [get_nets word_clk] -filter "direction == output"]
create_generated_clock -name word_clk -source [get_ports ck_hw] -divide_by 2 $word_clk_driver

# The word is loaded in the ck_hw domain as word_clk falls and sampled as it
# rises, and it does not change on the ck_hw edge that samples it. The
# crossing therefore has one ck_hw period of hold, which the default check
# (launch and capture on the same edge) does not see.
set_multicycle_path -hold 1 -from [get_clocks ck_hw] -to [get_clocks word_clk]

set_timing_derate -late 1.05
set_timing_derate -early 0.95

# ------------------------------------------------------------------------------
# Half words from the demultiplexers
# ------------------------------------------------------------------------------
# Launched by stages that open as ck_hw falls, captured as ck_hw rises. The
# delays are the demultiplexers' clock-to-output measured on the schematic by
# the demux_timing bench (make demux_timing) with the dynamic stages: 49.7 ps
# at ss_hot and 44.5 ps at ss_cold for the maximum, 21.6 ps at ff_hot and
# 18.7 ps at ff_cold for the minimum. The output edge (76 ps at ss_hot, 10 to
# 90%) and the ck_hw edge (15 ps) stay inside the transitions below.
set half_words [get_ports {data_hw[*] edge_hw[*]}]
set_input_delay -clock ck_hw -clock_fall -max 54 $half_words
set_input_delay -clock ck_hw -clock_fall -min 18 $half_words
set_input_transition 78 $half_words
set_input_transition 18 [get_ports ck_hw]

# ------------------------------------------------------------------------------
# Register port and reference
# ------------------------------------------------------------------------------
# Budget: the register master runs on word_clk from the word_clk port, and its
# outputs settle within 30% of the period after the edge and hold for 20 ps
# past it.
set word_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_write ref_clk}]
set_input_delay -clock word_clk -max 324 $word_inputs
set_input_delay -clock word_clk -min 20 $word_inputs
set_input_transition 20 $word_inputs

# ref_clk is asynchronous and is sampled on word_clk by the two-flop
# synchroniser. Its edges can fall anywhere against word_clk, so it has no
# hold check, and its setup budget only keeps its wire short.
set_false_path -hold -from [get_ports ref_clk]

# rst_n is asserted asynchronously and released through the synchronisers
set_false_path -from [get_ports rst_n]
set_input_transition 20 [get_ports rst_n]

# ------------------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------------------
# Budget: outputs are valid 30% of the word_clk period before its next rising
# edge and hold to the edge itself.
set word_outputs [get_ports {lock cal_fail rx_data[*] band[*] dac[*] dac_lsb_n[*] dac_unit_n[*]
                          dac_lsb[*] dac_unit[*] long prop_en rx_en reg_rdata[*]}]
set_output_delay -clock word_clk -max 324 $word_outputs
set_output_delay -clock word_clk -min 0 $word_outputs
set_load 2 [all_outputs]
