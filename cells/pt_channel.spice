* ==========================================================================
* pt_channel.spice   channel: analog top, controller, pin buffers
* ==========================================================================
.include ../rtl/pt_ctrl_cosim.spice
.subckt pt_channel VDD VSS DET IREF VTH CLK EN HIT CAL_DONE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 MODE VBL
xafe  VDD VSS DET IREF VTH CK CAL T4 T3 T2 T1 T0 DOUT MODEI VBL pt_afe

* input pins
xbck  CK   CLK  VDD VSS sg13g2_buf_4   $ latch clock: drives the latch tail and reset devices
xbckc CLKC CLK  VDD VSS sg13g2_buf_1   $ controller clock
xben  ENI  EN   VDD VSS sg13g2_buf_1
xbmd  MODEI MODE VDD VSS sg13g2_buf_1
xbcmp COMP DOUT VDD VSS sg13g2_buf_1   $ DOUT into the logic

* controller
xctrl VDD VSS CLKC ENI COMP HITI CDI CAL T4 T3 T2 T1 T0 pt_ctrl

* output pins
xbhit HIT      HITI VDD VSS sg13g2_buf_2
xbcd  CAL_DONE CDI  VDD VSS sg13g2_buf_2
xbt4  TRIM4    T4   VDD VSS sg13g2_buf_1
xbt3  TRIM3    T3   VDD VSS sg13g2_buf_1
xbt2  TRIM2    T2   VDD VSS sg13g2_buf_1
xbt1  TRIM1    T1   VDD VSS sg13g2_buf_1
xbt0  TRIM0    T0   VDD VSS sg13g2_buf_1

* estimated wire loads, ~100 um each
cw_comp COMP VSS 20f
cw_cal  CAL  VSS 20f
cw_t4   T4   VSS 20f
cw_t3   T3   VSS 20f
cw_t2   T2   VSS 20f
cw_t1   T1   VSS 20f
cw_t0   T0   VSS 20f
.ends pt_channel
