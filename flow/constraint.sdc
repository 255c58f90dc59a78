current_design andsam_ctrl

# clocks
create_clock -name ref_clk -period 25.0 [get_ports ref_clk]

# the ring's fastest band at ff, top of the control window, divided by 20 runs at 123 MHz (ring bench table
# of 2026-12-20 in tests/cases), so div is timed at 125 MHz although it sits near 40 MHz in lock
create_clock -name div -period 8.0 [get_ports div]

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# 5 % derate, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set apb_inputs [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set apb_outputs [get_ports {prdata[*] pready pslverr}]
set analog_outputs [get_ports {band[*] pcode[*] n25 hold ss_en hlp_en lock acq}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 $apb_outputs

# each control drives one inverter in its analog block, and the wire to it
set_load 0.02 $analog_outputs

# bus, on the rising reference edge
set_input_delay -clock ref_clk -max 7.5 $apb_inputs
set_input_delay -clock ref_clk -min 0.5 $apb_inputs
set_output_delay -clock ref_clk -max 7.5 $apb_outputs
set_output_delay -clock ref_clk -min 0.0 $apb_outputs

# hlp_act leaves the detector's flag register a few gate delays after the rising reference edge and is
# captured on the falling edge, 12.5 ns later
set_input_delay -clock ref_clk -max 5.0 [get_ports hlp_act]
set_input_delay -clock ref_clk -min 0.0 [get_ports hlp_act]

# the pumps act on the rising reference edge, so code, band and enables settle 5 ns ahead of it, and lock and
# acq, which leave falling-edge flops, have half a period less for it
set_output_delay -clock ref_clk -max 5.0 $analog_outputs
set_output_delay -clock ref_clk -min 0.0 $analog_outputs

# reset is released through two flops in each domain, so the pin is only bounded
set_input_delay -clock ref_clk 0.0 [get_ports rst_n]
set_max_delay 5.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# crossings: the Gray count and the beat change one bit at a time, so each bit is bounded well inside the
# faster clock's period and not timed against the other clock's edges
set_max_delay 5.0 -ignore_clock_latency -from [get_clocks div] -to [get_clocks ref_clk]
set_max_delay 5.0 -ignore_clock_latency -from [get_clocks ref_clk] -to [get_clocks div]
set_false_path -hold -from [get_clocks div] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks div]

# the watchdog's loss flag gates these without the reference, and is bounded to 5 ns beyond their budget
set_max_delay 10.0 -ignore_clock_latency -from [get_clocks div] -to [get_ports {hold ss_en hlp_en lock acq}]
