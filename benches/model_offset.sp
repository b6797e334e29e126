ikat-store model bench: trip point of the drawn column's amplifier at three trim codes

* control times after the clock edge, from the timing run; the wordlines stay off and a differential
* is injected onto the selected bitlines from the precharge release to sae, the lower line left at
* ground, as in a calibration firing with an input
.param edge=0.5n r_drive=100
.param t_pre=0.28n t_pre_dl=0.26n t_sel=0.37n t_sae=0.91n sae_rise=0.12n control_rise=0.1n
.param t_stop={edge+t_sae+1.2n}

vdd vdd 0 {vdd}

v_pre pre_drive 0 pwl(0 {vdd} {edge+t_pre-0.625*control_rise} {vdd} {edge+t_pre+0.625*control_rise} 0)
v_pre_dl pre_dl_drive 0 pwl(0 {vdd} {edge+t_pre_dl-0.625*control_rise} {vdd}
+ {edge+t_pre_dl+0.625*control_rise} 0)
v_sel sel_drive 0 pwl(0 0 {edge+t_sel-0.625*control_rise} 0 {edge+t_sel+0.625*control_rise} {vdd})
v_sae sae_drive 0 pwl(0 0 {edge+t_sae-0.625*sae_rise} 0 {edge+t_sae+0.625*sae_rise} {vdd})
r_pre pre_drive pre {r_drive}
r_pre_dl pre_dl_drive pre_dl {r_drive}
r_sel sel_drive sel {r_drive}
r_sae sae_drive sae {r_drive}

* trim code, set by the search; cal low, rows and write driver off
v_trim0 trim0_drive 0 0
v_trim1 trim1_drive 0 0
v_trim2 trim2_drive 0 0
v_trim3 trim3_drive 0 {vdd}
r_trim0 trim0_drive trim0 {r_drive}
r_trim1 trim1_drive trim1 {r_drive}
r_trim2 trim2_drive trim2 {r_drive}
r_trim3 trim3_drive trim3 {r_drive}
v_low low_drive 0 0
v_high high_drive 0 {vdd}
r_wl low_drive wl {r_drive}
r_d low_drive d {r_drive}
r_wd_en low_drive wd_en {r_drive}
r_cal low_drive cal {r_drive}
r_pre_other high_drive pre_other {r_drive}

xsense wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl
+ pre pre_dl sel dl dlb d wd_en sae cal trim0 trim1 trim2 trim3 out vdd 0 ikat_column_sense

* the other three columns of the bit, as in the read run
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

* injection, on from the precharge release and off at sae; the search sets each level through the
* resistors, which spares a new expansion of the circuit for every run. The source carries what puts
* 0.1 V on about 60 fF of bitline and data line in the time they float, through 1 Mohm.
v_inject inject 0 pwl(0 0 {edge+t_pre} 0 {edge+t_pre+20p} {6e-9/(t_sae-t_pre)} {edge+t_sae-20p}
+ {6e-9/(t_sae-t_pre)} {edge+t_sae} 0)
r_inject_bl inject xsense.bl 1meg
r_inject_blb inject xsense.blb 1e15

* cells alternate down the column
.ic v(xsense.x0.q)={vdd} v(xsense.x0.qb)=0 v(xsense.x1.q)=0 v(xsense.x1.qb)={vdd}
.ic v(xsense.x2.q)={vdd} v(xsense.x2.qb)=0 v(xsense.x3.q)=0 v(xsense.x3.qb)={vdd}
.ic v(xsense.x4.q)={vdd} v(xsense.x4.qb)=0 v(xsense.x5.q)=0 v(xsense.x5.qb)={vdd}
.ic v(xsense.x6.q)={vdd} v(xsense.x6.qb)=0 v(xsense.x7.q)=0 v(xsense.x7.qb)={vdd}
.ic v(xsense.x8.q)={vdd} v(xsense.x8.qb)=0 v(xsense.x9.q)=0 v(xsense.x9.qb)={vdd}
.ic v(xsense.x10.q)={vdd} v(xsense.x10.qb)=0 v(xsense.x11.q)=0 v(xsense.x11.qb)={vdd}
.ic v(xsense.x12.q)={vdd} v(xsense.x12.qb)=0 v(xsense.x13.q)=0 v(xsense.x13.qb)={vdd}
.ic v(xsense.x14.q)={vdd} v(xsense.x14.qb)=0 v(xsense.x15.q)=0 v(xsense.x15.qb)={vdd}
.ic v(out)=0 v(xsense.xamp.outb)={vdd}

* the latch decides within a few femtocoulombs, as in the offset bench
.option klu chgtol=1e-15
.tran 20p {t_stop} 0 1n
.save v(vdd) v(sae) v(xsense.bl) v(xsense.blb) v(xsense.xamp.o1) v(xsense.xamp.o2)

.control
set num_threads=1
let supply = @v_high[dc]
foreach trial 8 4 12
  let bit0 = ($trial - 2*floor($trial/2))*supply
  let bit1 = (floor($trial/2) - 2*floor($trial/4))*supply
  let bit2 = (floor($trial/4) - 2*floor($trial/8))*supply
  let bit3 = floor($trial/8)*supply
  alter v_trim0 dc = $&bit0
  alter v_trim1 dc = $&bit1
  alter v_trim2 dc = $&bit2
  alter v_trim3 dc = $&bit3
  let low = -0.1
  let high = 0.1
  let dv_low = low
  let dv_high = high
  let step = 0
  while step lt 9
    let middle = (low + high)/2
    let r_bl = 1e15
    let r_blb = 1e15
    let r_level = 1e5/(abs(middle) + 1e-7)
    if middle gt 0
      let r_bl = r_level
    else
      let r_blb = r_level
    end
    alter r_inject_bl = $&r_bl
    alter r_inject_blb = $&r_blb
    run
    let half = v(vdd)[0]/2
    let vd = v(xsense.bl) - v(xsense.blb)
    let vo = v(xsense.xamp.o2) - v(xsense.xamp.o1)
    meas tran sae_at when v(sae)=$&half rise=1
    meas tran dv find vd at=$&sae_at
    let decided = vo[length(vo)-1]
    echo "trip code $trial dvset $&middle dv $&dv decided $&decided"
    set carry_dv = "$&dv"
    set carry_decided = "$&decided"
    destroy all
    let dv = $carry_dv
    let decided = $carry_decided
    if decided gt 0
      let high = middle
      let dv_high = dv
    else
      let low = middle
      let dv_low = dv
    end
    let step = step + 1
  end
  let low_mv = dv_low*1000
  let high_mv = dv_high*1000
  echo "trip code $trial low_mv $&low_mv high_mv $&high_mv"
end
rusage all
.endc
.end
