ikat_column_sense drawn column: bitline differential at sense enable, one cell read against fifteen opposite cells

* sae follows the wordline by the shortest interval of the timing block over the corners
* (sae_after_wl_ns of benches/timing.sp, 0.303 ns at ff_85C_1v98)
.param tsae=0.3032n tpre=0.5n twl=0.7n tedge=80p
.param polarity=1
.include $ROOT/spice/ikat_precharge.spice
.include $ROOT/spice/ikat_mux_leg.spice

vsupply vdd 0 {vdd}

* controls through 100 ohm
vpre prei 0 pwl(0 {vdd} {tpre} {vdd} {tpre+tedge} 0)
rpre prei pre 100
rpredl prei pre_dl 100
vsel seli 0 pwl(0 0 {tpre} 0 {tpre+tedge} {vdd})
rsel seli sel 100
vwl0 wl0i 0 pwl(0 0 {twl} 0 {twl+tedge} {vdd})
rwl0 wl0i wl0 100
vwloff wloffi 0 0
rwl1 wloffi wl1 100
rwl2 wloffi wl2 100
rwl3 wloffi wl3 100
rwl4 wloffi wl4 100
rwl5 wloffi wl5 100
rwl6 wloffi wl6 100
rwl7 wloffi wl7 100
rwl8 wloffi wl8 100
rwl9 wloffi wl9 100
rwl10 wloffi wl10 100
rwl11 wloffi wl11 100
rwl12 wloffi wl12 100
rwl13 wloffi wl13 100
rwl14 wloffi wl14 100
rwl15 wloffi wl15 100
vsae saei 0 pwl(0 0 {twl+tsae} 0 {twl+tsae+tedge} {vdd})
rsae saei sae 100
vlow lowi 0 0
rd lowi d 100
rwden lowi wd_en 100
rcal lowi cal 100
rtrim0 lowi trim0 100
rtrim1 lowi trim1 100
rtrim2 lowi trim2 100
vhigh highi 0 {vdd}
rtrim3 highi trim3 100

xcol wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre pre_dl sel dl dlb d wd_en sae cal trim0 trim1 trim2 trim3 out vdd 0 ikat_column_sense

* the other three columns of the bit: precharge, off leg and estimated bitline wire each, and the
* data-line wire across them; these are schematic parts, included here because signoff supplies
* only the extracted column
xprecharge1 bl1 blb1 pre 0 ikat_precharge
xmux1 bl1 blb1 dl dlb 0 0 ikat_mux_leg
cbl1 bl1 0 12f
cblb1 blb1 0 12f
xprecharge2 bl2 blb2 pre 0 ikat_precharge
xmux2 bl2 blb2 dl dlb 0 0 ikat_mux_leg
cbl2 bl2 0 12f
cblb2 blb2 0 12f
xprecharge3 bl3 blb3 pre 0 ikat_precharge
xmux3 bl3 blb3 dl dlb 0 0 ikat_mux_leg
cbl3 bl3 0 12f
cblb3 blb3 0 12f
cdl dl 0 5f
cdlb dlb 0 5f

* cell 0 holds the polarity, the other fifteen the opposite
.ic v(xcol.x0.q)={polarity*vdd} v(xcol.x0.qb)={(1-polarity)*vdd}
.ic v(xcol.x1.q)={(1-polarity)*vdd} v(xcol.x1.qb)={polarity*vdd}
.ic v(xcol.x2.q)={(1-polarity)*vdd} v(xcol.x2.qb)={polarity*vdd}
.ic v(xcol.x3.q)={(1-polarity)*vdd} v(xcol.x3.qb)={polarity*vdd}
.ic v(xcol.x4.q)={(1-polarity)*vdd} v(xcol.x4.qb)={polarity*vdd}
.ic v(xcol.x5.q)={(1-polarity)*vdd} v(xcol.x5.qb)={polarity*vdd}
.ic v(xcol.x6.q)={(1-polarity)*vdd} v(xcol.x6.qb)={polarity*vdd}
.ic v(xcol.x7.q)={(1-polarity)*vdd} v(xcol.x7.qb)={polarity*vdd}
.ic v(xcol.x8.q)={(1-polarity)*vdd} v(xcol.x8.qb)={polarity*vdd}
.ic v(xcol.x9.q)={(1-polarity)*vdd} v(xcol.x9.qb)={polarity*vdd}
.ic v(xcol.x10.q)={(1-polarity)*vdd} v(xcol.x10.qb)={polarity*vdd}
.ic v(xcol.x11.q)={(1-polarity)*vdd} v(xcol.x11.qb)={polarity*vdd}
.ic v(xcol.x12.q)={(1-polarity)*vdd} v(xcol.x12.qb)={polarity*vdd}
.ic v(xcol.x13.q)={(1-polarity)*vdd} v(xcol.x13.qb)={polarity*vdd}
.ic v(xcol.x14.q)={(1-polarity)*vdd} v(xcol.x14.qb)={polarity*vdd}
.ic v(xcol.x15.q)={(1-polarity)*vdd} v(xcol.x15.qb)={polarity*vdd}

.options chgtol=1e-15
.tran 10p 2n 0 1n
.save v(vdd) v(xcol.bl) v(xcol.blb) v(wl0) v(sae) v(out) v(dl) v(dlb)

.control
set num_threads=1
run
meas tran supply1 find v(vdd) at=0.1n
let half = supply1/2
meas tran tsae1 when v(sae)=$&half rise=1
let vd = v(xcol.bl) - v(xcol.blb)
meas tran one find vd at=$&tsae1
let one_mv = one*1000
set first = "$&one_mv"

* the same read with every cell's data inverted
alterparam polarity=0
reset
run
meas tran supply0 find v(vdd) at=0.1n
let half = supply0/2
meas tran tsae0 when v(sae)=$&half rise=1
let vd = v(xcol.blb) - v(xcol.bl)
meas tran zero find vd at=$&tsae0

let one_mv = $first
let zero_mv = zero*1000
echo "reading a one: $&one_mv mV, reading a zero: $&zero_mv mV"
let bitline_mv = zero_mv
if one_mv < zero_mv
  let bitline_mv = one_mv
end
echo "bitline_mv = $&bitline_mv"
.endc
.end
