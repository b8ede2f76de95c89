# ==============================================================================
# sn_cfg.sdc -- timing constraints of the configuration register
# ==============================================================================
# ---- assumptions -------------------------------------------------------------
# bus        SPI mode 0: sclk idles low; sdi changes on sclk's fall,
#            is sampled on its rise
# period     20 ns (50 MHz), a fast SPI master's rate: met there, met
#            by any slower one; the word is written at start-up, so a
#            faster clock gains nothing
# frame      csb falls half a period or more before sclk's first rise,
#            rises half a period or more after its last fall
# reset      rst_n released with the bus idle, a quarter period from
#            every edge; its assertion clears all at once
# outputs    code, range_b: static levels into the DAC and the range
#            switches; sdo: the next register of a chain
# units      ns, pF (the kit's Liberty)

# ---- clocks ------------------------------------------------------------------
# name read for yosys-abc's target
set clk_period 20.0
set half       [expr {$clk_period / 2.0}]

# shift on rise, sdo on fall
create_clock -name sclk -period $clk_period -waveform [list 0 $half] [get_ports sclk]
# held word's load: rise one period after
# sclk's last rise, fall half a period
# before its first rise
create_clock -name csb  -period $clk_period -waveform [list 0 $half] [get_ports csb]

# master's jitter and duty
set_clock_uncertainty -setup  0.10 [all_clocks]
# one edge; skew is propagated
set_clock_uncertainty -hold   0.05 [all_clocks]
# off-chip edges, through a pad
set_clock_transition          0.20 [all_clocks]

# ---- inputs ------------------------------------------------------------------
# master's clock-to-out and board
set_input_delay -clock sclk -clock_fall -max 5.0 [get_ports sdi]
set_input_delay -clock sclk -clock_fall -min 0.0 [get_ports sdi]
# release: midway, sclk fall to rise
set_input_delay -clock sclk -clock_fall      5.0 [get_ports rst_n]
# through a pad
set_input_transition          0.20 [all_inputs]

# ---- outputs -----------------------------------------------------------------
# next register's setup and board
set_output_delay -clock sclk -max 5.0 [get_ports sdo]
set_output_delay -clock sclk -min 0.0 [get_ports sdo]
# held word settled in 15 ns
set_output_delay -clock csb  -max 5.0 [get_ports {code[*] range_b}]
set_output_delay -clock csb  -min 0.0 [get_ports {code[*] range_b}]
# reset's assertion: sampled by no edge
set_false_path -from [get_ports rst_n] -to [all_outputs]
# pad; DAC switch gates
set_load                      0.020 [get_ports sdo]
set_load                      0.010 [get_ports {code[*] range_b}]

# ---- clear arcs --------------------------------------------------------------
# csb's rise clears whole (RESET_B to Q) as
# the held word samples it: OpenSTA times
# that race only with clear-to-Q arcs on
# (off by default); write_sdc carries it on
set sta_preset_clear_arcs_enabled 1

# ---- derate ------------------------------------------------------------------
# 5%, cells and nets: repaired as timed
set_timing_derate -late  1.05
set_timing_derate -early 0.95
