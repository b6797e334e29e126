offset of one bit slice before and after calibration
.param ripple_mv=0
.include $ROOT/spice/ikat_bit_slice.spice
.include $ROOT/spice/ikat_cal_ctrl_xspice.spice

* cycles: untrimmed ramp, calibration, trimmed ramp
.param period=20n nuntrimmed=10 ncal=26 ntrimmed=16
.param tu0={period} tu1={(nuntrimmed+1)*period}
.param tt0={(nuntrimmed+ncal+1)*period} tt1={(nuntrimmed+ncal+ntrimmed+1)*period}
.param tstop={tt1+period}

* ramp spans in volts of differential, scaled by the injection gain
.param spanu=0.025 spant=0.01 gain=40 rinj=1meg

* supply ripple, one edge centred on the controller's sample after the third firing of the first trial
.param tsample={tu1+6*period} thalf=71.4286n
.param tripple={tsample-0.5n-2*thalf*floor((tsample-0.5n)/(2*thalf))}
vsupply vsup 0 {vdd}
vripple vrip vsup pulse({-ripple_mv/2000} {ripple_mv/2000} {tripple} 1n 1n {thalf-1n} {2*thalf})
rsupply vrip vdd 2

* bench supply for drivers and the controller
vbench vbench 0 {vdd}

* clock and reset through 100 ohm
vclk clki 0 pulse(0 {vdd} {period/2} 80p 80p {period/2-80p} {period})
rclk clki clk 100
vrst rsti 0 pwl(0 0 {tu1+3n} 0 {tu1+3.08n} {vdd})
rrst rsti rst_n 100

* the timing block sees cal_done forced high during the untrimmed ramp, with the controller held in reset
vforce forcei 0 pwl(0 {vdd} {tu1} {vdd} {tu1+80p} 0)
rforce forcei force 100
xforce cal_done force 0 0 vbench vbench ready sky130_fd_sc_hd__or2_1

* read of column 0, no write
va0 a0i 0 0
ra0 a0i a0 100
va1 a1i 0 0
ra1 a1i a1 100
vwe wei 0 0
rwe wei we 100
vd di 0 0
rd di d 100
vwl wli 0 0
rwl wli wloff 100

xtiming clk a0 a1 we cal ready pre dec_en sel0 sel1 sel2 sel3 wd_en sae do_en vdd 0 ikat_timing
xslice wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff
+ pre sel0 sel1 sel2 sel3 d wd_en sae cal trim0 trim1 trim2 trim3 out vdd 0 ikat_bit_slice

* controller, the other three decisions held low
vdec decl 0 0
xcontrol clk rst_n out decl decl decl trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11
+ trim12 trim13 trim14 trim15 cal cal_done vbench 0 ikat_cal_ctrl_xspice

* injection onto the selected bitlines through 1 Mohm, the lower line left at ground
.param tuz={(tu0+tu1)/2} ttz={(tt0+tt1)/2}
vinjt injt 0 pwl(0 0 {tuz} 0 {tu1} {spanu*gain} {tu1+1n} 0 {ttz} 0 {tt1} {spant*gain} {tt1+1n} 0)
vinjb injb 0 pwl(0 0 {tu0-1n} 0 {tu0} {spanu*gain} {tuz} 0 {tt0-1n} 0 {tt0} {spant*gain} {ttz} 0)
rinjt injt xslice.xsense.xcolumn.bl {rinj}
rinjb injb xslice.xsense.xcolumn.blb {rinj}

