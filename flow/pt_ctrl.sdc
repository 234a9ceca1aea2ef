# ==========================================================================
# pt_ctrl.sdc   timing constraints of the calibration controller
# ==========================================================================

current_design pt_ctrl

# ---- Clock ----------------------------------------------------------------
create_clock -name clk -period 25.0 [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ---- Drive and load -------------------------------------------------------
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# ---- Inputs ---------------------------------------------------------------
# DOUT of the discriminator follows the CLK rise by about 3 ns at the slow
# corner, and comp_q samples it on the following fall.
set_input_delay -clock clk -max 3.5 [get_ports comp]
set_input_delay -clock clk -min 0.5 [get_ports comp]

# EN is asynchronous, and only its rise, which en_s1 and en_s2 resynchronise,
# starts the controller. Its paths keep no hold check and a bound of 10 ns,
# so every register leaves reset well before en_s2 rises a cycle later.
set_input_delay -clock clk 0.0 [get_ports en]
set_max_delay 10.0 -ignore_clock_latency -from [get_ports en]
set_false_path -hold -from [get_ports en]

# ---- Outputs --------------------------------------------------------------
set_output_delay -clock clk -max 2.0 [get_ports {hit cal_done cal trim[*]}]
set_output_delay -clock clk -min 0.0 [get_ports {hit cal_done cal trim[*]}]
