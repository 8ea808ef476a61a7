# mi_logic constraints

set clk_period 62.5

# Clock
create_clock -name CLK -period $clk_period -waveform [list 0 [expr {$clk_period / 2}]] [get_ports CLK]
set_clock_uncertainty 0.25 [get_clocks CLK]
set_clock_transition 0.15 [get_clocks CLK]

# Derate cells and nets by 5 %
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# Drive and load the ports
# Each input comes through a kit gate, and each output drives one kit buffer (a buf_8 for FIRE).
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.005 [all_outputs]

# Settings
# MANUAL, TAP_SET and RECAL come from registers outside on the rising edge and are read on falling edges,
# so the outside may take 20 ns. RECAL may also come from outside the clock domain, since it passes two flops
# before it is used.
set settings [get_ports {RECAL MANUAL TAP_SET[*]}]
set_input_delay -clock CLK -max 20 $settings
set_input_delay -clock CLK -min 0 $settings

# Comparator decision
# COMP follows STROBE's rising edge by the comparator's decision time (at most 10 ns) and its buffers.
set_input_delay -clock CLK -max 12 [get_ports COMP]
set_input_delay -clock CLK -min 0 [get_ports COMP]

# Reset
# RST_N is released at any time against CLK, so it gets no hold check and a 5 ns bound to the two flops
# that synchronise it.
set_false_path -hold -from [get_ports RST_N]
set_max_delay 5 -ignore_clock_latency -from [get_ports RST_N]

# Phases
# Each phase must switch within 5 ns of the clock edge that moves it, so that every sampler window keeps its length.
set phases [get_ports {FIRE SW HOLD AMP RST2 POL STROBE CE CMCLK FB}]
set phase_delay [expr {$clk_period / 2 - 5}]
set_output_delay -clock CLK -max $phase_delay $phases
set_output_delay -clock CLK -max $phase_delay -clock_fall -add_delay $phases
set_output_delay -clock CLK -min 0 $phases
set_output_delay -clock CLK -min 0 -clock_fall -add_delay $phases

# Tap
# TAP changes at mid-s7 and must reach the tap MUX 20 ns before the next FIRE, so the MUX settles in time.
set_output_delay -clock CLK -max 20 [get_ports {TAP[*]}]
set_output_delay -clock CLK -min 0 [get_ports {TAP[*]}]

# Status
# CAL_DONE and CAL_FAIL change at mid-s7 and are sampled outside on the next rising edge, which leaves the outside 20 ns.
set_output_delay -clock CLK -max 20 [get_ports {CAL_DONE CAL_FAIL}]
set_output_delay -clock CLK -min 0 [get_ports {CAL_DONE CAL_FAIL}]