* cell states, alternate rows opposite
.ic v(xslice.xsense.xcolumn.x0.q)={vdd} v(xslice.xsense.xcolumn.x0.qb)={0} v(xslice.xsense.xcolumn.x1.q)={0} v(xslice.xsense.xcolumn.x1.qb)={vdd} v(xslice.xsense.xcolumn.x2.q)={vdd} v(xslice.xsense.xcolumn.x2.qb)={0} v(xslice.xsense.xcolumn.x3.q)={0} v(xslice.xsense.xcolumn.x3.qb)={vdd}
.ic v(xslice.xsense.xcolumn.x4.q)={vdd} v(xslice.xsense.xcolumn.x4.qb)={0} v(xslice.xsense.xcolumn.x5.q)={0} v(xslice.xsense.xcolumn.x5.qb)={vdd} v(xslice.xsense.xcolumn.x6.q)={vdd} v(xslice.xsense.xcolumn.x6.qb)={0} v(xslice.xsense.xcolumn.x7.q)={0} v(xslice.xsense.xcolumn.x7.qb)={vdd}
.ic v(xslice.xsense.xcolumn.x8.q)={vdd} v(xslice.xsense.xcolumn.x8.qb)={0} v(xslice.xsense.xcolumn.x9.q)={0} v(xslice.xsense.xcolumn.x9.qb)={vdd} v(xslice.xsense.xcolumn.x10.q)={vdd} v(xslice.xsense.xcolumn.x10.qb)={0} v(xslice.xsense.xcolumn.x11.q)={0} v(xslice.xsense.xcolumn.x11.qb)={vdd}
.ic v(xslice.xsense.xcolumn.x12.q)={vdd} v(xslice.xsense.xcolumn.x12.qb)={0} v(xslice.xsense.xcolumn.x13.q)={0} v(xslice.xsense.xcolumn.x13.qb)={vdd} v(xslice.xsense.xcolumn.x14.q)={vdd} v(xslice.xsense.xcolumn.x14.qb)={0} v(xslice.xsense.xcolumn.x15.q)={0} v(xslice.xsense.xcolumn.x15.qb)={vdd}
.ic v(xslice.xcol1.x0.q)={vdd} v(xslice.xcol1.x0.qb)={0} v(xslice.xcol1.x1.q)={0} v(xslice.xcol1.x1.qb)={vdd} v(xslice.xcol1.x2.q)={vdd} v(xslice.xcol1.x2.qb)={0} v(xslice.xcol1.x3.q)={0} v(xslice.xcol1.x3.qb)={vdd}
.ic v(xslice.xcol1.x4.q)={vdd} v(xslice.xcol1.x4.qb)={0} v(xslice.xcol1.x5.q)={0} v(xslice.xcol1.x5.qb)={vdd} v(xslice.xcol1.x6.q)={vdd} v(xslice.xcol1.x6.qb)={0} v(xslice.xcol1.x7.q)={0} v(xslice.xcol1.x7.qb)={vdd}
.ic v(xslice.xcol1.x8.q)={vdd} v(xslice.xcol1.x8.qb)={0} v(xslice.xcol1.x9.q)={0} v(xslice.xcol1.x9.qb)={vdd} v(xslice.xcol1.x10.q)={vdd} v(xslice.xcol1.x10.qb)={0} v(xslice.xcol1.x11.q)={0} v(xslice.xcol1.x11.qb)={vdd}
.ic v(xslice.xcol1.x12.q)={vdd} v(xslice.xcol1.x12.qb)={0} v(xslice.xcol1.x13.q)={0} v(xslice.xcol1.x13.qb)={vdd} v(xslice.xcol1.x14.q)={vdd} v(xslice.xcol1.x14.qb)={0} v(xslice.xcol1.x15.q)={0} v(xslice.xcol1.x15.qb)={vdd}
.ic v(xslice.xcol2.x0.q)={vdd} v(xslice.xcol2.x0.qb)={0} v(xslice.xcol2.x1.q)={0} v(xslice.xcol2.x1.qb)={vdd} v(xslice.xcol2.x2.q)={vdd} v(xslice.xcol2.x2.qb)={0} v(xslice.xcol2.x3.q)={0} v(xslice.xcol2.x3.qb)={vdd}
.ic v(xslice.xcol2.x4.q)={vdd} v(xslice.xcol2.x4.qb)={0} v(xslice.xcol2.x5.q)={0} v(xslice.xcol2.x5.qb)={vdd} v(xslice.xcol2.x6.q)={vdd} v(xslice.xcol2.x6.qb)={0} v(xslice.xcol2.x7.q)={0} v(xslice.xcol2.x7.qb)={vdd}
.ic v(xslice.xcol2.x8.q)={vdd} v(xslice.xcol2.x8.qb)={0} v(xslice.xcol2.x9.q)={0} v(xslice.xcol2.x9.qb)={vdd} v(xslice.xcol2.x10.q)={vdd} v(xslice.xcol2.x10.qb)={0} v(xslice.xcol2.x11.q)={0} v(xslice.xcol2.x11.qb)={vdd}
.ic v(xslice.xcol2.x12.q)={vdd} v(xslice.xcol2.x12.qb)={0} v(xslice.xcol2.x13.q)={0} v(xslice.xcol2.x13.qb)={vdd} v(xslice.xcol2.x14.q)={vdd} v(xslice.xcol2.x14.qb)={0} v(xslice.xcol2.x15.q)={0} v(xslice.xcol2.x15.qb)={vdd}
.ic v(xslice.xcol3.x0.q)={vdd} v(xslice.xcol3.x0.qb)={0} v(xslice.xcol3.x1.q)={0} v(xslice.xcol3.x1.qb)={vdd} v(xslice.xcol3.x2.q)={vdd} v(xslice.xcol3.x2.qb)={0} v(xslice.xcol3.x3.q)={0} v(xslice.xcol3.x3.qb)={vdd}
.ic v(xslice.xcol3.x4.q)={vdd} v(xslice.xcol3.x4.qb)={0} v(xslice.xcol3.x5.q)={0} v(xslice.xcol3.x5.qb)={vdd} v(xslice.xcol3.x6.q)={vdd} v(xslice.xcol3.x6.qb)={0} v(xslice.xcol3.x7.q)={0} v(xslice.xcol3.x7.qb)={vdd}
.ic v(xslice.xcol3.x8.q)={vdd} v(xslice.xcol3.x8.qb)={0} v(xslice.xcol3.x9.q)={0} v(xslice.xcol3.x9.qb)={vdd} v(xslice.xcol3.x10.q)={vdd} v(xslice.xcol3.x10.qb)={0} v(xslice.xcol3.x11.q)={0} v(xslice.xcol3.x11.qb)={vdd}
.ic v(xslice.xcol3.x12.q)={vdd} v(xslice.xcol3.x12.qb)={0} v(xslice.xcol3.x13.q)={0} v(xslice.xcol3.x13.qb)={vdd} v(xslice.xcol3.x14.q)={vdd} v(xslice.xcol3.x14.qb)={0} v(xslice.xcol3.x15.q)={0} v(xslice.xcol3.x15.qb)={vdd}

