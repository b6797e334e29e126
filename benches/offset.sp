offset of one sense amplifier before and after calibration
.param ripple_mv=0
.include $ROOT/spice/ikat_cal_ctrl_xspice_slice.spice

* cycles: untrimmed ramp, calibration, trimmed ramp
.param period=20n nuntrimmed=8 ncal=20 ntrimmed=18
.param tu1={(nuntrimmed+1)*period}
.param tt0={(nuntrimmed+ncal+1)*period} tt1={(nuntrimmed+ncal+ntrimmed+1)*period}
.param tstop={tt1+1n}

* ramp spans in volts of differential, scaled by the injection gain; each cycle holds one level,
* changed on the falling clock edge so that it adds no breakpoint of its own
* the gain rises with the supply, because sae follows the release of the precharge sooner; with the
* two-cell sense-enable chain it was about ss 115, sf 137, tt 168, fs 185 and ff 230 on the extracted
* column, whose wire and coupling between the lines of each pair make it about three times that of the
* schematic column, and the values below keep the fine ramp's reach at 9 mV or more
.param spanu=0.025 spant=0.012 rinj=1meg
.param gain={vdd < 1.7 ? 110 : (vdd < 1.9 ? 135 : 185)}

* supply ripple, one edge centred on the controller's sample after the third firing of the first trial
.param tsample={tu1+3*period} thalf=71.4286n
.param tedge={tsample-0.5n-2*thalf*floor((tsample-0.5n)/(2*thalf))}
* without ripple the edges are moved past the end, where they set no breakpoints
.param tripple={ripple_mv > 0 ? tedge : 2*tstop}
vsupply vsup 0 {vdd}
vripple vrip vsup pulse({-ripple_mv/2000} {ripple_mv/2000} {tripple} 1n 1n {thalf-1n} {2*thalf})
rsupply vrip vdd 2

* bench supply for the drivers
vbench vbench 0 {vdd}

* the controller's buffers take the rippled supply after the feed, through a source of their own
vcontrol vdd vddc 0

* clock and reset through 100 ohm
* reset is released two cycles before the end of the untrimmed ramp, so that cal rises at its end;
* the trim code stays at mid-scale while the controller synchronises the release
vclk clki 0 pulse(0 {vdd} {period/2} 80p 80p {period/2-80p} {period})
rclk clki clk 100
vrst rsti 0 pwl(0 0 {tu1-3*period+3n} 0 {tu1-3*period+3.08n} {vdd})
rrst rsti rst_n 100

* the timing block sees cal_done forced high during the untrimmed ramp
vforce forcei 0 pwl(0 {vdd} {tu1} {vdd} {tu1+80p} 0)
rforce forcei force 100
xforce cal_done force 0 0 vddc vddc ready sky130_fd_sc_hd__or2_1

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

xtiming clk a0 a1 we cal ready pre0 pre1 pre2 pre3 pre_dl dec_en sel0 sel1 sel2 sel3 wd_en sae do_en vdd 0 ikat_timing

* sensed column with its amplifier and write driver
xsense wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff
+ pre0 pre_dl sel0 dl dlb d wd_en sae cal trim0 trim1 trim2 trim3 out vdd 0 ikat_column_sense

* the other three columns of the bit load the data lines through their off mux legs only, so each
* keeps its precharge, its leg and its bitline wire, and its sixteen cells are left out
xprecharge1 bl1 blb1 pre1 0 ikat_precharge
xmux1 bl1 blb1 dl dlb sel1 0 ikat_mux_leg
cbl1 bl1 0 12f
cblb1 blb1 0 12f
xprecharge2 bl2 blb2 pre2 0 ikat_precharge
xmux2 bl2 blb2 dl dlb sel2 0 ikat_mux_leg
cbl2 bl2 0 12f
cblb2 blb2 0 12f
xprecharge3 bl3 blb3 pre3 0 ikat_precharge
xmux3 bl3 blb3 dl dlb sel3 0 ikat_mux_leg
cbl3 bl3 0 12f
cblb3 blb3 0 12f

* controller, the other three decisions held low
vdec decl 0 0
xcontrol clk rst_n out decl decl decl trim0 trim1 trim2 trim3 cal cal_done vddc 0 ikat_cal_ctrl_xspice_slice

