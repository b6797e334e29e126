ikat-store model bench: read of the drawn column from its wordline to do

* control times after the clock edge, from the timing run; factor moves sae about the wordline
.param polarity=1 factor=1 edge=1n r_drive=100 vdd_bench={vdd}
.param t_pre=0.28n t_pre_dl=0.26n t_sel=0.37n t_wl=0.43n t_sae=0.91n t_do_en=0.9n
.param wl_rise=0.23n sae_rise=0.12n control_rise=0.1n
.param t_fire={t_wl + factor*(t_sae - t_wl)}
.param t_stop=6n

vdd vdd 0 {vdd}
vbench vdd_bench 0 {vdd_bench}

* controls through the drive of a gate, each a ramp whose 10-90% time is the timing run's and whose
* middle falls at its time
v_pre pre_drive 0 pwl(0 {vdd} {edge+t_pre-0.625*control_rise} {vdd} {edge+t_pre+0.625*control_rise} 0)
v_pre_dl pre_dl_drive 0 pwl(0 {vdd} {edge+t_pre_dl-0.625*control_rise} {vdd}
+ {edge+t_pre_dl+0.625*control_rise} 0)
v_sel sel_drive 0 pwl(0 0 {edge+t_sel-0.625*control_rise} 0 {edge+t_sel+0.625*control_rise} {vdd})
v_wl wl_drive 0 pwl(0 0 {edge+t_wl-0.625*wl_rise} 0 {edge+t_wl+0.625*wl_rise} {vdd})
v_sae sae_drive 0 pwl(0 0 {edge+t_fire-0.625*sae_rise} 0 {edge+t_fire+0.625*sae_rise} {vdd})
v_do_en do_en_drive 0 pwl(0 0 {edge+t_fire+t_do_en-t_sae-0.625*control_rise} 0
+ {edge+t_fire+t_do_en-t_sae+0.625*control_rise} {vdd})
r_pre pre_drive pre {r_drive}
r_pre_dl pre_dl_drive pre_dl {r_drive}
r_sel sel_drive sel {r_drive}
r_wl0 wl_drive wl0 {r_drive}
r_sae sae_drive sae {r_drive}
r_do_en do_en_drive do_en {r_drive}

* idle rows, write driver off, cal low and code 8
v_low low_drive 0 0
v_high high_drive 0 {vdd}
r_wl1 low_drive wl1 {r_drive}
r_wl2 low_drive wl2 {r_drive}
r_wl3 low_drive wl3 {r_drive}
r_wl4 low_drive wl4 {r_drive}
r_wl5 low_drive wl5 {r_drive}
r_wl6 low_drive wl6 {r_drive}
r_wl7 low_drive wl7 {r_drive}
r_wl8 low_drive wl8 {r_drive}
r_wl9 low_drive wl9 {r_drive}
r_wl10 low_drive wl10 {r_drive}
r_wl11 low_drive wl11 {r_drive}
r_wl12 low_drive wl12 {r_drive}
r_wl13 low_drive wl13 {r_drive}
r_wl14 low_drive wl14 {r_drive}
r_wl15 low_drive wl15 {r_drive}
r_d low_drive d {r_drive}
r_wd_en low_drive wd_en {r_drive}
r_cal low_drive cal {r_drive}
r_trim0 low_drive trim0 {r_drive}
r_trim1 low_drive trim1 {r_drive}
r_trim2 low_drive trim2 {r_drive}
r_trim3 high_drive trim3 {r_drive}
r_pre_other high_drive pre_other {r_drive}

xsense wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre pre_dl sel dl dlb d wd_en sae cal trim0 trim1 trim2 trim3 out0 vdd 0 ikat_column_sense

* the other three columns of the bit, held by their own precharge, with their off legs and bitline
* wire, and the data-line wire across them, as in ikat_column and ikat_bit_slice
xprecharge1 bl1 blb1 pre_other 0 ikat_precharge
xmux1 bl1 blb1 dl dlb low_drive 0 ikat_mux_leg
cbl1 bl1 0 12f
cblb1 blb1 0 12f
xprecharge2 bl2 blb2 pre_other 0 ikat_precharge
xmux2 bl2 blb2 dl dlb low_drive 0 ikat_mux_leg
cbl2 bl2 0 12f
cblb2 blb2 0 12f
xprecharge3 bl3 blb3 pre_other 0 ikat_precharge
xmux3 bl3 blb3 dl dlb low_drive 0 ikat_mux_leg
cbl3 bl3 0 12f
cblb3 blb3 0 12f
cwire_dl dl 0 5f
cwire_dlb dlb 0 5f