.options xtrtol=7
.tran 1n {tstop}
.save v(sae) v(pre) v(out) v(clk) v(cal) v(cal_done) v(vbench) v(vrip) v(vsup)
+ v(xslice.xsense.xcolumn.bl) v(xslice.xsense.xcolumn.blb) v(trim0) v(trim1) v(trim2) v(trim3)

.control
set num_threads=1
run
let vd = v(xslice.xsense.xcolumn.bl) - v(xslice.xsense.xcolumn.blb)
let level = v(vrip) - v(vsup)
meas tran vbus find v(vbench) at=1n
meas tran ripple max level
let half = vbus/2
let tclk = 20e-9
let nu = 10
let nc = 26
let nt = 16

* trip points, each supply level on its own
let trip = vector(4)
let flag = vector(4)
let phase = 0
while phase lt 2
  if phase = 0
    let first = 1
    let count = nu
  else
    let first = nu + nc + 1
    let count = nt
  end
  let lasthi = 0
  let lastlo = 0
  let seenhi = 0
  let seenlo = 0
  let foundhi = 0
  let foundlo = 0
  let triphi = 0
  let triplo = 0
  let k = first
  while k lt first + count
    let trise = tclk*k + tclk/2
    meas tran ts when v(sae)=half rise=1 td=$&trise
    let tdec = tclk*(k + 1)
    meas tran dv find vd at=$&ts
    meas tran dec find v(out) at=$&tdec
    meas tran lv find level at=$&ts
    if lv ge 0
      if foundhi = 0
        if dec gt half
          if seenhi = 1
            let triphi = (dv + lasthi)/2
            let foundhi = 1
          else
            let triphi = dv
            let foundhi = 2
          end
        end
      end
      let lasthi = dv
      let seenhi = 1
    else
      if foundlo = 0
        if dec gt half
          if seenlo = 1
            let triplo = (dv + lastlo)/2
            let foundlo = 1
          else
            let triplo = dv
            let foundlo = 2
          end
        end
      end
      let lastlo = dv
      let seenlo = 1
    end
    let k = k + 1
  end
  if foundhi = 0
    let triphi = lasthi
  end
  if foundlo = 0
    let triplo = lastlo
  end
  if seenlo = 0
    let triplo = triphi
    let foundlo = foundhi
  end
  let trip[2*phase] = triphi
  let trip[2*phase+1] = triplo
  let flag[2*phase] = foundhi
  let flag[2*phase+1] = foundlo
  let phase = phase + 1
