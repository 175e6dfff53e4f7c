# ==============================================================================
# pre_cts.tcl   Keeps the word_clk source gate through clock tree synthesis
# ==============================================================================
# repair_clock_inverters clones the gate that word_clk is generated on, and the
# clock's pin then vanishes, which crashes clock tree synthesis.
set_dont_touch [get_cells -of_objects [get_property [get_clocks word_clk] sources]]