* do latch and driver of bit 0, loaded as in the macro bench; with cal_done low it opens on do_en alone
r_clk low_drive clk {r_drive}
r_a0 low_drive a0 {r_drive}
r_a1 low_drive a1 {r_drive}
r_a2 low_drive a2 {r_drive}
r_a3 low_drive a3 {r_drive}
r_a4 low_drive a4 {r_drive}
r_a5 low_drive a5 {r_drive}
r_di0 low_drive di0 {r_drive}
r_di1 low_drive di1 {r_drive}
r_di2 low_drive di2 {r_drive}
r_di3 low_drive di3 {r_drive}
r_we low_drive we {r_drive}
r_out1 low_drive out1 {r_drive}
r_out2 low_drive out2 {r_drive}
r_out3 low_drive out3 {r_drive}
xio clk a0 a1 a2 a3 a4 a5 di0 di1 di2 di3 we al0 al1 al2 al3 al4 al5 dil0 dil1 dil2 dil3 wel
+ out0 out1 out2 out3 do_en low_drive do0 do1 do2 do3 vdd 0 ikat_io
x_load0 0 do0 0 0 vdd_bench vdd_bench load_q0 sky130_fd_sc_hd__dfxtp_1
c_load0 do0 0 20f

* the read cell holds the polarity and the other fifteen the opposite; the amplifier's output latch
* and the do latch start from the opposite word, as after the previous read
.ic v(xsense.x0.q)={polarity*vdd} v(xsense.x0.qb)={(1-polarity)*vdd}
.ic v(xsense.x1.q)={(1-polarity)*vdd} v(xsense.x1.qb)={polarity*vdd}
.ic v(xsense.x2.q)={(1-polarity)*vdd} v(xsense.x2.qb)={polarity*vdd}
.ic v(xsense.x3.q)={(1-polarity)*vdd} v(xsense.x3.qb)={polarity*vdd}
.ic v(xsense.x4.q)={(1-polarity)*vdd} v(xsense.x4.qb)={polarity*vdd}
.ic v(xsense.x5.q)={(1-polarity)*vdd} v(xsense.x5.qb)={polarity*vdd}
.ic v(xsense.x6.q)={(1-polarity)*vdd} v(xsense.x6.qb)={polarity*vdd}
.ic v(xsense.x7.q)={(1-polarity)*vdd} v(xsense.x7.qb)={polarity*vdd}
.ic v(xsense.x8.q)={(1-polarity)*vdd} v(xsense.x8.qb)={polarity*vdd}
.ic v(xsense.x9.q)={(1-polarity)*vdd} v(xsense.x9.qb)={polarity*vdd}
.ic v(xsense.x10.q)={(1-polarity)*vdd} v(xsense.x10.qb)={polarity*vdd}
.ic v(xsense.x11.q)={(1-polarity)*vdd} v(xsense.x11.qb)={polarity*vdd}
.ic v(xsense.x12.q)={(1-polarity)*vdd} v(xsense.x12.qb)={polarity*vdd}
.ic v(xsense.x13.q)={(1-polarity)*vdd} v(xsense.x13.qb)={polarity*vdd}
.ic v(xsense.x14.q)={(1-polarity)*vdd} v(xsense.x14.qb)={polarity*vdd}
.ic v(xsense.x15.q)={(1-polarity)*vdd} v(xsense.x15.qb)={polarity*vdd}
.ic v(out0)={(1-polarity)*vdd} v(xsense.xamp.outb)={polarity*vdd}
.ic v(xio.dx0)={polarity*vdd}

* the latch nodes hold less charge than the default tolerance of 1e-14 C, as in the offset bench
.option klu chgtol=1e-15
.tran 20p {t_stop} 0 1n
.save v(vdd) v(wl0) v(sae) v(dl) v(dlb) v(xsense.bl) v(xsense.blb) v(xsense.xamp.o1) v(xsense.xamp.o2)
+ v(out0) v(do0)

.control
set num_threads=1
foreach pol 1 0
  foreach fac 0.6 1 1.6
    alterparam polarity = $pol
    alterparam factor = $fac
    reset
    run
    rusage all
    let supply = v(vdd)[0]
    let half = supply/2
    let sign = 2*$pol - 1
    let latch = sign*(v(xsense.xamp.o2) - v(xsense.xamp.o1))/supply
    let output = sign*(v(do0) - half)/supply
    meas tran wl_at when v(wl0)=$&half rise=1
    meas tran sae_at when v(sae)=$&half rise=1
    meas tran dl_diff find v(dl) at=$&sae_at
    meas tran dlb_diff find v(dlb) at=$&sae_at
    meas tran bl_diff find v(xsense.bl) at=$&sae_at
    meas tran blb_diff find v(xsense.blb) at=$&sae_at
    meas tran onset_at when latch=0.1 rise=1 td=$&sae_at
    meas tran resolve_at when latch=0.5 rise=1 td=$&sae_at
    meas tran do_at when output=0.4 rise=1 td=$&sae_at
    let wl_ns = wl_at*1e9
    let sae_ns = sae_at*1e9
    let dv_mv = sign*(dl_diff - dlb_diff)*1e3
    let bl_mv = sign*(bl_diff - blb_diff)*1e3
    let onset_ns = onset_at*1e9
    let resolve_ns = resolve_at*1e9
    let do_ns = do_at*1e9
    echo "column polarity $pol factor $fac wl_ns $&wl_ns sae_ns $&sae_ns dv_mv $&dv_mv bl_mv $&bl_mv onset_ns $&onset_ns resolve_ns $&resolve_ns do_ns $&do_ns"
  end
end
.endc
.end
