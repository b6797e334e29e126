ikat_bitcell read stability and cell current
.param ripple_mv=0

* supply with its ripple square wave
vsupply supply 0 pulse({vdd-ripple_mv/2000} {vdd+ripple_mv/2000} 10n 1n 1n {0.5/7e6-1n} {1/7e6})
rsupply supply vdd 2
vbench bench 0 {vdd}
rhalf1 bench wl_half 10k
rhalf2 wl_half 0 10k

* bench drivers
vpre pre_drive 0 pulse({vdd} 0 0.2n 80p 80p 3.8n 20n)
rpre pre_drive pre 100
vwl wl_drive 0 pulse(0 {vdd} 0.5n 80p 80p 3n 20n)
rwl wl_drive wl 100
vsel sel_drive 0 pulse(0 {vdd} 0.5n 80p 80p 3.2n 20n)
rsel sel_drive sel 100

* cell under test, with the rest of its row and column as capacitance
vcell bl_cell bl 0
xcell wl bl_cell blb vdd 0 ikat_bitcell
xprecharge bl blb pre 0 ikat_precharge
xmux bl blb dl dlb sel 0 ikat_mux_leg
* wordline: 15 more cells of the row at about 11 fF each
cwl wl 0 170f
* bitline: 15 more access junctions and the wire
cbl bl 0 20f
cblb blb 0 20f
* data line with three more mux legs and the amplifier input
cdl dl 0 25f
cdlb dlb 0 25f

.ic v(xcell.q)={vdd} v(xcell.qb)=0 v(bl)=0 v(blb)=0 v(dl)=0 v(dlb)=0
.tran 2p 7n 0 1n
.save v(wl) v(wl_half) v(xcell.q) v(xcell.qb) v(bl) v(blb) v(bench) i(vcell) @m.xcell.xp2.msky130_fd_pr__pfet_01v8[vth]

.control
set num_threads=1
run
meas tran supply_v find v(bench) at=0.1n
meas tran vtp find @m.xcell.xp2.msky130_fd_pr__pfet_01v8[vth] at=0.1n
meas tran high_min min v(xcell.q) from=0.5n to=4n
* mean bitline current over the 0.5 ns after the wordline crosses vdd/2
meas tran wl_on when v(wl)=v(wl_half) rise=1
let window_end = wl_on + 0.5e-9
meas tran cell_i avg i(vcell) from=$&wl_on to=$&window_end
meas tran q_end find v(xcell.q) at=7n
meas tran qb_end find v(xcell.qb) at=7n
let margin = high_min - (supply_v - abs(vtp))
let cell_ua = cell_i*1e6
let upset = q_end lt qb_end
echo "high_min_v = $&high_min"
echo "margin_v = $&margin"
echo "vtp_v = $&vtp"
echo "cell_ua = $&cell_ua"
echo "upset = $&upset"
.endc
.end
