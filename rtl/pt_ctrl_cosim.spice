* ==========================================================================
* pt_ctrl_cosim.spice   pt_ctrl in d_cosim, bridges and pin buffers
* ==========================================================================
.subckt pt_ctrl VDD VSS CLK EN COMP HIT CAL_DONE CAL TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
* bridges: delays set, the XSPICE defaults are 1 ns
* One threshold at VDD/2 (in_low = in_high): Verilog would take 0-x-1 as two edges.
.model pt_ctrl_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p)
.model pt_ctrl_vl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/pt_ctrl_cosim.vvp"] delay=300p
.model pt_ctrl_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)
ain  [CLK EN COMP] [d_clk d_en d_comp] pt_ctrl_in

* controller: {clk, en, comp} -> {hit, cal_done, cal, trim[4:0]}
actl [d_clk d_en d_comp] [d_hit d_done d_cal d_t4 d_t3 d_t2 d_t1 d_t0] pt_ctrl_vl
aout [d_hit d_done d_cal d_t4 d_t3 d_t2 d_t1 d_t0]
+    [a_hit a_done a_cal a_t4 a_t3 a_t2 a_t1 a_t0] pt_ctrl_out

* output buffers
xb_hit  HIT       a_hit  VDD VSS sg13g2_buf_1
xb_done CAL_DONE  a_done VDD VSS sg13g2_buf_1
xb_cal  CAL       a_cal  VDD VSS sg13g2_buf_1
xb_t4   TRIM4     a_t4   VDD VSS sg13g2_buf_1
xb_t3   TRIM3     a_t3   VDD VSS sg13g2_buf_1
xb_t2   TRIM2     a_t2   VDD VSS sg13g2_buf_1
xb_t1   TRIM1     a_t1   VDD VSS sg13g2_buf_1
xb_t0   TRIM0     a_t0   VDD VSS sg13g2_buf_1

* input pin loads, a flip-flop input and ~5 um of wire
cw_clk  CLK  VSS 3f
cw_en   EN   VSS 3f
cw_comp COMP VSS 3f
.ends pt_ctrl
