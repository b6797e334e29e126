ikat_bitcell half-selected read, bitlines held by their precharge for the whole wordline pulse
.param ripple_mv=0

* supply at the low level of its ripple wave for the whole pulse
vsupply supply 0 pulse({vdd-ripple_mv/2000} {vdd+ripple_mv/2000} 10n 1n 1n {0.5/7e6-1n} {1/7e6})
rsupply supply vdd 2
vbench bench 0 {vdd}

* precharge on, select off; the wordline pulse outlasts the longest of the timing block (3.3 ns at ss)
rpre bench pre 100
rsel sel 0 100
vwl wl_drive 0 pulse(0 {vdd} 0.5n 80p 80p 4n 20n)
rwl wl_drive wl 100

xcell wl bl blb vdd 0 ikat_bitcell
xprecharge bl blb pre 0 ikat_precharge
xmux bl blb dl dlb sel 0 ikat_mux_leg
* rest of the row and column as capacitance
cwl wl 0 170f
cbl bl 0 20f
cblb blb 0 20f
cdl dl 0 25f
cdlb dlb 0 25f

.ic v(xcell.q)={vdd} v(xcell.qb)=0 v(bl)=0 v(blb)=0 v(dl)=0 v(dlb)=0
.tran 2p 8n 0 1n
.save v(wl) v(xcell.q) v(xcell.qb) v(bl) v(vdd) @m.xcell.xp2.msky130_fd_pr__pfet_01v8[vth]

.control
set num_threads=1
run
meas tran vtp find @m.xcell.xp2.msky130_fd_pr__pfet_01v8[vth] at=0.1n
meas tran supply_v find v(vdd) at=0.4n
meas tran high_min min v(xcell.q) from=0.5n to=5n
* the low node is held by its own access device on the clamped line, so the cell keeps its state
* while the high node stays above it, even below vdd minus the driver threshold
let qsplit = v(xcell.q) - v(xcell.qb)
meas tran split min qsplit from=0.5n to=8n
meas tran q_end find v(xcell.q) at=8n
meas tran qb_end find v(xcell.qb) at=8n
let margin = high_min - (supply_v - abs(vtp))
let upset = q_end lt qb_end
echo "high_min_v = $&high_min"
echo "margin_v = $&margin"
echo "split_v = $&split"
echo "upset = $&upset"
.endc
.end
