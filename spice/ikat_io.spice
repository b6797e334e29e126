* ikat_io
.subckt ikat_io clk a0 a1 a2 a3 a4 a5 di0 di1 di2 di3 we al0 al1 al2 al3 al4 al5 dil0 dil1 dil2 dil3 wel
+ out0 out1 out2 out3 do_en do0 do1 do2 do3 vdd vss

* input latches, transparent while clk is low
xla0 a0 clk vss vss vdd vdd al0 sky130_fd_sc_hd__dlxtn_1
xla1 a1 clk vss vss vdd vdd al1 sky130_fd_sc_hd__dlxtn_1
xla2 a2 clk vss vss vdd vdd al2 sky130_fd_sc_hd__dlxtn_1
xla3 a3 clk vss vss vdd vdd al3 sky130_fd_sc_hd__dlxtn_1
xla4 a4 clk vss vss vdd vdd al4 sky130_fd_sc_hd__dlxtn_1
xla5 a5 clk vss vss vdd vdd al5 sky130_fd_sc_hd__dlxtn_1
xldi0 di0 clk vss vss vdd vdd dil0 sky130_fd_sc_hd__dlxtn_1
xldi1 di1 clk vss vss vdd vdd dil1 sky130_fd_sc_hd__dlxtn_1
xldi2 di2 clk vss vss vdd vdd dil2 sky130_fd_sc_hd__dlxtn_1
xldi3 di3 clk vss vss vdd vdd dil3 sky130_fd_sc_hd__dlxtn_1
xlwe we clk vss vss vdd vdd wel sky130_fd_sc_hd__dlxtn_1

* output latches, transparent while do_en is high
xldo0 out0 do_en vss vss vdd vdd dq0 sky130_fd_sc_hd__dlxtp_1
xldo1 out1 do_en vss vss vdd vdd dq1 sky130_fd_sc_hd__dlxtp_1
xldo2 out2 do_en vss vss vdd vdd dq2 sky130_fd_sc_hd__dlxtp_1
xldo3 out3 do_en vss vss vdd vdd dq3 sky130_fd_sc_hd__dlxtp_1

* output drivers, buf_4 is 70 ps faster than buf_2 into a flip-flop D pin and 20 fF
xbdo0 dq0 vss vss vdd vdd do0 sky130_fd_sc_hd__buf_4
xbdo1 dq1 vss vss vdd vdd do1 sky130_fd_sc_hd__buf_4
xbdo2 dq2 vss vss vdd vdd do2 sky130_fd_sc_hd__buf_4
xbdo3 dq3 vss vss vdd vdd do3 sky130_fd_sc_hd__buf_4

* clk wire to the eleven input latches
cclk clk vss 10f
.ends ikat_io
