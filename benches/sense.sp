ikat_sense_amp on its data lines: trip point at each trim code, calibration shift and resolve time
.param ripple_mv=0
.param tpre=0.2n tsae=1.2n tsaeoff=4n tpreon=5n
.param code=8 calon=0 dvset=0 cmset=0 gain=45 rinj=1meg clamp=0

vdd vdd 0 {vdd+ripple_mv*0}
vbench vbench 0 {vdd}

* drivers through 100 ohm
vpre prei 0 pwl(0 {vdd} {tpre} {vdd} {tpre+80p} {clamp*vdd} {tpreon} {clamp*vdd} {tpreon+80p} {vdd})
rpre prei pre 100
vsae saei 0 pwl(0 0 {tsae} 0 {tsae+80p} {vdd} {tsaeoff} {vdd} {tsaeoff+80p} 0)
rsae saei sae 100
vcal cali 0 {calon*vdd}
rcal cali cal 100
vsel seli 0 {vdd}
rsel seli sel 100
vt0 t0i 0 {vdd*(code-2*floor(code/2))}
vt1 t1i 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt2 t2i 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt3 t3i 0 {vdd*floor(code/8)}
rt0 t0i trim0 100
rt1 t1i trim1 100
rt2 t2i trim2 100
rt3 t3i trim3 100

* differential onto the selected bitlines through 1 Mohm, held from sae on so that the trip is the input at the decision
vit it 0 pwl(0 {gain*(max(dvset,0)+cmset)} {tsae} {gain*(max(dvset,0)+cmset)} {tsae+80p} {clamp*gain*(max(dvset,0)+cmset)})
vib ib 0 pwl(0 {gain*(max(-dvset,0)+cmset)} {tsae} {gain*(max(-dvset,0)+cmset)} {tsae+80p} {clamp*gain*(max(-dvset,0)+cmset)})
rit it bl {rinj}
rib ib blb {rinj}

* selected column: 12 fF of bitline wire and 4 fF of access junctions
cbl bl 0 16f
cblb blb 0 16f
xpc bl blb pre 0 ikat_precharge
xmux bl blb dl dlb sel 0 ikat_mux_leg

* three unselected columns on the same data lines
xpc1 bl1 blb1 pre 0 ikat_precharge
xpc2 bl2 blb2 pre 0 ikat_precharge
xpc3 bl3 blb3 pre 0 ikat_precharge
cbl1 bl1 0 16f
cblb1 blb1 0 16f
cbl2 bl2 0 16f
cblb2 blb2 0 16f
cbl3 bl3 0 16f
cblb3 blb3 0 16f
xmux1 bl1 blb1 dl dlb 0 0 ikat_mux_leg
xmux2 bl2 blb2 dl dlb 0 0 ikat_mux_leg
xmux3 bl3 blb3 dl dlb 0 0 ikat_mux_leg

* data lines across the four columns
cdl dl 0 5f
cdlb dlb 0 5f

xsa dl dlb sae pre cal trim0 trim1 trim2 trim3 out vdd 0 ikat_sense_amp

* next stage, a latch input
xload out 0 0 vbench vbench outl sky130_fd_sc_hd__inv_1

* output latch starts opposite to the expected decision, so that out moves
.ic v(out)={vdd*(dvset<0)} v(xsa.outb)={vdd*(dvset>0)}
* the latch nodes hold less charge than the default tolerance of 1e-14 C, so trips moved by 1 to 3 mV
* with the time step; this is the offset bench's tolerance
.options chgtol=1e-15
.tran 10p 4.5n 0 1n
.save v(bl) v(blb) v(out) v(sae) v(dl) v(dlb)

.control
set num_threads=1

