ikat-store macro bench

.param ripple_mv=0 ripple_delay=10n r_pin=100 vdd_bench={vdd}
.include $ROOT/benches/macro_stimulus.inc
.include $ROOT/spice/ikat_bit_slice.spice
.include $ROOT/spice/ikat_array.spice
.include $ROOT/spice/ikat_macro.spice
.include $ROOT/spice/ikat_cal_ctrl_xspice.spice

* supply, its 7 MHz square wave and the 2 ohm feed
v_ripple ripple 0 pulse({-ripple_mv/2000} {ripple_mv/2000} {ripple_delay} 1n 1n {0.5/7e6-1n} {1/7e6})
v_supply vdd_feed ripple dc {vdd}
r_supply vdd_feed vdd 2

* bench supply; the controller's output buffers share the macro's rippled supply through a 0 V
* source of their own, whose current is taken out of the macro's
v_bench vdd_bench 0 {vdd_bench}
v_control vdd vddc 0

* clock, 50 MHz with 100 ps edges
v_clk clk_drive 0 pulse(0 {vdd_bench} 9.95n 0.1n 0.1n 9.9n 20n)
r_clk clk_drive clk 50

xmacro clk a0 a1 a2 a3 a4 a5 di0 di1 di2 di3 we do0 do1 do2 do3 trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15 cal cal_done out0 out1 out2 out3 vdd 0 ikat_macro
xcontrol clk rst_n out0 out1 out2 out3 trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15 cal cal_done vddc 0 ikat_cal_ctrl_xspice

* do loads: a kit flip-flop and 20 fF each
xload0 0 do0 0 0 vdd_bench vdd_bench load_q0 sky130_fd_sc_hd__dfxtp_1
cload0 do0 0 20f
xload1 0 do1 0 0 vdd_bench vdd_bench load_q1 sky130_fd_sc_hd__dfxtp_1
cload1 do1 0 20f
xload2 0 do2 0 0 vdd_bench vdd_bench load_q2 sky130_fd_sc_hd__dfxtp_1
cload2 do2 0 20f
xload3 0 do3 0 0 vdd_bench vdd_bench load_q3 sky130_fd_sc_hd__dfxtp_1
cload3 do3 0 20f

* only what the checker reads
.save v(clk) v(cal) v(cal_done) v(ripple) i(v_supply) v(xmacro.sae) v(xmacro.pre0) v(xmacro.pre1) v(xmacro.pre2) v(xmacro.pre3) v(xmacro.wd_en) i(v_control)
.save v(do0) v(do1) v(do2) v(do3) v(xmacro.wl0) v(xmacro.wl1) v(xmacro.wl2) v(xmacro.wl3)
.save v(xmacro.wl4) v(xmacro.wl5) v(xmacro.wl6) v(xmacro.wl7) v(xmacro.wl8) v(xmacro.wl9) v(xmacro.wl10) v(xmacro.wl11)
.save v(xmacro.wl12) v(xmacro.wl13) v(xmacro.wl14) v(xmacro.wl15) v(xmacro.sel0) v(xmacro.sel1) v(xmacro.sel2) v(xmacro.sel3)
.save v(xmacro.xarray.xslice0.xsense.bl) v(xmacro.xarray.xslice1.xsense.bl) v(xmacro.xarray.xslice2.xsense.bl) v(xmacro.xarray.xslice3.xsense.bl) v(xmacro.xarray.xslice0.xsense.blb) v(xmacro.xarray.xslice1.xsense.blb) v(xmacro.xarray.xslice2.xsense.blb) v(xmacro.xarray.xslice3.xsense.blb)
.save v(xmacro.xarray.xslice0.xsense.x0.q) v(xmacro.xarray.xslice0.xsense.x1.q) v(xmacro.xarray.xslice0.xsense.x2.q) v(xmacro.xarray.xslice0.xsense.x3.q) v(xmacro.xarray.xslice0.xsense.x4.q) v(xmacro.xarray.xslice0.xsense.x5.q) v(xmacro.xarray.xslice0.xsense.x6.q) v(xmacro.xarray.xslice0.xsense.x7.q)
.save v(xmacro.xarray.xslice0.xsense.x8.q) v(xmacro.xarray.xslice0.xsense.x9.q) v(xmacro.xarray.xslice0.xsense.x10.q) v(xmacro.xarray.xslice0.xsense.x11.q) v(xmacro.xarray.xslice0.xsense.x12.q) v(xmacro.xarray.xslice0.xsense.x13.q) v(xmacro.xarray.xslice0.xsense.x14.q) v(xmacro.xarray.xslice0.xsense.x15.q)
.save v(xmacro.dec_en) v(xmacro.xdecoder.pa0) v(xmacro.xdecoder.pa1) v(xmacro.xdecoder.pa2) v(xmacro.xdecoder.pa3) v(xmacro.xdecoder.pb0) v(xmacro.xdecoder.pb1) v(xmacro.xdecoder.pb2) v(xmacro.xdecoder.pb3)