end

* a trip outside a ramp is reported at its end, which lies beyond the limit for the trimmed ramp
let untrimmed = max(abs(trip[0]), abs(trip[1]))*1000
let residual = max(abs(trip[2]), abs(trip[3]))*1000
echo "untrimmed_mv = $&untrimmed"
echo "offset_mv = $&residual"
let uhigh = trip[0]*1000
let ulow = trip[1]*1000
let thigh = trip[2]*1000
let tlow = trip[3]*1000
let fu = flag[0]*10 + flag[1]
let ft = flag[2]*10 + flag[3]
echo "untrimmed_high_mv = $&uhigh"
echo "untrimmed_low_mv = $&ulow"
echo "trimmed_high_mv = $&thigh"
echo "trimmed_low_mv = $&tlow"
echo "trip_flags = $&fu $&ft"

* code of the sensed column and the step it implies
let tend = tclk*(nu + nc + 1)
meas tran c0 find v(trim0) at=$&tend
meas tran c1 find v(trim1) at=$&tend
meas tran c2 find v(trim2) at=$&tend
meas tran c3 find v(trim3) at=$&tend
meas tran done find v(cal_done) at=$&tend
let code = (c0 gt half) + 2*(c1 gt half) + 4*(c2 gt half) + 8*(c3 gt half)
let calibrated = done gt half
echo "code = $&code"
echo "calibrated = $&calibrated"
if code ne 8
  let step = (trip[2] + trip[3] - trip[0] - trip[1])/2/(code - 8)*1000
  echo "step_mv = $&step"
end

* controller's sample margin: each falling edge of calibration to the next change of out
let margin = 1
let k = nu + 2
while k lt nu + nc
  let tsam = tclk*k
  let tnext = tclk*(k + 1)
  meas tran now find v(out) at=$&tsam
  meas tran later find v(out) at=$&tnext
  if (now gt half) ne (later gt half)
    meas tran tchange when v(out)=half cross=1 td=$&tsam
    if tchange - tsam lt margin
      let margin = tchange - tsam
    end
  end
  let k = k + 1
end
if margin lt 1
  let marginns = margin*1e9
  echo "sample_margin_ns = $&marginns"
end

* supply edges that land on sae or on a calibration sample
if ripple gt 1e-3
  let hitsae = 0
  let hitsample = 0
  let tsample = tclk*(nu + 7)
  let tedge = tsample - 142.8572e-9*floor((tsample - 0.5e-9)/142.8572e-9)
  let tlast = tclk*(nu + nc + nt)
  let te = tedge
  while te lt tlast
    let k = floor(te/tclk)
    let tr = tclk*k + tclk/2
    meas tran tsn when v(sae)=half rise=1 td=$&tr
    if abs(tsn - te) lt 0.75e-9
      let hitsae = hitsae + 1
    end
    let tf = tclk*floor(te/tclk + 0.5)
    if abs(tf - te) lt 0.75e-9
      meas tran calnow find v(cal) at=$&tf
      if calnow gt half
        let hitsample = hitsample + 1
      end
    end
    let te = te + 71.4286e-9
  end
  echo "ripple_hits_sae = $&hitsae"
  echo "ripple_hits_sample = $&hitsample"
end
.endc
.end