* trip point at each code, eleven firings of bisection each
let code = 0
let prev = 0
let first = 0
let last = 0
let nonmono = 0
let minstep = 1000
let maxstep = 0
while code lt 17
  if code lt 16
    alterparam code = $&code
    alterparam calon = 0
  else
    alterparam code = 8
    alterparam calon = 1
  end
  let lo = -0.09
  let hi = 0.09
  let dlo = lo
  let dhi = hi
  let it = 0
  while it lt 11
    let mid = (lo + hi)/2
    alterparam dvset = $&mid
    reset
    run
    let vd = v(bl) - v(blb)
    meas tran vb find v(sae) at=3e-9
    meas tran dv find vd at=1.24e-9
    meas tran dec find v(out) at=4.4e-9
    let bit = dec gt vb/2
    set sbit = "$&bit"
    set sdv = "$&dv"
    destroy all
    let dv = $sdv
    if $sbit eq 1
      let hi = mid
      let dhi = dv
    else
      let lo = mid
      let dlo = dv
    end
    let it = it + 1
  end
  let trip = (dlo + dhi)/2*1000
  if code lt 16
    echo "trip_code$&code = $&trip"
    if code gt 0
      let step = trip - prev
      if step lt 0
        let nonmono = nonmono + 1
      end
      if step lt minstep
        let minstep = step
      end
      if step gt maxstep
        let maxstep = step
      end
    else
      let first = trip
    end
    let prev = trip
    if code eq 8
      let trip8 = trip
    end
  else
    let shift = trip - trip8
    echo "cal_shift_mv = $&shift"
  end
  let code = code + 1
end
let stepmean = (prev - first)/15
echo "step_mv = $&stepmean"
echo "step_min_mv = $&minstep"
echo "step_max_mv = $&maxstep"
echo "nonmonotonic = $&nonmono"

* trip four units from balance, data lines floating as in a read and clamped by the precharge as in calibration
alterparam code = 12
alterparam calon = 1
let mode = 0
while mode lt 2
  if mode eq 1
    alterparam clamp = 1
    alterparam gain = 20
    alterparam rinj = 10k
  end
  let lo = -0.09
  let hi = 0.09
  let dlo = lo
  let dhi = hi
  let it = 0
  while it lt 11
    let mid = (lo + hi)/2
    alterparam dvset = $&mid
    reset
    run
    let vd = v(bl) - v(blb)
    meas tran vb find v(sae) at=3e-9
    meas tran dv find vd at=1.24e-9
    meas tran dec find v(out) at=4.4e-9
    let bit = dec gt vb/2
    set sbit = "$&bit"
    set sdv = "$&dv"
    destroy all
    let dv = $sdv
    if $sbit eq 1
      let hi = mid
      let dhi = dv
    else
      let lo = mid
      let dlo = dv
    end
    let it = it + 1
  end
  if mode eq 0
    let floating = (dlo + dhi)/2*1000
  else
    let clamped = (dlo + dhi)/2*1000
  end
  let mode = mode + 1
end
let kickshift = floating - clamped
echo "trip_floating_mv = $&floating"
echo "trip_clamped_mv = $&clamped"
echo "kick_shift_mv = $&kickshift"
alterparam clamp = 0
alterparam gain = 45
alterparam rinj = 1meg
alterparam calon = 0

* resolve time, 60 mV about the mid-scale trip, lower line low and common mode 150 mV
alterparam code = 8
alterparam calon = 0
let worst = 0
let cm = 0
while cm lt 2
  let sgn = -1
  while sgn lt 2
    let d = trip8/1000 + sgn*0.03
    alterparam dvset = $&d
    let c = cm*0.12
    alterparam cmset = $&c
    reset
    run
    meas tran vb find v(sae) at=3e-9
    meas tran tsae when v(sae)=vb/2 rise=1
    meas tran tout when v(out)=vb/2 cross=1 td=1e-9
    let vd = v(bl) - v(blb)
    let vc = (v(dl) + v(dlb))/2
    meas tran dv find vd at=1.24e-9
    meas tran vcm find vc at=1.24e-9
    meas tran vcmax max vc from=1.2e-9 to=4e-9
    let r = (tout - tsae)*1e12
    let dvm = dv*1000
    let cmm = vcm*1000
    let kick = vcmax*1000
    echo "resolve dv_mv $&dvm cm_mv $&cmm kick_mv $&kick resolve_ps $&r"
    set sr = "$&r"
    destroy all
    let r = $sr
    if r gt worst
      let worst = r
    end
    let sgn = sgn + 2
  end
  let cm = cm + 1
end
echo "resolve_ps = $&worst"
.endc
.end
