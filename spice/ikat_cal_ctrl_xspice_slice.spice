* ikat_cal_ctrl_xspice_slice
.subckt ikat_cal_ctrl_xspice_slice clk rst_n dec0 dec1 dec2 dec3 trim0 trim1 trim2 trim3 cal cal_done vddc vss

* inputs, most significant bit of the wrapper's vector first
ain [clk rst_n dec3 dec2 dec1 dec0] [dclk drst_n ddec3 ddec2 ddec1 ddec0] to_logic

* trim4 to trim15 stay digital, because no circuit of the slice reads them
acontrol [dclk drst_n ddec3 ddec2 ddec1 ddec0]
+ [dcal_done dcal dtrim15 dtrim14 dtrim13 dtrim12 dtrim11 dtrim10 dtrim9 dtrim8
+ dtrim7 dtrim6 dtrim5 dtrim4 dtrim3 dtrim2 dtrim1 dtrim0] controller

aout [dcal_done dcal dtrim3 dtrim2 dtrim1 dtrim0] [acal_done acal atrim3 atrim2 atrim1 atrim0] to_analog

* output buffers on the controller's own supply
xbcd acal_done vss vss vddc vddc cal_done sky130_fd_sc_hd__buf_2
xbcal acal vss vss vddc vddc cal sky130_fd_sc_hd__buf_2
xbt0 atrim0 vss vss vddc vddc trim0 sky130_fd_sc_hd__buf_2
xbt1 atrim1 vss vss vddc vddc trim1 sky130_fd_sc_hd__buf_2
xbt2 atrim2 vss vss vddc vddc trim2 sky130_fd_sc_hd__buf_2
xbt3 atrim3 vss vss vddc vddc trim3 sky130_fd_sc_hd__buf_2

* every bridge and the model get explicit delays, because the XSPICE default is 1 ns
.model to_logic adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=50p fall_delay=50p)
.model controller d_cosim(simulation="$ROOT/build/cosim/ikat_cal_ctrl_cosim.so" delay=50p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=50p t_fall=50p)
.ends
