# islant_ctrl: constraints of the kit's stock flow (flow/run.sh, flow/config.mk). Times in ns, loads in pF.
#
# Clock: the macro's own shortest cycle at ss 1.08 V 125 C, 9.60 ns: bench write at slow_cold,
# temp = 125 (extracted core, schematic periphery, controller as transistors), CLK at the
# controller pin to DONE's 50% fall, 9.599 ns in the slower write (the write replica's DONE, with the
# wordlines' slow fall that the storage nodes need and R5's order) and 5.411 ns in the slower read
# (the CI run recorded in runs/signoff-ci.md). The next CLK edge may come once DONE has fallen: DONE
# must be low when the next GO rises, or it clears that GO (rtl/islant_ctrl.sv); GO, cleared by
# DONE's rise, has by then been low for longer than islant_timing's GO_LATE takes to fall (0.31 ns).
set clk_period 9.60
create_clock -name clk -period $clk_period [get_ports CLK]
# The tree's own latency once it is built (flow/post_cts.tcl sets clock_tree_built).
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# 5% derate on every delay, late paths slower and early paths faster.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Sources (architecture, "Loads and sources"): every input from a kit sg13g2_buf_2, CLK from an
# sg13g2_buf_8, the last stage of a clock tree.
set data_in [get_ports {RST_N ME WE_I A_I[*] D_I[*]}]
set_driving_cell -lib_cell sg13g2_buf_8 -pin X [get_ports CLK]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [concat $data_in [get_ports DONE]]
# Inputs come from the accelerator's registers on the same clock: settled within a fifth of the cycle,
# and not before the edge.
set_input_delay -clock clk -max [expr 0.2 * $clk_period] $data_in
set_input_delay -clock clk -min 0.0 $data_in
# DONE comes from the macro's replica column and clears GO asynchronously; the handshake (DONE after
# GO, DONE low before the next edge) is the macro's timing, shown by the transistor benches and the
# controller's bench around the model, not a path of this block.
set_false_path -from [get_ports DONE]

# Loads: the macro's input gates at each pin, from cells/islant_decoder.sp, islant_wdrv.sp,
# islant_timing.sp and islant_rlogic.sp, at 1.65 fF per um of gate width (sg13g2_inv_1's input
# capacitance in the fast Liberty, 3.06 fF, over its 1.86 um of gate width); no wire:
#   A  an inverter and two NAND2 inputs of the predecoder, 8.8 um: 15 fF
#   D  the write driver's inverter and pull-down gate, 1.6 um: 3 fF
#   WE the timing block's WEN gate and the replica logic's inverter, 3.6 um: 6 fF
#   GO the timing block's WLEN, dummy-path and precharge gates, 11.6 um: 19 fF
set out_a  [get_ports {A[*]}]
set out_d  [get_ports {D[*]}]
set out_we [get_ports WE]
set out_go [get_ports GO]
set_load 0.015 $out_a
set_load 0.003 $out_d
set_load 0.006 $out_we
set_load 0.019 $out_go

# Outputs: A, D, WE and GO all launch on the CLK edge. GO starts the macro's cycle: it must reach the
# pin within 0.6 ns of CLK, the budget of CLK to GO (design review R15). The macro delays its wordline
# enable past GO by a margin for the controller's output skew (islant_timing, R4), so A, D and WE may
# trail GO by up to that margin, 125 ps: their window closes at 0.725 ns. None may change before the
# edge. The skew itself, A, D and WE against GO at the fast corner, is measured from the routed design
# by flow/report.tcl and printed as flow.output_skew_ps (row ctrl_output_skew, at most 125 ps).
set go_budget 0.6
set skew_margin 0.125
set_output_delay -clock clk -max [expr $clk_period - $go_budget] $out_go
set_output_delay -clock clk -max [expr $clk_period - $go_budget - $skew_margin] [concat $out_a $out_d $out_we]
set_output_delay -clock clk -min 0.0 [concat $out_a $out_d $out_we $out_go]
