ikat-store model bench: sense enable and wordline from the clock pin

.param r_clk=50 r_pin=100 r_drive=100 vdd_bench={vdd}
.param c_sae_column=0 c_wl_column=0 c_pre_column=0 c_pre_dl_column=0 c_sel_column=0 c_wd_en_column=0

vdd vdd 0 {vdd}
vbench vdd_bench 0 {vdd_bench}

xio clk a0 a1 a2 a3 a4 a5 di0 di1 di2 di3 we al0 al1 al2 al3 al4 al5 dil0 dil1 dil2 dil3 wel
+ out0 out1 out2 out3 do_en low_drive do0 do1 do2 do3 vdd 0 ikat_io
xtiming clk al0 al1 wel cal cal_done pre0 pre1 pre2 pre3 pre_dl dec_en sel0 sel1 sel2 sel3 wd_en sae do_en vdd 0 ikat_timing
xdecoder al2 al3 al4 al5 dec_en cal wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14
+ wl15 vdd 0 ikat_row_decoder

* clock, 50 MHz with 100 ps edges, as in the macro bench
v_clk clk_drive 0 pulse(0 {vdd_bench} 9.95n 0.1n 0.1n 9.9n 20n)
r_clk clk_drive clk {r_clk}

* reads of row 1 at 10 ns and row 14 at 30 ns, both at mux 0; each input is valid from 2 ns before
* the edge to 0.3 ns after it and carries the complement of the coming word otherwise
v_a0 a0_drive 0 pwl(0 {vdd_bench} 7.9n {vdd_bench} 8n 0 10.3n 0 10.4n {vdd_bench} 27.9n {vdd_bench} 28n 0
+ 30.3n 0 30.4n {vdd_bench})
v_a1 a1_drive 0 pwl(0 {vdd_bench} 7.9n {vdd_bench} 8n 0 10.3n 0 10.4n {vdd_bench} 27.9n {vdd_bench} 28n 0
+ 30.3n 0 30.4n {vdd_bench})
v_a2 a2_drive 0 pwl(0 0 7.9n 0 8n {vdd_bench} 10.3n {vdd_bench} 10.4n 0 19.95n 0 20.05n {vdd_bench}
+ 27.9n {vdd_bench} 28n 0 30.3n 0 30.4n {vdd_bench})
v_a3 a3_drive 0 pwl(0 {vdd_bench} 7.9n {vdd_bench} 8n 0 10.3n 0 10.4n {vdd_bench} 19.95n {vdd_bench} 20.05n 0
+ 27.9n 0 28n {vdd_bench} 30.3n {vdd_bench} 30.4n 0)
v_a4 a4_drive 0 pwl(0 {vdd_bench} 7.9n {vdd_bench} 8n 0 10.3n 0 10.4n {vdd_bench} 19.95n {vdd_bench} 20.05n 0
+ 27.9n 0 28n {vdd_bench} 30.3n {vdd_bench} 30.4n 0)
v_a5 a5_drive 0 pwl(0 {vdd_bench} 7.9n {vdd_bench} 8n 0 10.3n 0 10.4n {vdd_bench} 19.95n {vdd_bench} 20.05n 0
+ 27.9n 0 28n {vdd_bench} 30.3n {vdd_bench} 30.4n 0)
v_we we_drive 0 pwl(0 {vdd_bench} 7.9n {vdd_bench} 8n 0 10.3n 0 10.4n {vdd_bench} 27.9n {vdd_bench} 28n 0
+ 30.3n 0 30.4n {vdd_bench})
r_a0 a0_drive a0 {r_pin}
r_a1 a1_drive a1 {r_pin}
r_a2 a2_drive a2 {r_pin}
r_a3 a3_drive a3 {r_pin}
r_a4 a4_drive a4 {r_pin}
r_a5 a5_drive a5 {r_pin}
r_we we_drive we {r_pin}
v_low low_drive 0 0
r_di0 low_drive di0 {r_pin}
r_di1 low_drive di1 {r_pin}
r_di2 low_drive di2 {r_pin}
r_di3 low_drive di3 {r_pin}

* controller after calibration, and the amplifier outputs, through the drive of a kit buffer
v_high high_drive 0 {vdd}
r_cal low_drive cal {r_drive}
r_cal_done high_drive cal_done {r_drive}
r_out0 low_drive out0 {r_drive}
r_out1 low_drive out1 {r_drive}
r_out2 low_drive out2 {r_drive}
r_out3 low_drive out3 {r_drive}

* control wires across the array, as in ikat_array, and the drawn columns' own wire from the extraction
c_wire_pre0 pre0 0 {14f + 4*c_pre_column}
c_wire_pre1 pre1 0 14f
c_wire_pre2 pre2 0 14f
c_wire_pre3 pre3 0 14f
c_wire_pre_dl pre_dl 0 {14f + 4*c_pre_dl_column}
c_wire_sel0 sel0 0 {14f + 4*c_sel_column}
c_wire_sel1 sel1 0 14f
c_wire_sel2 sel2 0 14f
c_wire_sel3 sel3 0 14f
c_wire_wd_en wd_en 0 {14f + 4*c_wd_en_column}
c_wire_sae sae 0 {14f + 4*c_sae_column}
c_wire_wl1 wl1 0 {4*c_wl_column}
c_wire_wl14 wl14 0 {4*c_wl_column}

