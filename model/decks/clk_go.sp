* model block run: the controller's GO path, CLK to GO (T_CLK_GO_NS)
* The whole controller (build/ctrl/islant_ctrl.sp, the kit's cells as Yosys mapped rtl/islant_ctrl.sv:
* its 22 flops load CLK as in the read bench) with CLK from a 100 ps PWL edge through sg13g2_buf_2 and
* sg13g2_buf_8 at 0.6 ns, as benches/read.sp drives it; RST_N and ME through sg13g2_buf_2; A, D and WE static.
* GO drives the macro's GO load: islant_timing's GO input (its WE and RWL_FAR low) and 3 fF of wire
* (cells/islant_periph.sp); each A, D and WE output 3 fF of wire. DONE is low.
* model/bench.py measures CLK at the controller's pin at VDD/2 to GO at VDD/2 (as benches/measure.py's
* read does).
.include $ROOT/build/ctrl/islant_ctrl.sp
VDDM vddm 0 {vdd}
VDDC vddc 0 {vdd}
VS_clk s_clk 0 pwl(0 0 0.6n 0 0.7n {vdd})
XB_clk0 clk0 s_clk vddc 0 sg13g2_buf_2
XB_clk clk clk0 vddc 0 sg13g2_buf_8
VS_rst s_rst 0 pwl(0 0 0.2n 0 0.3n {vdd})
XB_rst rst_n s_rst vddc 0 sg13g2_buf_2
VS_me s_me 0 {vdd}
XB_me me s_me vddc 0 sg13g2_buf_2
VIN0 lo 0 0
VDONE done 0 0
XCTRL clk rst_n me lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo done a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 we go vddc 0 islant_ctrl
XTIM go we rwl_far wlen wen pre_n vddm 0 islant_timing
VRWF rwl_far 0 0
XCGO go 0 cparasitic c=3f
XC_a0 a0 0 cparasitic c=3f
XC_a1 a1 0 cparasitic c=3f
XC_a2 a2 0 cparasitic c=3f
XC_a3 a3 0 cparasitic c=3f
XC_we we 0 cparasitic c=3f
XC_d0 d0 0 cparasitic c=3f
XC_d1 d1 0 cparasitic c=3f
XC_d2 d2 0 cparasitic c=3f
XC_d3 d3 0 cparasitic c=3f
XC_d4 d4 0 cparasitic c=3f
XC_d5 d5 0 cparasitic c=3f
XC_d6 d6 0 cparasitic c=3f
XC_d7 d7 0 cparasitic c=3f
XC_d8 d8 0 cparasitic c=3f
XC_d9 d9 0 cparasitic c=3f
XC_d10 d10 0 cparasitic c=3f
XC_d11 d11 0 cparasitic c=3f
XC_d12 d12 0 cparasitic c=3f
XC_d13 d13 0 cparasitic c=3f
XC_d14 d14 0 cparasitic c=3f
XC_d15 d15 0 cparasitic c=3f
.control
set wr_singlescale
set wr_vecnames
save v(clk) v(go)
tran 20p 1.8n
wrdata clk_go.txt v(clk) v(go)
.endc
.end