* xspice devices cut trtol to 1 by default, which doubles the time points; the pattern judges logic levels
* and bitline differentials of 100 mV; reltol 5e-3 let one 0.3 ns step cross the fall of sae and do_en and the
* amplifier reset, and a do latch lost its state by it (doc/notes.md), which reltol 2e-3 did not in the same run;
* bypass=1 reuses a device's last evaluation while its terminal voltages stay within the tolerances, which
* halves the time an iteration takes with most of the array idle;
* the delay line's and latches' nodes hold less charge than the default chgtol of 1e-14 C, and their edges
* drifted by up to 0.9 ns at it; 7e-16 keeps every edge within 0.07 ns of a run at reltol 1e-3 without
* bypass, where 1e-15 left 0.11 ns in the calibration firings
.option klu xtrtol=7 reltol=2e-3 vntol=1e-4 abstol=1e-9 bypass=1 chgtol=7e-16
.tran 20p {t_stop} 0 1n

.control
set num_threads=1
run
* time points, iterations and load time into ngspice.log, for the bench CPU table
rusage all
let isupply = -i(v_supply) - i(v_control)
let sae = v(xmacro.sae)
let pre0 = v(xmacro.pre0)
let pre1 = v(xmacro.pre1)
let pre2 = v(xmacro.pre2)
let pre3 = v(xmacro.pre3)
let wd_en = v(xmacro.wd_en)
let clk = v(clk)
let cal = v(cal)
let cal_done = v(cal_done)
let ripple = v(ripple)
let do0 = v(do0)
let do1 = v(do1)
let do2 = v(do2)
let do3 = v(do3)
let wl0 = v(xmacro.wl0)
let wl1 = v(xmacro.wl1)
let wl2 = v(xmacro.wl2)
let wl3 = v(xmacro.wl3)
let wl4 = v(xmacro.wl4)
let wl5 = v(xmacro.wl5)
let wl6 = v(xmacro.wl6)
let wl7 = v(xmacro.wl7)
let wl8 = v(xmacro.wl8)
let wl9 = v(xmacro.wl9)
let wl10 = v(xmacro.wl10)
let wl11 = v(xmacro.wl11)
let wl12 = v(xmacro.wl12)
let wl13 = v(xmacro.wl13)
let wl14 = v(xmacro.wl14)
let wl15 = v(xmacro.wl15)
let sel0 = v(xmacro.sel0)
let sel1 = v(xmacro.sel1)
let sel2 = v(xmacro.sel2)
let sel3 = v(xmacro.sel3)
let bl0 = v(xmacro.xarray.xslice0.xsense.bl)
let bl1 = v(xmacro.xarray.xslice1.xsense.bl)
let bl2 = v(xmacro.xarray.xslice2.xsense.bl)
let bl3 = v(xmacro.xarray.xslice3.xsense.bl)
let blb0 = v(xmacro.xarray.xslice0.xsense.blb)
let blb1 = v(xmacro.xarray.xslice1.xsense.blb)
let blb2 = v(xmacro.xarray.xslice2.xsense.blb)
let blb3 = v(xmacro.xarray.xslice3.xsense.blb)
let q0 = v(xmacro.xarray.xslice0.xsense.x0.q)
let q1 = v(xmacro.xarray.xslice0.xsense.x1.q)
let q2 = v(xmacro.xarray.xslice0.xsense.x2.q)
let q3 = v(xmacro.xarray.xslice0.xsense.x3.q)
let q4 = v(xmacro.xarray.xslice0.xsense.x4.q)
let q5 = v(xmacro.xarray.xslice0.xsense.x5.q)
let q6 = v(xmacro.xarray.xslice0.xsense.x6.q)
let q7 = v(xmacro.xarray.xslice0.xsense.x7.q)
let q8 = v(xmacro.xarray.xslice0.xsense.x8.q)
let q9 = v(xmacro.xarray.xslice0.xsense.x9.q)
let q10 = v(xmacro.xarray.xslice0.xsense.x10.q)
let q11 = v(xmacro.xarray.xslice0.xsense.x11.q)
let q12 = v(xmacro.xarray.xslice0.xsense.x12.q)
let q13 = v(xmacro.xarray.xslice0.xsense.x13.q)
let q14 = v(xmacro.xarray.xslice0.xsense.x14.q)
let q15 = v(xmacro.xarray.xslice0.xsense.x15.q)
let dec_en = v(xmacro.dec_en)
let pa0 = v(xmacro.xdecoder.pa0)
let pa1 = v(xmacro.xdecoder.pa1)
let pa2 = v(xmacro.xdecoder.pa2)
let pa3 = v(xmacro.xdecoder.pa3)
let pb0 = v(xmacro.xdecoder.pb0)
let pb1 = v(xmacro.xdecoder.pb1)
let pb2 = v(xmacro.xdecoder.pb2)
let pb3 = v(xmacro.xdecoder.pb3)
write macro.raw isupply sae pre0 pre1 pre2 pre3 wd_en clk cal cal_done ripple do0 do1 do2 do3 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 sel0 sel1 sel2 sel3 bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 dec_en pa0 pa1 pa2 pa3 pb0 pb1 pb2 pb3
.endc

.end