* gate loads of the array: four columns on each precharge and select line, four amplifiers and
* write drivers
x_pre0 0 pre0 0 0 sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 m=4
x_pre1 0 pre1 0 0 sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 m=4
x_pre2 0 pre2 0 0 sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 m=4
x_pre3 0 pre3 0 0 sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 m=4
x_pre_dl 0 pre_dl 0 0 sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 m=4
x_sel0 0 sel0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8
x_sel1 0 sel1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8
x_sel2 0 sel2 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8
x_sel3 0 sel3 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8
x_wd_en_n 0 wd_en 0 0 sky130_fd_pr__nfet_01v8 w=2.42 l=0.15 ad=0.7018 as=0.7018 pd=5.42 ps=5.42 m=4
x_wd_en_p vdd wd_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=4
x_sae_n 0 sae 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4
x_sae_p vdd sae vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4

* the two rows read here carry sixteen cells each on bitlines held at ground; the other rows, which
* stay low, load their drivers with the access gates alone
x_row1_0 wl1 0 0 vdd 0 ikat_bitcell
x_row1_1 wl1 0 0 vdd 0 ikat_bitcell
x_row1_2 wl1 0 0 vdd 0 ikat_bitcell
x_row1_3 wl1 0 0 vdd 0 ikat_bitcell
x_row1_4 wl1 0 0 vdd 0 ikat_bitcell
x_row1_5 wl1 0 0 vdd 0 ikat_bitcell
x_row1_6 wl1 0 0 vdd 0 ikat_bitcell
x_row1_7 wl1 0 0 vdd 0 ikat_bitcell
x_row1_8 wl1 0 0 vdd 0 ikat_bitcell
x_row1_9 wl1 0 0 vdd 0 ikat_bitcell
x_row1_10 wl1 0 0 vdd 0 ikat_bitcell
x_row1_11 wl1 0 0 vdd 0 ikat_bitcell
x_row1_12 wl1 0 0 vdd 0 ikat_bitcell
x_row1_13 wl1 0 0 vdd 0 ikat_bitcell
x_row1_14 wl1 0 0 vdd 0 ikat_bitcell
x_row1_15 wl1 0 0 vdd 0 ikat_bitcell
x_row14_0 wl14 0 0 vdd 0 ikat_bitcell
x_row14_1 wl14 0 0 vdd 0 ikat_bitcell
x_row14_2 wl14 0 0 vdd 0 ikat_bitcell
x_row14_3 wl14 0 0 vdd 0 ikat_bitcell
x_row14_4 wl14 0 0 vdd 0 ikat_bitcell
x_row14_5 wl14 0 0 vdd 0 ikat_bitcell
x_row14_6 wl14 0 0 vdd 0 ikat_bitcell
x_row14_7 wl14 0 0 vdd 0 ikat_bitcell
x_row14_8 wl14 0 0 vdd 0 ikat_bitcell
x_row14_9 wl14 0 0 vdd 0 ikat_bitcell
x_row14_10 wl14 0 0 vdd 0 ikat_bitcell
x_row14_11 wl14 0 0 vdd 0 ikat_bitcell
x_row14_12 wl14 0 0 vdd 0 ikat_bitcell
x_row14_13 wl14 0 0 vdd 0 ikat_bitcell
x_row14_14 wl14 0 0 vdd 0 ikat_bitcell
x_row14_15 wl14 0 0 vdd 0 ikat_bitcell
x_wl0 0 wl0 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32
x_wl2 0 wl2 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32
x_wl3 0 wl3 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32
x_wl4 0 wl4 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32
x_wl5 0 wl5 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32
x_wl6 0 wl6 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32
x_wl7 0 wl7 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32
x_wl8 0 wl8 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32
x_wl9 0 wl9 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32
x_wl10 0 wl10 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32
x_wl11 0 wl11 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32
x_wl12 0 wl12 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32
x_wl13 0 wl13 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32
x_wl15 0 wl15 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32

* do loads, a kit flip-flop and 20 fF each
x_load0 0 do0 0 0 vdd_bench vdd_bench load_q0 sky130_fd_sc_hd__dfxtp_1
c_load0 do0 0 20f
x_load1 0 do1 0 0 vdd_bench vdd_bench load_q1 sky130_fd_sc_hd__dfxtp_1
c_load1 do1 0 20f
x_load2 0 do2 0 0 vdd_bench vdd_bench load_q2 sky130_fd_sc_hd__dfxtp_1
c_load2 do2 0 20f
x_load3 0 do3 0 0 vdd_bench vdd_bench load_q3 sky130_fd_sc_hd__dfxtp_1
c_load3 do3 0 20f

