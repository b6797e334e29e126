* ikat_cal_ctrl_xspice
.subckt ikat_cal_ctrl_xspice clk rst_n dec0 dec1 dec2 dec3 trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7
+ trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15 cal cal_done vddc vss

* inputs, most significant bit of the wrapper's vector first
ain [clk rst_n dec3 dec2 dec1 dec0] [dclk drst_n ddec3 ddec2 ddec1 ddec0] to_logic

acontrol [dclk drst_n ddec3 ddec2 ddec1 ddec0]
+ [dcal_done dcal dtrim15 dtrim14 dtrim13 dtrim12 dtrim11 dtrim10 dtrim9 dtrim8
+ dtrim7 dtrim6 dtrim5 dtrim4 dtrim3 dtrim2 dtrim1 dtrim0] controller

aout [dcal_done dcal dtrim15 dtrim14 dtrim13 dtrim12 dtrim11 dtrim10 dtrim9 dtrim8
+ dtrim7 dtrim6 dtrim5 dtrim4 dtrim3 dtrim2 dtrim1 dtrim0]
+ [acal_done acal atrim15 atrim14 atrim13 atrim12 atrim11 atrim10 atrim9 atrim8
+ atrim7 atrim6 atrim5 atrim4 atrim3 atrim2 atrim1 atrim0] to_analog

* output buffers on the controller's own supply
xbcd acal_done vss vss vddc vddc cal_done sky130_fd_sc_hd__buf_2
xbcal acal vss vss vddc vddc cal sky130_fd_sc_hd__buf_2
xbt0 atrim0 vss vss vddc vddc trim0 sky130_fd_sc_hd__buf_2
xbt1 atrim1 vss vss vddc vddc trim1 sky130_fd_sc_hd__buf_2
xbt2 atrim2 vss vss vddc vddc trim2 sky130_fd_sc_hd__buf_2
xbt3 atrim3 vss vss vddc vddc trim3 sky130_fd_sc_hd__buf_2
xbt4 atrim4 vss vss vddc vddc trim4 sky130_fd_sc_hd__buf_2
xbt5 atrim5 vss vss vddc vddc trim5 sky130_fd_sc_hd__buf_2
xbt6 atrim6 vss vss vddc vddc trim6 sky130_fd_sc_hd__buf_2
xbt7 atrim7 vss vss vddc vddc trim7 sky130_fd_sc_hd__buf_2
xbt8 atrim8 vss vss vddc vddc trim8 sky130_fd_sc_hd__buf_2
xbt9 atrim9 vss vss vddc vddc trim9 sky130_fd_sc_hd__buf_2
xbt10 atrim10 vss vss vddc vddc trim10 sky130_fd_sc_hd__buf_2
xbt11 atrim11 vss vss vddc vddc trim11 sky130_fd_sc_hd__buf_2
xbt12 atrim12 vss vss vddc vddc trim12 sky130_fd_sc_hd__buf_2
xbt13 atrim13 vss vss vddc vddc trim13 sky130_fd_sc_hd__buf_2
xbt14 atrim14 vss vss vddc vddc trim14 sky130_fd_sc_hd__buf_2
xbt15 atrim15 vss vss vddc vddc trim15 sky130_fd_sc_hd__buf_2

* every bridge and the model get explicit delays, because the XSPICE default is 1 ns
.model to_logic adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=50p fall_delay=50p)
.model controller d_cosim(simulation="$ROOT/build/cosim/ikat_cal_ctrl_cosim.so" delay=50p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=50p t_fall=50p)
.ends
