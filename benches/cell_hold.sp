ikat_bitcell hold with the wordline off and the bitlines at ground
.param ripple_mv=0

* supply with its ripple square wave
vsupply supply 0 pulse({vdd-ripple_mv/2000} {vdd+ripple_mv/2000} 10n 1n 1n {0.5/7e6-1n} {1/7e6})
rsupply supply vdd 2
vbench bench 0 {vdd}

* precharge on, wordline off
rpre bench pre 100
rwl wl 0 100
xcell wl bl blb vdd 0 ikat_bitcell
xprecharge bl blb pre 0 ikat_precharge
cwl wl 0 170f
cbl bl 0 20f
cblb blb 0 20f

.ic v(xcell.q)={vdd} v(xcell.qb)=0 v(bl)=0 v(blb)=0
.tran 10n 50u
.save v(xcell.q) v(xcell.qb)

.control
set num_threads=1
run
meas tran low find v(xcell.qb) at=50u
meas tran high find v(xcell.q) at=50u
echo "low_v = $&low"
echo "high_v = $&high"
.endc
.end