* injection onto the selected bitlines through 1 Mohm, the lower line left at ground
vinjt injt 0 pwl(0 0 {5*period} 0 {5*period+80p} {0.1*spanu*gain} {6*period} {0.1*spanu*gain}
+ {6*period+80p} {0.3*spanu*gain} {7*period} {0.3*spanu*gain} {7*period+80p} {0.6*spanu*gain}
+ {8*period} {0.6*spanu*gain} {8*period+80p} {0.9*spanu*gain} {9*period} {0.9*spanu*gain} {9*period+80p} 0
+ {38*period} 0 {38*period+80p} {0.0625*spant*gain} {39*period} {0.0625*spant*gain}
+ {39*period+80p} {0.1875*spant*gain} {40*period} {0.1875*spant*gain} {40*period+80p} {0.3125*spant*gain}
+ {41*period} {0.3125*spant*gain} {41*period+80p} {0.4375*spant*gain} {42*period} {0.4375*spant*gain}
+ {42*period+80p} {0.5625*spant*gain} {43*period} {0.5625*spant*gain} {43*period+80p} {0.6875*spant*gain}
+ {44*period} {0.6875*spant*gain} {44*period+80p} {0.8125*spant*gain} {45*period} {0.8125*spant*gain}
+ {45*period+80p} {0.9375*spant*gain} {46*period} {0.9375*spant*gain} {46*period+80p} {2*spant*gain})
vinjb injb 0 pwl(0 0 {period} 0 {period+80p} {0.9*spanu*gain} {2*period} {0.9*spanu*gain}
+ {2*period+80p} {0.6*spanu*gain} {3*period} {0.6*spanu*gain} {3*period+80p} {0.3*spanu*gain}
+ {4*period} {0.3*spanu*gain} {4*period+80p} {0.1*spanu*gain} {5*period} {0.1*spanu*gain} {5*period+80p} 0
+ {29*period} 0 {29*period+80p} {2*spant*gain} {30*period} {2*spant*gain}
+ {30*period+80p} {0.9375*spant*gain} {31*period} {0.9375*spant*gain} {31*period+80p} {0.8125*spant*gain}
+ {32*period} {0.8125*spant*gain} {32*period+80p} {0.6875*spant*gain} {33*period} {0.6875*spant*gain}
+ {33*period+80p} {0.5625*spant*gain} {34*period} {0.5625*spant*gain} {34*period+80p} {0.4375*spant*gain}
+ {35*period} {0.4375*spant*gain} {35*period+80p} {0.3125*spant*gain} {36*period} {0.3125*spant*gain}
+ {36*period+80p} {0.1875*spant*gain} {37*period} {0.1875*spant*gain} {37*period+80p} {0.0625*spant*gain}
+ {38*period} {0.0625*spant*gain} {38*period+80p} 0)
rinjt injt xsense.bl {rinj}
rinjb injb xsense.blb {rinj}

* cell states, alternate rows opposite
.ic v(xsense.x0.q)={vdd} v(xsense.x0.qb)={0} v(xsense.x1.q)={0} v(xsense.x1.qb)={vdd}
.ic v(xsense.x2.q)={vdd} v(xsense.x2.qb)={0} v(xsense.x3.q)={0} v(xsense.x3.qb)={vdd}
.ic v(xsense.x4.q)={vdd} v(xsense.x4.qb)={0} v(xsense.x5.q)={0} v(xsense.x5.qb)={vdd}
.ic v(xsense.x6.q)={vdd} v(xsense.x6.qb)={0} v(xsense.x7.q)={0} v(xsense.x7.qb)={vdd}
.ic v(xsense.x8.q)={vdd} v(xsense.x8.qb)={0} v(xsense.x9.q)={0} v(xsense.x9.qb)={vdd}
.ic v(xsense.x10.q)={vdd} v(xsense.x10.qb)={0} v(xsense.x11.q)={0} v(xsense.x11.qb)={vdd}
.ic v(xsense.x12.q)={vdd} v(xsense.x12.qb)={0} v(xsense.x13.q)={0} v(xsense.x13.qb)={vdd}
.ic v(xsense.x14.q)={vdd} v(xsense.x14.qb)={0} v(xsense.x15.q)={0} v(xsense.x15.qb)={vdd}

