# run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ikat_column_sense.tcl
# Every terminal drops a straight metal1 stub into the channel beside its row, where each net has a
# metal2 track, and a metal3 strap joins the tracks of a net that reaches more than one channel.

set top ikat_column_sense
set out build/layout
file mkdir $out
cd $out
foreach old [glob -nocomplain *.mag *.gds *.ext] { file delete $old }
load $top
snap internal

# grid and spacing, um
set pitch 0.48
set strap 0.8
# the pmos row is drawn high up and moved down once the channels under it are sized
set pmos_start 200.0
set gap(p) 0.1
set gap(n) 0.4
set cursor(p) 0.0
set cursor(n) 0.0
set devices {}
set terminals {}

proc grid {v} { return [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc bbox_of {layer x1 y1 x2 y2} {
    select clear
    box values ${x1}i ${y1}i ${x2}i ${y2}i
    select area $layer
    set b [select bbox]
    select clear
    return [lmap v $b { expr {$v * 0.005} }]
}

proc sync {{extra 0.0}} {
    global cursor
    set x [expr {max($cursor(p), $cursor(n)) + $extra}]
    set cursor(p) $x
    set cursor(n) $x
}

proc skip {row dx} {
    global cursor
    set cursor($row) [expr {$cursor($row) + $dx}]
}

# one device, spice order d g s; pmos gates face down, nmos gates face up
proc fet {name type w l d g s} {
    global cursor gap pmos_start devices terminals
    set row [expr {[string match *pfet* $type] ? "p" : "n"}]
    set p [sky130::${type}_defaults]
    dict set p w $w
    dict set p l $l
    dict set p nf 1
    dict set p guard 0
    dict set p viasrc 100
    dict set p viadrn 100
    dict set p viagate 100
    dict set p topc [expr {$row eq "n"}]
    dict set p botc [expr {$row eq "p"}]
    set y0 [expr {$row eq "p" ? $pmos_start : 0.0}]
    box values [grid $cursor($row)]um [grid $y0]um [grid $cursor($row)]um [grid $y0]um
    magic::gencell sky130::$type $name {*}$p

    select clear
    select cell $name
    set b [select bbox]
    select clear
    set diff [bbox_of [expr {$row eq "p" ? "pdiff" : "ndiff"}] {*}$b]
    set gate [bbox_of pc {*}$b]

    # pmos diffusion bottoms on pmos_start, nmos diffusion tops on zero
    set dy [expr {$row eq "p" ? $pmos_start - [lindex $diff 1] : -[lindex $diff 3]}]
    select cell $name
    if {$dy > 0} { move up [grid $dy]um } elseif {$dy < 0} { move down [grid [expr {-$dy}]]um }
    select clear

    set left [expr {[lindex $diff 0] + 0.145}]
    set right [expr {[lindex $diff 2] - 0.145}]
    set gx [expr {([lindex $gate 0] + [lindex $gate 2]) / 2.0}]
    if {$row eq "p"} {
        set dtop [expr {[lindex $diff 3] + $dy}]
        set gy [expr {([lindex $gate 1] + [lindex $gate 3]) / 2.0 + $dy}]
        lappend terminals [list A $d $left $dtop] [list A $s $right $dtop] [list B $g $gx $gy]
    } else {
        set dbot [expr {[lindex $diff 1] + $dy}]
        set gy [expr {([lindex $gate 1] + [lindex $gate 3]) / 2.0 + $dy}]
        lappend terminals [list D $d $left $dbot] [list D $s $right $dbot] [list C $g $gx $gy]
    }
    lappend devices [list $name $row]
    set cursor($row) [expr {[lindex $b 2] * 0.005 + $gap($row)}]
}

# well and substrate ties, painted once the rows are final
set taps {}
proc tap {row} {
    global cursor taps terminals pmos_start
    set x [expr {$cursor($row) + 0.3}]
    if {$row eq "p"} {
        lappend taps [list p $x]
        lappend terminals [list A vdd $x [expr {$pmos_start + 0.3}]]
    } else {
        lappend taps [list n $x]
        lappend terminals [list D vss $x -0.3]
    }
    set cursor($row) [expr {$x + 0.3 + 0.5}]
}

set pfet sky130_fd_pr__pfet_01v8
set nfet sky130_fd_pr__nfet_01v8

# sixteen cells
tap p
tap n
sync
for {set i 0} {$i < 16} {incr i} {
    if {$i % 2 == 0 && $i > 0} { tap n; sync }
    set x0 $cursor(n)
    fet x${i}_xn1 sky130_fd_pr__nfet_01v8_lvt 0.42 1.5 bl wl$i x${i}_q
    fet x${i}_xn2 sky130_fd_pr__nfet_01v8_lvt 0.42 1.5 blb wl$i x${i}_qb
    set cursor(p) [expr {$x0 + 0.4}]
    fet x${i}_xp1 $pfet 2 0.5 x${i}_q x${i}_qb vdd
    fet x${i}_xp2 $pfet 2 0.5 vdd x${i}_q x${i}_qb
    if {$i % 2 == 1} { tap p }
    sync
}

# precharge, equalizer and mux leg
skip n 0.6
fet xprecharge_xn1 $nfet 0.84 0.15 bl pre vss
fet xprecharge_xn3 $nfet 0.42 0.15 bl pre blb
fet xprecharge_xn2 $nfet 0.84 0.15 vss pre blb
fet xmux_xn1 $nfet 1 0.15 bl sel dl
fet xmux_xn2 $nfet 1 0.15 dlb sel blb
tap n
sync

# write driver
fet xdriver_xp1 $pfet 0.84 0.15 xdriver_wd_en_b wd_en vdd
fet xdriver_xp2 $pfet 0.84 0.15 vdd d xdriver_d_b
fet xdriver_xp3 $pfet 2 0.15 xdriver_dl_p xdriver_d_b vdd
fet xdriver_xp4 $pfet 2 0.15 dl xdriver_wd_en_b xdriver_dl_p
fet xdriver_xp6 $pfet 2 0.15 xdriver_dlb_p xdriver_wd_en_b dlb
fet xdriver_xp5 $pfet 2 0.15 vdd d xdriver_dlb_p
fet xdriver_xn1 $nfet 0.42 0.15 xdriver_wd_en_b wd_en vss
fet xdriver_xn2 $nfet 0.42 0.15 vss d xdriver_d_b
fet xdriver_xn3 $nfet 1 0.15 xdriver_dl_n xdriver_d_b vss
fet xdriver_xn4 $nfet 1 0.15 dl wd_en xdriver_dl_n
fet xdriver_xn6 $nfet 1 0.15 xdriver_dlb_n wd_en dlb
fet xdriver_xn5 $nfet 1 0.15 vss d xdriver_dlb_n
tap p
tap n
sync

# data-line precharge and sense enable inverter
fet xamp_xpre0 $nfet 0.42 0.15 dl pre_dl vss
fet xamp_xpre2 $nfet 0.42 0.15 dl pre_dl dlb
fet xamp_xpre1 $nfet 0.42 0.15 vss pre_dl dlb
fet xamp_xsan $nfet 1 0.15 xamp_saeb sae vss
fet xamp_xsap $pfet 2 0.15 xamp_saeb sae vdd
tap p
tap n
sync

# sense amplifier, o2 side on the left and o1 side on the right, mirrored about the latch
fet xamp_xt0 $pfet 0.84 0.15 trim0 xamp_o2 trim0
foreach unit {1a 1b} { fet xamp_xt$unit $pfet 0.84 0.15 trim1 xamp_o2 trim1 }
foreach unit {2a 2b 2c 2d} { fet xamp_xt$unit $pfet 0.84 0.15 trim2 xamp_o2 trim2 }
tap p
foreach unit {3a 3b 3c 3d 3e 3f 3g 3h} { fet xamp_xt$unit $pfet 0.84 0.15 trim3 xamp_o2 trim3 }
fet xamp_xhv1 $pfet 0.84 0.15 vdd xamp_o2 vdd
fet xamp_xhv2 $pfet 0.84 0.15 vdd xamp_o2 vdd
fet xamp_xcv1 $pfet 0.84 0.15 cal xamp_o2 cal
fet xamp_xcv2 $pfet 0.84 0.15 cal xamp_o2 cal
tap p

# the input pair in four fingers each, A B B A A B B A, with the tail split around it
fet xamp_xlp2 $pfet 2 0.15 xamp_o2 xamp_o1 xamp_p2
fet xamp_xtail_a $pfet 2 0.15 xamp_tail xamp_saeb vdd
set finger 0
foreach side {1 2 2 1 1 2 2 1} input {dl dlb dlb dl dl dlb dlb dl} {
    incr finger
    fet xamp_xin${side}_$finger $pfet 2.1 0.33 xamp_p$side $input xamp_tail
    if {$finger == 4} { set axis [expr {$cursor(p) - 0.05}] }
}
fet xamp_xtail_b $pfet 2 0.15 vdd xamp_saeb xamp_tail
fet xamp_xlp1 $pfet 2 0.15 xamp_p1 xamp_o2 xamp_o1

tap p
fet xamp_xcv4 $pfet 0.84 0.15 vss xamp_o1 vss
fet xamp_xcv3 $pfet 0.84 0.15 vss xamp_o1 vss
fet xamp_xhv4 $pfet 0.84 0.15 vss xamp_o1 vss
fet xamp_xhv3 $pfet 0.84 0.15 vss xamp_o1 vss
foreach unit {8 7 6 5 4 3 2 1} { fet xamp_xoff$unit $pfet 0.84 0.15 vss xamp_o1 vss }
tap p
foreach unit {7 6 5 4 3 2 1} { fet xamp_xfix$unit $pfet 0.84 0.15 vdd xamp_o1 vdd }
tap p

# nmos half of the latch under it, mirrored the same way about the tap on the axis
set cursor(n) [expr {$axis - 7.2}]
tap n
fet xamp_xcs2 $nfet 0.92 0.15 xamp_o2 vss xamp_c2
fet xamp_xhs2 $nfet 0.92 0.15 xamp_o2 vss xamp_h2
fet xamp_xrs4 $nfet 0.42 0.15 xamp_p2 xamp_saeb vss
fet xamp_xrs2 $nfet 0.42 0.15 xamp_o2 xamp_saeb vss
fet xamp_xln2 $nfet 1 0.3 xamp_o2 xamp_o1 vss
tap n
fet xamp_xln1 $nfet 1 0.3 vss xamp_o2 xamp_o1
fet xamp_xrs1 $nfet 0.42 0.15 vss xamp_saeb xamp_o1
fet xamp_xrs3 $nfet 0.42 0.15 vss xamp_saeb xamp_p1
fet xamp_xhs1 $nfet 0.92 0.15 xamp_h1 vdd xamp_o1
fet xamp_xcs1 $nfet 0.92 0.15 xamp_c1 cal xamp_o1
tap n
sync

# output latch, the two nand2_1 as the kit's devices
fet xamp_xi1p $pfet 1 0.15 xamp_s1 xamp_o1 vdd
fet xamp_xi2p $pfet 1 0.15 vdd xamp_o2 xamp_s2
fet xamp_xi1n $nfet 0.42 0.3 xamp_s1 xamp_o1 vss
fet xamp_xi2n $nfet 0.42 0.3 vss xamp_o2 xamp_s2
tap n
sync 0.6
set hvt sky130_fd_pr__pfet_01v8_hvt
fet xamp_xq_x0 $hvt 1 0.15 out xamp_s2 vdd
fet xamp_xq_x1 $hvt 1 0.15 vdd xamp_outb out
fet xamp_xqb_x0 $hvt 1 0.15 xamp_outb xamp_s1 vdd
fet xamp_xqb_x1 $hvt 1 0.15 vdd out xamp_outb
fet xamp_xq_x2 $nfet 0.65 0.15 vss xamp_outb xamp_xq_n
fet xamp_xq_x3 $nfet 0.65 0.15 xamp_xq_n xamp_s2 out
fet xamp_xqb_x2 $nfet 0.65 0.15 vss out xamp_xqb_n
fet xamp_xqb_x3 $nfet 0.65 0.15 xamp_xqb_n xamp_s1 xamp_outb
skip p 0.5
tap p
tap n
sync

# nets by channel, with one strap position for each net that reaches more than one channel
foreach t $terminals {
    lassign $t chan net x y
    lappend spots($chan,$net) $x
    lappend all($net) $x
    if {![info exists channels($net)] || [lsearch $channels($net) $chan] < 0} { lappend channels($net) $chan }
}
foreach net [array names channels] {
    if {[llength $all($net)] < 2} { continue }
    if {[llength $channels($net)] > 1} {
        set sum 0.0
        foreach x $all($net) { set sum [expr {$sum + $x}] }
        lappend wanted [list $net [expr {$sum / [llength $all($net)]}]]
    }
}
set last -1e9
foreach w [lsort -real -index 1 $wanted] {
    lassign $w net x
    set x [grid [expr {max($x, $last + $strap)}]]
    set link($net) $x
    set last $x
}

# left-edge packing of each channel's tracks
foreach chan {A B C D} {
    set spans {}
    foreach key [array names spots $chan,*] {
        set net [lindex [split $key ,] 1]
        if {[llength $all($net)] < 2} { continue }
        set xl $spots($key)
        if {[info exists link($net)]} { lappend xl $link($net) }
        set lo [expr {[tcl::mathfunc::min {*}$xl] - 0.3}]
        set hi [expr {[tcl::mathfunc::max {*}$xl] + 0.3}]
        if {$hi - $lo < 0.8} { set hi [expr {$lo + 0.8}] }
        lappend spans [list $net $lo $hi]
    }
    set ends {}
    foreach s [lsort -real -index 1 $spans] {
        lassign $s net lo hi
        set k 0
        while {$k < [llength $ends] && [lindex $ends $k] + 0.4 > $lo} { incr k }
        if {$k == [llength $ends]} { lappend ends $hi } else { lset ends $k $hi }
        set track($chan,$net) [list $k $lo $hi]
    }
    set count($chan) [llength $ends]
}

# vertical stack: channel D under the nmos row, C over it, then B under the pmos row and A over it
set nbot 0.0
set ntop -1e9
set pbot 1e9
set ptop -1e9
foreach t $terminals {
    lassign $t chan net x y
    switch $chan {
        D { set nbot [expr {min($nbot, $y)}] }
        C { set ntop [expr {max($ntop, $y)}] }
        B { set pbot [expr {min($pbot, $y)}] }
        A { set ptop [expr {max($ptop, $y)}] }
    }
}
set base(D) [expr {$nbot - 0.6}]
set base(C) [expr {$ntop + 0.6}]
set ctop [expr {$base(C) + ($count(C) - 1) * $pitch}]
set bbot [expr {$ctop + 1.0}]
set base(B) [expr {$bbot + ($count(B) - 1) * $pitch}]
set shift [grid [expr {$base(B) + 0.6 - $pbot + $pmos_start}]]
set base(A) [expr {$ptop - $pmos_start + $shift + 0.6}]
set dir(A) 1
set dir(B) -1
set dir(C) 1
set dir(D) -1

foreach d $devices {
    lassign $d name row
    if {$row eq "p"} {
        select cell $name
        move down [grid [expr {$pmos_start - $shift}]]um
        select clear
    }
}
set moved {}
foreach t $terminals {
    lassign $t chan net x y
    if {$chan in {A B}} { set y [expr {$y - $pmos_start + $shift}] }
    lappend moved [list $chan $net $x $y]
}
set terminals $moved

proc ytrack {chan net} {
    global track base dir pitch
    return [expr {$base($chan) + $dir($chan) * [lindex $track($chan,$net) 0] * $pitch}]
}

# tracks, stubs and straps
foreach key [array names track] {
    lassign [split $key ,] chan net
    lassign $track($key) k lo hi
    set y [ytrack $chan $net]
    rect metal2 $lo [expr {$y - 0.07}] $hi [expr {$y + 0.07}]
}
foreach t $terminals {
    lassign $t chan net x y
    if {[llength $all($net)] < 2} { continue }
    set ty [expr {[ytrack $chan $net]}]
    set half [expr {$chan in {A D} ? 0.115 : 0.07}]
    if {$ty > $y} {
        rect metal1 [expr {$x - $half}] [expr {$y - 0.1}] [expr {$x + $half}] $ty
    } else {
        rect metal1 [expr {$x - $half}] $ty [expr {$x + $half}] [expr {$y + 0.1}]
    }
    rect metal1 [expr {$x - 0.13}] [expr {$ty - 0.16}] [expr {$x + 0.13}] [expr {$ty + 0.16}]
    rect metal2 [expr {$x - 0.13}] [expr {$ty - 0.16}] [expr {$x + 0.13}] [expr {$ty + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$ty - 0.13}] [expr {$x + 0.13}] [expr {$ty + 0.13}]
}
foreach net [array names link] {
    set x $link($net)
    set ys {}
    foreach chan $channels($net) {
        set y [ytrack $chan $net]
        lappend ys $y
        rect metal2 [expr {$x - 0.185}] [expr {$y - 0.16}] [expr {$x + 0.185}] [expr {$y + 0.16}]

        # a stub's via close beside the strap would leave a notch in metal2, so the two pads are merged
        foreach near $spots($chan,$net) {
            if {abs($near - $x) < 0.7} {
                set lo [expr {min($near - 0.13, $x - 0.185)}]
                set hi [expr {max($near + 0.13, $x + 0.185)}]
                rect metal2 $lo [expr {$y - 0.16}] $hi [expr {$y + 0.16}]
            }
        }
        rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    }
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.17}]
    set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.17}]
    rect metal3 [expr {$x - 0.17}] $y1 [expr {$x + 0.17}] $y2
}