* cells alternate along each row, as the macro's set state
.ic v(x_row1_0.q)={vdd} v(x_row1_0.qb)=0 v(x_row1_1.q)=0 v(x_row1_1.qb)={vdd}
.ic v(x_row1_2.q)={vdd} v(x_row1_2.qb)=0 v(x_row1_3.q)=0 v(x_row1_3.qb)={vdd}
.ic v(x_row1_4.q)={vdd} v(x_row1_4.qb)=0 v(x_row1_5.q)=0 v(x_row1_5.qb)={vdd}
.ic v(x_row1_6.q)={vdd} v(x_row1_6.qb)=0 v(x_row1_7.q)=0 v(x_row1_7.qb)={vdd}
.ic v(x_row1_8.q)={vdd} v(x_row1_8.qb)=0 v(x_row1_9.q)=0 v(x_row1_9.qb)={vdd}
.ic v(x_row1_10.q)={vdd} v(x_row1_10.qb)=0 v(x_row1_11.q)=0 v(x_row1_11.qb)={vdd}
.ic v(x_row1_12.q)={vdd} v(x_row1_12.qb)=0 v(x_row1_13.q)=0 v(x_row1_13.qb)={vdd}
.ic v(x_row1_14.q)={vdd} v(x_row1_14.qb)=0 v(x_row1_15.q)=0 v(x_row1_15.qb)={vdd}
.ic v(x_row14_0.q)=0 v(x_row14_0.qb)={vdd} v(x_row14_1.q)={vdd} v(x_row14_1.qb)=0
.ic v(x_row14_2.q)=0 v(x_row14_2.qb)={vdd} v(x_row14_3.q)={vdd} v(x_row14_3.qb)=0
.ic v(x_row14_4.q)=0 v(x_row14_4.qb)={vdd} v(x_row14_5.q)={vdd} v(x_row14_5.qb)=0
.ic v(x_row14_6.q)=0 v(x_row14_6.qb)={vdd} v(x_row14_7.q)={vdd} v(x_row14_7.qb)=0
.ic v(x_row14_8.q)=0 v(x_row14_8.qb)={vdd} v(x_row14_9.q)={vdd} v(x_row14_9.qb)=0
.ic v(x_row14_10.q)=0 v(x_row14_10.qb)={vdd} v(x_row14_11.q)={vdd} v(x_row14_11.qb)=0
.ic v(x_row14_12.q)=0 v(x_row14_12.qb)={vdd} v(x_row14_13.q)={vdd} v(x_row14_13.qb)=0
.ic v(x_row14_14.q)=0 v(x_row14_14.qb)={vdd} v(x_row14_15.q)={vdd} v(x_row14_15.qb)=0

* the delay line's nodes hold less charge than the default tolerance, as in the macro bench
.option klu chgtol=1e-15
.tran 20p 34n 0 1n
.save v(vdd) v(clk) v(sae) v(wl1) v(wl14) v(pre0) v(pre_dl) v(sel0) v(do_en)

.control
set num_threads=1
run
rusage all
let supply = v(vdd)[0]
let half = supply/2
let low = 0.1*supply
let high = 0.9*supply
meas tran edge when v(clk)=$&half rise=1 td=29n
meas tran sae_at when v(sae)=$&half rise=1 td=29n
meas tran sae_10 when v(sae)=$&low rise=1 td=29n
meas tran sae_90 when v(sae)=$&high rise=1 td=29n
meas tran wl_at when v(wl14)=$&half rise=1 td=29n
meas tran wl_10 when v(wl14)=$&low rise=1 td=29n
meas tran wl_90 when v(wl14)=$&high rise=1 td=29n
meas tran wl_off when v(wl14)=$&half fall=1 td=29n
meas tran pre_at when v(pre0)=$&half fall=1 td=29n
meas tran pre_dl_at when v(pre_dl)=$&half fall=1 td=29n
meas tran sel_at when v(sel0)=$&half rise=1 td=29n
meas tran do_en_at when v(do_en)=$&half rise=1 td=29n
meas tran other_wl max v(wl1) from=29n to=34n
let t_sae_ns = (sae_at - edge)*1e9
let t_wl_ns = (wl_at - edge)*1e9
let sae_rise_ns = (sae_90 - sae_10)*1e9
let wl_rise_ns = (wl_90 - wl_10)*1e9
let wl_off_ns = (wl_off - edge)*1e9
let pre_ns = (pre_at - edge)*1e9
let pre_dl_ns = (pre_dl_at - edge)*1e9
let sel_ns = (sel_at - edge)*1e9
let do_en_ns = (do_en_at - edge)*1e9
let other_wl_mv = other_wl*1000
echo "t_sae_ns = $&t_sae_ns"
echo "t_wl_ns = $&t_wl_ns"
echo "sae_rise_ns = $&sae_rise_ns"
echo "wl_rise_ns = $&wl_rise_ns"
echo "wl_off_ns = $&wl_off_ns"
echo "pre_ns = $&pre_ns"
echo "pre_dl_ns = $&pre_dl_ns"
echo "sel_ns = $&sel_ns"
echo "do_en_ns = $&do_en_ns"
echo "other_wl_mv = $&other_wl_mv"
.endc
.end