* the latch nodes hold less charge than the default tolerance of 1e-14 C, so the latch decided across
* 0.1 ns steps and offset_mv moved by up to 2.7 mV. At 1e-15 it stays within 0.1 mV of a run at
* reltol = 1e-4 (tt_25C_1v80 and ss_0C_1v62, seeds 1 and 2), while 3e-15 was one ramp level off.
* klu halves the factor time of the 2600 equations, with the same time points
.options klu xtrtol=7 bypass=1 chgtol=1e-15
.tran 50p {tstop} 0 1n
.save v(sae) v(out) v(cal) v(cal_done) v(vbench) v(vrip) v(vsup)
+ v(xsense.bl) v(xsense.blb) v(trim0) v(trim1) v(trim2) v(trim3)

.control
set num_threads=1
run
rusage all
let vd = v(xsense.bl) - v(xsense.blb)
let level = v(vrip) - v(vsup)
meas tran vbus find v(vbench) at=1n
meas tran ripple max level
let half = vbus/2
let tclk = 20e-9
let nu = 8
let nc = 20
let nt = 18

* trip points, each supply level on its own
let trip = vector(4)
let flag = vector(4)
let outer = 0
let reach = 1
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
  let khi = 0
  let klo = 0
  let kend = first + count - 1
  let k = first
  while k lt first + count
    let trise = tclk*k + tclk/2
    meas tran ts when v(sae)=half rise=1 td=$&trise
    let tdec = tclk*(k + 1)
    meas tran dv find vd at=$&ts
    meas tran dec find v(out) at=$&tdec
    meas tran lv find level at=$&ts
    if phase = 1
      if k = first + 1
        let reach = abs(dv)
      end
      if k = kend - 1
        if abs(dv) lt reach
          let reach = abs(dv)
        end
      end
    end
    if lv ge 0
      if foundhi = 0
        if dec gt half
          if seenhi = 1
            let triphi = (dv + lasthi)/2
            let foundhi = 1
            if khi = first
              let outer = phase
            end
            if k = kend
              let outer = phase
            end
          else
            let triphi = dv
            let foundhi = 2
          end
        end
      end
      let lasthi = dv
      let khi = k
      let seenhi = 1
    else
      if foundlo = 0
        if dec gt half
          if seenlo = 1
            let triplo = (dv + lastlo)/2
            let foundlo = 1
            if klo = first
              let outer = phase
            end
            if k = kend
              let outer = phase
            end
          else
            let triplo = dv
            let foundlo = 2
          end
        end
      end
      let lastlo = dv
      let klo = k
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
  if phase = 1
    if foundhi ne 1
      let outer = 1
    end
    if foundlo ne 1
      let outer = 1
    end
  end
  let trip[2*phase] = triphi
  let trip[2*phase+1] = triplo
  let flag[2*phase] = foundhi
  let flag[2*phase+1] = foundlo
  let phase = phase + 1
end

* a trip outside a ramp is reported at its end; the trimmed ramp ends with one coarse level on each side
* so a residual beyond its fine range reads above the limit, but only while the fine range itself reaches
* 8 mV. Should the gain fall short of the column's load, offset_mv is left unprinted, so the run fails.
let untrimmed = max(abs(trip[0]), abs(trip[1]))*1000
let residual = max(abs(trip[2]), abs(trip[3]))*1000
let reachmv = reach*1000
echo "untrimmed_mv = $&untrimmed"
echo "trimmed_reach_mv = $&reachmv"
let judged = 1
if outer = 1
  if reachmv lt 8
    let judged = 0
  end
end
if judged = 1
  echo "offset_mv = $&residual"
else
  echo "trip beyond a trimmed ramp that reaches only $&reachmv mV"
end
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
let tend = tclk*(nu + nc + 1) + 5e-9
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
let k = nu + 1
while k le nu + nc + 1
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
  let tsample = tclk*(nu + 4)
  let tedge = tsample - 142.8572e-9*floor((tsample - 0.5e-9)/142.8572e-9)
  let tlast = tclk*(nu + nc + nt + 1)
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
