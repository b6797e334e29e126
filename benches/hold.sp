ikat_column_sense hold with wordlines off and bitlines at ground
.param ripple_mv=0

* supply with its ripple square wave
vsupply supply 0 pulse({vdd-ripple_mv/2000} {vdd+ripple_mv/2000} 10n 1n 1n {0.5/7e6-1n} {1/7e6})
rsupply supply vdd 2
vbench bench 0 {vdd}

* precharge on, wordlines and select off
rpre bench pre 100
rwl0 wl0 0 100
rwl1 wl1 0 100
rwl2 wl2 0 100
rwl3 wl3 0 100
rwl4 wl4 0 100
rwl5 wl5 0 100
rwl6 wl6 0 100
rwl7 wl7 0 100
rwl8 wl8 0 100
rwl9 wl9 0 100
rwl10 wl10 0 100
rwl11 wl11 0 100
rwl12 wl12 0 100
rwl13 wl13 0 100
rwl14 wl14 0 100
rwl15 wl15 0 100
rsel sel 0 100

* write driver, amplifier and calibration off
rd d 0 100
rwd_en wd_en 0 100
rsae sae 0 100
rcal cal 0 100
rtrim0 trim0 0 100
rtrim1 trim1 0 100
rtrim2 trim2 0 100
rtrim3 trim3 0 100

xcolumn wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre pre sel dl dlb d wd_en sae cal trim0 trim1 trim2 trim3 out vdd 0 ikat_column_sense
xload out 0 0 vdd vdd out_b sky130_fd_sc_hd__inv_1

* even rows store 1, odd rows store 0
.ic v(xcolumn.x0.q)={vdd} v(xcolumn.x0.qb)=0
+ v(xcolumn.x1.qb)={vdd} v(xcolumn.x1.q)=0
+ v(xcolumn.x2.q)={vdd} v(xcolumn.x2.qb)=0
+ v(xcolumn.x3.qb)={vdd} v(xcolumn.x3.q)=0
+ v(xcolumn.x4.q)={vdd} v(xcolumn.x4.qb)=0
+ v(xcolumn.x5.qb)={vdd} v(xcolumn.x5.q)=0
+ v(xcolumn.x6.q)={vdd} v(xcolumn.x6.qb)=0
+ v(xcolumn.x7.qb)={vdd} v(xcolumn.x7.q)=0
+ v(xcolumn.x8.q)={vdd} v(xcolumn.x8.qb)=0
+ v(xcolumn.x9.qb)={vdd} v(xcolumn.x9.q)=0
+ v(xcolumn.x10.q)={vdd} v(xcolumn.x10.qb)=0
+ v(xcolumn.x11.qb)={vdd} v(xcolumn.x11.q)=0
+ v(xcolumn.x12.q)={vdd} v(xcolumn.x12.qb)=0
+ v(xcolumn.x13.qb)={vdd} v(xcolumn.x13.q)=0
+ v(xcolumn.x14.q)={vdd} v(xcolumn.x14.qb)=0
+ v(xcolumn.x15.qb)={vdd} v(xcolumn.x15.q)=0
.tran 10n 50u
.save v(xcolumn.x0.q) v(xcolumn.x0.qb) v(xcolumn.x1.q) v(xcolumn.x1.qb) v(xcolumn.x2.q) v(xcolumn.x2.qb) v(xcolumn.x3.q) v(xcolumn.x3.qb) v(xcolumn.x4.q) v(xcolumn.x4.qb) v(xcolumn.x5.q) v(xcolumn.x5.qb) v(xcolumn.x6.q) v(xcolumn.x6.qb) v(xcolumn.x7.q) v(xcolumn.x7.qb) v(xcolumn.x8.q) v(xcolumn.x8.qb) v(xcolumn.x9.q) v(xcolumn.x9.qb) v(xcolumn.x10.q) v(xcolumn.x10.qb) v(xcolumn.x11.q) v(xcolumn.x11.qb) v(xcolumn.x12.q) v(xcolumn.x12.qb) v(xcolumn.x13.q) v(xcolumn.x13.qb) v(xcolumn.x14.q) v(xcolumn.x14.qb) v(xcolumn.x15.q) v(xcolumn.x15.qb)

.control
set num_threads=1
run

* last point is 50 us
let low0 = v(xcolumn.x0.qb)[length(time)-1]
let high0 = v(xcolumn.x0.q)[length(time)-1]
let low1 = v(xcolumn.x1.q)[length(time)-1]
let high1 = v(xcolumn.x1.qb)[length(time)-1]
let low2 = v(xcolumn.x2.qb)[length(time)-1]
let high2 = v(xcolumn.x2.q)[length(time)-1]
let low3 = v(xcolumn.x3.q)[length(time)-1]
let high3 = v(xcolumn.x3.qb)[length(time)-1]
let low4 = v(xcolumn.x4.qb)[length(time)-1]
let high4 = v(xcolumn.x4.q)[length(time)-1]
let low5 = v(xcolumn.x5.q)[length(time)-1]
let high5 = v(xcolumn.x5.qb)[length(time)-1]
let low6 = v(xcolumn.x6.qb)[length(time)-1]
let high6 = v(xcolumn.x6.q)[length(time)-1]
let low7 = v(xcolumn.x7.q)[length(time)-1]
let high7 = v(xcolumn.x7.qb)[length(time)-1]
let low8 = v(xcolumn.x8.qb)[length(time)-1]
let high8 = v(xcolumn.x8.q)[length(time)-1]
let low9 = v(xcolumn.x9.q)[length(time)-1]
let high9 = v(xcolumn.x9.qb)[length(time)-1]
let low10 = v(xcolumn.x10.qb)[length(time)-1]
let high10 = v(xcolumn.x10.q)[length(time)-1]
let low11 = v(xcolumn.x11.q)[length(time)-1]
let high11 = v(xcolumn.x11.qb)[length(time)-1]
let low12 = v(xcolumn.x12.qb)[length(time)-1]
let high12 = v(xcolumn.x12.q)[length(time)-1]
let low13 = v(xcolumn.x13.q)[length(time)-1]
let high13 = v(xcolumn.x13.qb)[length(time)-1]
let low14 = v(xcolumn.x14.qb)[length(time)-1]
let high14 = v(xcolumn.x14.q)[length(time)-1]
let low15 = v(xcolumn.x15.q)[length(time)-1]
let high15 = v(xcolumn.x15.qb)[length(time)-1]
let lows = unitvec(16)
let highs = unitvec(16)
let lows[0] = low0
let highs[0] = high0
let lows[1] = low1
let highs[1] = high1
let lows[2] = low2
let highs[2] = high2
let lows[3] = low3
let highs[3] = high3
let lows[4] = low4
let highs[4] = high4
let lows[5] = low5
let highs[5] = high5
let lows[6] = low6
let highs[6] = high6
let lows[7] = low7
let highs[7] = high7
let lows[8] = low8
let highs[8] = high8
let lows[9] = low9
let highs[9] = high9
let lows[10] = low10
let highs[10] = high10
let lows[11] = low11
let highs[11] = high11
let lows[12] = low12
let highs[12] = high12
let lows[13] = low13
let highs[13] = high13
let lows[14] = low14
let highs[14] = high14
let lows[15] = low15
let highs[15] = high15
let low_v = vecmax(lows)
let high_min_v = vecmin(highs)
echo "low_v = $&low_v"
echo "high_min_v = $&high_min_v"
.endc
.end
