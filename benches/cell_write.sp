ikat_bitcell write through the mux leg and the write driver
.param ripple_mv=0

* supply with its ripple square wave
vsupply supply 0 pulse({vdd-ripple_mv/2000} {vdd+ripple_mv/2000} 10n 1n 1n {0.5/7e6-1n} {1/7e6})
rsupply supply vdd 2
vbench bench 0 {vdd}
rhalf1 bench wl_half 10k
rhalf2 wl_half 0 10k

* two 5 ns cycles: write 0, then write 1
vpre pre_drive 0 pulse({vdd} 0 0.2n 80p 80p 3.4n 5n)
rpre pre_drive pre 100
vwl wl_drive 0 pulse(0 {vdd} 0.5n 80p 80p 2.3n 5n)
rwl wl_drive wl 100
vsel sel_drive 0 pulse(0 {vdd} 0.5n 80p 80p 2.6n 5n)
rsel sel_drive sel 100
ven en_drive 0 pulse(0 {vdd} 0.5n 80p 80p 2.6n 5n)
ren en_drive wd_en 100
vd d_drive 0 pulse(0 {vdd} 4.2n 80p 80p 5n 20n)
rd d_drive d 100

* cell, column load, mux leg and write driver
xcell wl bl blb vdd 0 ikat_bitcell
xprecharge bl blb pre 0 ikat_precharge
xmux bl blb dl dlb sel 0 ikat_mux_leg
xdriver d wd_en dl dlb vdd 0 ikat_write_driver
cwl wl 0 170f
cbl bl 0 20f
cblb blb 0 20f
cdl dl 0 25f
cdlb dlb 0 25f

.ic v(xcell.q)={vdd} v(xcell.qb)=0 v(bl)=0 v(blb)=0 v(dl)=0 v(dlb)=0
.tran 2p 10n 0 1n
.save v(wl) v(wl_half) v(pre) v(bl) v(blb) v(xcell.q) v(xcell.qb)

.control
set num_threads=1
run
meas tran wl_on0 when v(wl)=v(wl_half) rise=1
meas tran flip0 when v(xcell.q)=v(xcell.qb) cross=1
meas tran wl_on1 when v(wl)=v(wl_half) rise=2
meas tran flip1 when v(xcell.q)=v(xcell.qb) cross=2
meas tran q_mid find v(xcell.q) at=4.9n
meas tran qb_mid find v(xcell.qb) at=4.9n
meas tran q_end find v(xcell.q) at=9.9n
meas tran qb_end find v(xcell.qb) at=9.9n
meas tran pre_on0 when v(pre)=v(wl_half) rise=1
meas tran pre_on1 when v(pre)=v(wl_half) rise=2
meas tran clear0 when v(blb)=5e-3 fall=1 td=$&pre_on0
meas tran clear1 when v(bl)=5e-3 fall=1 td=$&pre_on1
let clear_ns = (clear0 - pre_on0)*1e9
if (clear1 - pre_on1)*1e9 gt clear_ns
  let clear_ns = (clear1 - pre_on1)*1e9
end
let flip0_ns = (flip0 - wl_on0)*1e9
let flip1_ns = (flip1 - wl_on1)*1e9
let flip_ns = flip0_ns
if flip1_ns gt flip0_ns
  let flip_ns = flip1_ns
end
let errors = (q_mid gt qb_mid) + (q_end lt qb_end)
echo "flip0_ns = $&flip0_ns"
echo "flip1_ns = $&flip1_ns"
echo "flip_ns = $&flip_ns"
echo "clear_ns = $&clear_ns"
echo "errors = $&errors"
.endc
.end