# taps and the pmos well
set pxlo 1e9
set pxhi -1e9
foreach t $taps {
    lassign $t row x
    if {$row eq "p"} {
        set y [expr {$shift + 0.3}]
        rect nsubdiff [expr {$x - 0.205}] [expr {$y - 0.205}] [expr {$x + 0.205}] [expr {$y + 0.205}]
        rect nsubdiffcont [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        set pxlo [expr {min($pxlo, $x - 1.0)}]
        set pxhi [expr {max($pxhi, $x + 1.0)}]
    } else {
        set y -0.3
        rect psubdiff [expr {$x - 0.205}] [expr {$y - 0.205}] [expr {$x + 0.205}] [expr {$y + 0.205}]
        rect psubdiffcont [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    }
    rect locali [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
}
rect nwell $pxlo [expr {$pbot - $pmos_start + $shift - 0.6}] $pxhi [expr {$ptop - $pmos_start + $shift + 0.5}]

# ports in the schematic's order, then the inner nets that benches probe
set ports {}
for {set i 0} {$i < 16} {incr i} { lappend ports wl$i }
lappend ports pre pre_dl sel dl dlb d wd_en sae cal trim0 trim1 trim2 trim3 out vdd vss
set probes {bl blb xamp_o1 xamp_o2 xamp_outb xamp_tail xamp_saeb}
for {set i 0} {$i < 16} {incr i} { lappend probes x${i}_q x${i}_qb }

proc mark {net} {
    global track
    set key [lindex [array names track *,$net] 0]
    lassign [split $key ,] chan
    lassign $track($key) k lo hi
    set y [ytrack $chan $net]
    set x [expr {($lo + $hi) / 2.0}]
    box values [grid [expr {$x - 0.05}]]um [grid [expr {$y - 0.07}]]um [grid [expr {$x + 0.05}]]um [grid [expr {$y + 0.07}]]um
    label $net center metal2
}
set index 0
foreach net $ports {
    mark $net
    port make [incr index]
}
foreach net $probes { mark $net }

select top cell
writeall force
gds write $top.gds
puts "devices [llength $devices], tracks A $count(A) B $count(B) C $count(C) D $count(D), straps [array size link]"
quit -noprompt
