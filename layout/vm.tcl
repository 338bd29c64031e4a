# vm: vector modulator array and slice controls, drawn from the kit's device generators
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/vm.tcl

file mkdir build/layout
cd build/layout
# start from nothing: Magic would load cells left by an earlier run
foreach f [glob -nocomplain *.mag vm.gds] { file delete $f }
drc off
snap internal

# ---- drawing helpers (microns, 5 nm grid)
proc g {v} { return [expr {round($v * 200) / 200.0}] }
proc rect {layer x1 y1 x2 y2} {
    box values [g $x1] [g $y1] [g $x2] [g $y2]
    paint $layer
}
proc via {type x y} {
    set lower [dict get {via1 metal1 via2 metal2 via3 metal3 via4 metal4} $type]
    set upper [dict get {via1 metal2 via2 metal3 via3 metal4 via4 metal5} $type]
    rect $lower [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect $upper [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect $type [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}
# TopVia1 between a Metal5 spine and a TopMetal1 bar
proc topvia {x y} {
    rect metal5 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    rect via5 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
}
proc hwire {layer y x1 x2 w} { rect $layer $x1 [expr {$y - $w / 2}] $x2 [expr {$y + $w / 2}] }
proc vwire {layer x y1 y2 w} { rect $layer [expr {$x - $w / 2}] $y1 [expr {$x + $w / 2}] $y2 }

# place a cell with its origin at (x, y)
proc place {cell x y} {
    global bbox
    lassign $bbox($cell) x1 y1
    box values [g [expr {$x + $x1}]] [g [expr {$y + $y1}]] [g [expr {$x + $x1}]] [g [expr {$y + $y1}]]
    getcell $cell
}
proc finish {cell} {
    global bbox
    select top cell
    set bbox($cell) [box values]
    select clear
    save $cell
}

# ---- device cells
# Gates are contacted at the top only, so that every source and drain can leave downwards in Metal1.
set common {guard 0 viasrc 0 viadrn 0 viagate 0 topc 1 botc 0}
set nmos [dict merge [sg13g2::sg13_lv_nmos_defaults] $common]
set pmos [dict merge [sg13g2::sg13_lv_pmos_defaults] $common]
# cell, generator, kind, parameters (w per finger)
set devices {
    vm_pair  {sg13g2::sg13_lv_nmos_draw nmos {w 3 l 0.13 nf 4}}
    vm_tail  {sg13g2::sg13_lv_nmos_draw nmos {w 4 l 0.5 nf 4}}
    vm_tail2 {sg13g2::sg13_lv_nmos_draw nmos {w 4 l 0.5 nf 2}}
    vm_n05   {sg13g2::sg13_lv_nmos_draw nmos {w 0.5 l 0.13 nf 1}}
    vm_n1    {sg13g2::sg13_lv_nmos_draw nmos {w 1 l 0.13 nf 1}}
    vm_p1    {sg13g2::sg13_lv_pmos_draw pmos {w 1 l 0.13 nf 1}}
    vm_p2    {sg13g2::sg13_lv_pmos_draw pmos {w 2 l 0.13 nf 1}}
}
foreach {name spec} $devices {
    lassign $spec draw kind params
    load $name -silent
    box values 0 0 0 0
    $draw [dict merge [set $kind] $params]
    finish $name
    # the generator's finger pitch is the gate length plus 0.38 um; its gate pads end 0.15 um
    # below the top of the cell
    set dev($name,nf) [dict get $params nf]
    set dev($name,pitch) [expr {[dict get $params l] + 0.38}]
    set dev($name,gy) [expr {[lindex $bbox($name) 3] - 0.15}]
}

# rppd 0.5u x 7.5u, laid on its side; bar 0 gives contact squares (CntB.h1)
load vm_rppd -silent
box values 0 0 0 0
sg13g2::rppd_draw [dict merge [sg13g2::rppd_defaults] {w 0.5 l 7.5 b 0 guard 0 bar 0}]
finish vm_rppd
load vm_rppd_h -silent
box values 0 0 0 0
getcell vm_rppd 90
finish vm_rppd_h
# the generator's heads sit 3.99 um from the centre, with Metal2 on them
set rhead 3.99
# centre the turned resistor on its own origin
lassign $bbox(vm_rppd_h) x1 y1 x2 y2
set bbox(vm_rppd_h) [list [expr {($x1 - $x2) / 2.0}] [expr {($y1 - $y2) / 2.0}] [expr {($x2 - $x1) / 2.0}] [expr {($y2 - $y1) / 2.0}]]

# ---- a row of devices between two channels of Metal2 tracks
# strips: {cell x {diffusion nets} {gate nets}}; gate nets go to the channel above, diffusions below.
# Each net's track in a channel is its index in the channel's list.
set TP 0.55
proc row {ydev strips gatech diffch} {
    global dev TP ends
    set yg0 [expr {$ydev + 2.725}]
    set yd0 [expr {$ydev - 2.725}]
    foreach s $strips {
        lassign $s cell x dnets gnets
        place $cell $x $ydev
        set p $dev($cell,pitch)
        set x0 [expr {$x - $dev($cell,nf) * $p / 2.0}]
        set k 0
        foreach n $dnets {
            set xs [expr {$x0 + $k * $p}]
            set yt [ytrack $ydev d $diffch $n]
            vwire metal1 $xs [expr {$yt - 0.15}] [expr {$ydev - 0.1}] 0.26
            via via1 $xs $yt
            lappend ends(d,$n) $xs
            incr k
        }
        set k 0
        foreach n $gnets {
            set xs [expr {$x0 + ($k + 0.5) * $p}]
            set yt [ytrack $ydev g $gatech $n]
            vwire metal1 $xs [expr {$ydev + $dev($cell,gy)}] [expr {$yt + 0.15}] 0.26
            # a tap's Metal1 takes vss and vdd gates without a via
            if {$n ni {vss vdd}} { via via1 $xs $yt }
            lappend ends(g,$n) $xs
            incr k
        }
    }
}
proc ytrack {ydev ch list n} {
    global TP
    if {$ch eq "g" && $n in {vss vdd}} { set n tap }
    if {$ch eq "d" && $n in {out_p out_n}} { set n out }
    set i [lsearch -exact $list $n]
    if {$ch eq "g"} { return [expr {$ydev + 2.725 + $i * $TP}] }
    return [expr {$ydev - 2.725 - $i * $TP}]
}
# Metal3 line for net n at x from y1 to y2, with Via2 on its tracks
proc m3line {n x y1 y2 taps} {
    global ends
    vwire metal3 $x $y1 $y2 0.3
    foreach {ch y} $taps {
        via via2 $x $y
        lappend ends($ch,$n) $x
    }
}
# Metal2 tracks over the span of their ends
proc tracks {ydev gatech diffch} {
    global ends
    foreach key [array names ends] {
        lassign [split $key ,] ch n
        set xs [lsort -real $ends($key)]
        set y [ytrack $ydev $ch [expr {$ch eq "g" ? $gatech : $diffch}] $n]
        hwire metal2 $y [expr {[lindex $xs 0] - 0.25}] [expr {[lindex $xs end] + 0.25}] 0.26
    }
    array unset ends
}
# substrate or well tap strip just above a channel track, Via1 to the track every micron
proc tap {kind y x1 x2} {
    lassign [dict get {p {psd psc} n {nsd nsc}} $kind] diff cont
    set yc [expr {$y + 0.45}]
    rect $diff $x1 [expr {$yc - 0.3}] $x2 [expr {$yc + 0.3}]
    rect $cont [expr {$x1 + 0.15}] [expr {$yc - 0.13}] [expr {$x2 - 0.15}] [expr {$yc + 0.13}]
    rect metal1 [expr {$x1 + 0.1}] [expr {$y - 0.15}] [expr {$x2 - 0.1}] [expr {$yc + 0.18}]
    hwire metal2 $y [expr {$x1 + 0.1}] [expr {$x2 - 0.1}] 0.26
    for {set x [expr {$x1 + 0.5}]} {$x < $x2 - 0.4} {set x [expr {$x + 1.0}]} {
        rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

# ---- vm_unit: straight and crossed pairs sharing their drains, split tails, two rppd
# Unit 14.8 um wide. Pair strip P: sa1 |g_p| out_p |g_n| sb2 |g_n| out_p |g_p| sa1 (M1 and M6 on one
# drain diffusion); N likewise for out_n (M2, M5). Tail strips: ts sinks M3, M4; tc sinks M7, M8.
set UW 14.8
# band of Metal4 tracks over each unit row, bottom to top: 12 ts and tc tracks at TT, the window
# where out and vss rise to Metal5 just above out's diffusion track, the I pair, the Q pair and the
# other 12 ts and tc tracks. The pairs lie between vss shields, GS from a shield and GG within a
# pair, the middle shield near the unit's gate channel, so that the gate pins of I reach down and
# those of Q up by about the same length. out reaches the window on Metal3 without passing under a
# track, and crosses the band on Metal5 alone.
set TT 0.44
set GS 1.5
set GG 2.2
set tails {}
foreach a {i q} {
    for {set k 0} {$k < 6} {incr k} { lappend tails ${a}_ts$k ${a}_tc$k }
}
set y 0.3
foreach net [lrange $tails 0 11] {
    set yband($net) $y
    set y [expr {$y + $TT}]
}
set ywin [expr {$y - $TT + 0.86}]
set y [expr {$ywin + 0.72}]
foreach net {shield0 gi_p gi_n shield1 gq_p gq_n shield2} step [list $GS $GG $GS $GS $GG $GS 0.6] {
    set yband($net) $y
    set y [expr {$y + $step}]
}
foreach net [lrange $tails 12 end] {
    set yband($net) $y
    set y [expr {$y + $TT}]
}
set ytrack_top [expr {$y - $TT}]
set UH [expr {$ytrack_top + 0.44}]
set ydev 8.225
set ugate {g_p g_n ts tc tap}
# out_p and out_n share the first track, each over its own pair strip, so that both see the same wiring
# and a free track between out and vss
set udiff {out free vss sa1 sa2 sb1 sb2}
# Metal3 x: the pins that meet the band of Metal4 tracks, and the Metal5 columns. The out columns
# stand 4.2 um from vss and 6.4 um from the next unit's other out, the gate pins 2.1 um from out and
# vss, and the tail pins at the unit's edges.
array set ux {ts 0.6 g_p 5.3 g_n 9.5 tc 14.2 out_p 3.2 vss 7.4 out_n 11.6}
set ytap [expr {$ydev + 2.725 + 4 * $TP}]

# kind: unit, or a dummy place. A left or right dummy, beside a unit row, keeps the two fingers of
# its tail strip next to the array, where the unit's strips at 12.41 and 2.41 have their last two.
# A row dummy, in the top and bottom rows and the corners, keeps no device.
proc unit_body {name kind} {
    global ydev ugate udiff ux ywin ytap UW rhead TP ytrack_top ends
    load $name -silent
    set dummy [expr {$kind ne "unit"}]
    switch $kind {
        unit {
            set strips [list \
                {vm_tail 2.41 {vss sa1 vss sa2 vss} {ts ts ts ts}} \
                {vm_pair 5.99 {sa1 out_p sb2 out_p sa1} {g_p g_n g_n g_p}} \
                {vm_pair 8.83 {sa2 out_n sb1 out_n sa2} {g_n g_p g_p g_n}} \
                {vm_tail 12.41 {vss sb1 vss sb2 vss} {tc tc tc tc}}]
        }
        left { set strips {{vm_tail2 13.29 {vss vss vss} {vss vss}}} }
        right { set strips {{vm_tail2 1.53 {vss vss vss} {vss vss}}} }
        row { set strips {} }
    }
    row $ydev $strips $ugate $udiff
    # a dummy's vss diffusion track keeps the full unit's length
    if {$dummy} { lappend ends(d,vss) 0.65 14.17 }
    tap p $ytap 0.4 [expr {$UW - 0.4}]
    set yv [ytrack $ydev d $udiff vss]
    m3line vss $ux(vss) [expr {$yv - 0.2}] [expr {$ytrack_top + 0.2}] [list d $yv g $ytap]
    if {!$dummy} {
        foreach n {out_p out_n} {
            set y [ytrack $ydev d $udiff $n]
            m3line $n $ux($n) [expr {$y - 0.2}] [expr {$ywin + 0.2}] [list d $y]
        }
        # gate pins only at their channel track (the top cell runs them on to their pair), tail
        # pins over the whole band
        foreach n {g_p g_n ts tc} {
            set y [ytrack $ydev g $ugate $n]
            if {$n in {g_p g_n}} {
                m3line $n $ux($n) [expr {$y - 0.2}] [expr {$y + 0.2}] [list g $y]
            } else {
                m3line $n $ux($n) 0.15 [expr {$ytrack_top + 0.2}] [list g $y]
            }
        }
        # R1 (sa1-sa2) above R2 (sb1-sb2), offset so that their Metal3 risers do not meet
        foreach {r xc yc a b} {R1 6.9 1.55 sa1 sa2 R2 7.9 0.35 sb1 sb2} {
            place vm_rppd_h $xc $yc
            foreach n [list $a $b] xh [list [expr {$xc - $rhead}] [expr {$xc + $rhead}]] {
                set y [ytrack $ydev d $udiff $n]
                m3line $n $xh [expr {$yc - 0.2}] [expr {$y + 0.2}] [list d $y]
                via via2 $xh $yc
                # the head's own Metal2 is under the minimum area
                rect metal2 [expr {$xh - 0.25}] [expr {$yc - 0.2}] [expr {$xh + 0.25}] [expr {$yc + 0.2}]
            }
        }
    }
    tracks $ydev $ugate $udiff
    # vss column; the top cell draws the out columns, whose width follows their current
    global UH
    vwire metal5 $ux(vss) 0 $UH 1.6
    # out and vss: two Via3 and two Via4 up to the Metal5 columns in the window
    foreach n [expr {$dummy ? {vss} : {out_p out_n vss}}] {
        vwire metal3 $ux($n) [expr {$ywin - 0.4}] [expr {$ywin + 0.2}] 0.72
        vwire metal4 $ux($n) [expr {$ywin - 0.3}] [expr {$ywin + 0.35}] 0.72
        foreach dx {-0.23 0.23} {
            via via3 [expr {$ux($n) + $dx}] [expr {$ywin - 0.15}]
            via via4 [expr {$ux($n) + $dx}] [expr {$ywin + 0.2}]
        }
        # a pad for the two Via4 where the out column is narrower
        if {$n ne "vss"} { rect metal5 [expr {$ux($n) - 0.5}] [expr {$ywin - 0.2}] [expr {$ux($n) + 0.5}] [expr {$ywin + 0.6}] }
    }
    finish $name
}
unit_body vm_unit unit
# Across a side edge a unit's outer tail strip faces the dummy's, 0.98 um of field between their
# diffusions, and two fingers carry its poly on at the same pitch. The nearest device of the row
# above or below lies 19 um from a unit's diffusion, beyond the reach of stress and lithography.
foreach kind {left right row} { unit_body vm_dummy_$kind $kind }

# ---- vm_slice_ctl: one row of single-finger devices, NMOS then PMOS in one N-well
# {cell drain gate source}, in the schematic's order
set cn {
    vm_n05 magb mag vss   vm_n05 sgnb sgn vss   vm_n05 fs magb vss   vm_n05 fs sgn vss
    vm_n05 fc magb vss    vm_n05 fc sgnb vss    vm_n05 fsb fs vss    vm_n05 fcb fc vss
    vm_n1 ts fs vbnf      vm_n1 ts magb vbnh    vm_n1 ts fc vss      vm_n1 tc fc vbnf
    vm_n1 tc magb vbnh    vm_n1 tc fs vss
}
set cp {
    vm_p1 magb mag vdd    vm_p1 sgnb sgn vdd    vm_p1 n1 magb vdd     vm_p1 fs sgn n1
    vm_p1 n2 magb vdd     vm_p1 fc sgnb n2      vm_p1 fsb fs vdd      vm_p1 fcb fc vdd
    vm_p2 ts fsb vbnf     vm_p2 ts mag vbnh     vm_p2 tc fcb vbnf     vm_p2 tc mag vbnh
}
set cgate {mag sgn magb sgnb fs fc fsb fcb tap}
set cdiff {vss vdd vbnf vbnh ts tc magb sgnb fs fc fsb fcb n1 n2}
set CW 34.0
set CH 19.0
set cydev 10.375
set DP 1.25
# Metal3 lines between devices: vss over the NMOS, vdd over the PMOS
set k 1
foreach n {mag sgn magb sgnb fs fc fsb fcb vbnf vbnh ts tc} {
    set cx($n) [expr {1.425 + $k * $DP}]
    incr k
}
set cx(vss) 1.425
set cx(vdd) 19.625

load vm_slice_ctl -silent
set strips {}
set x 0.8
foreach {cell d gn sn} $cn {
    lappend strips [list $cell $x [list $d $sn] [list $gn]]
    set x [expr {$x + $DP}]
}
set x 19.0
foreach {cell d gn sn} $cp {
    lappend strips [list $cell $x [list $d $sn] [list $gn]]
    set x [expr {$x + $DP}]
}
row $cydev $strips $cgate $cdiff
set yctap [ytrack $cydev g $cgate tap]
tap p $yctap 0.3 17.6
tap n $yctap 18.6 33.2
rect nwell 18.25 [expr {$cydev - 1.45}] 33.55 [expr {$yctap + 1.0}]
foreach n [array names cx] {
    set taps {}
    foreach ch {g d} list [list $cgate $cdiff] {
        if {[lsearch -exact $list $n] >= 0 || ($ch eq "g" && $n in {vss vdd})} {
            lappend taps $ch [ytrack $cydev $ch $list $n]
        }
    }
    m3line $n $cx($n) 0.2 [expr {$CH - 0.2}] $taps
}
tracks $cydev $cgate $cdiff
finish vm_slice_ctl

# ---- vm: units in common centroid, dummies round the edges, controls above
# 16 x 11 places, units in rows 1-9 and columns 1-14. Every slice is point-symmetric about the
# centre; the odd slice-0 units of I and Q take the two centre places.
set NC 16
set NR 11
set AW [expr {$NC * $UW}]
set AH [expr {$NR * $UH}]
set places {}
for {set r 1} {$r <= 9} {incr r} {
    for {set c 1} {$c <= 14} {incr c} {
        set mr [expr {10 - $r}]
        set mc [expr {15 - $c}]
        if {$r * 100 + $c < $mr * 100 + $mc && !($r == 5 && $c == 7)} {
            set d [expr {($r - 5) ** 2 + ($c - 7.5) ** 2}]
            lappend places [list $d $r $c $mr $mc]
        }
    }
}
set places [lsort -real -index 0 [lsort -integer -index 1 $places]]
set at(5,7) {i 0}
set at(5,8) {q 0}
set n 0
for {set k 1} {$k <= 5} {incr k} {
    for {set j 0} {$j < (1 << ($k - 1))} {incr j} {
        foreach a {i q} {
            lassign [lindex $places $n] d r c mr mc
            set at($r,$c) [list $a $k]
            set at($mr,$mc) [list $a $k]
            incr n
        }
    }
}

load vm -silent
for {set r 0} {$r < $NR} {incr r} {
    for {set c 0} {$c < $NC} {incr c} {
        if {[info exists at($r,$c)]} {
            set cell vm_unit
        } elseif {$r >= 1 && $r <= 9 && $c == 0} {
            set cell vm_dummy_left
        } elseif {$r >= 1 && $r <= 9 && $c == $NC - 1} {
            set cell vm_dummy_right
        } else {
            set cell vm_dummy_row
        }
        place $cell [expr {$c * $UW}] [expr {$r * $UH}]
    }
}

# the band's tracks: the shields keep gi_n and gq_p apart and give each gate net the same
# neighbours. Side coupling is most of a gate net's load, hence the wide pitches GS and GG.
set band [lsort -dictionary [array names yband]]
proc ybandtrack {r net} {
    global yband UH
    return [expr {$r * $UH + $yband($net)}]
}
# Metal5 spines inside the side columns of dummies: I from the left and Q from the right, each
# gate track ending at the last unit of its axis in the row. Fed from one end, a track's far unit
# lags its near one by an estimated 10 ps, from about 90 ohm of Metal4 and 250 fF. I and Q mirror
# each other, so that each slice of I sees the same delays as its Q twin.
foreach net {gi_n gi_p} x {11.2 13.2} {
    set spine($net,l) $x
    set gend($net,l) [expr {$x - 0.2}]
}
foreach net {gq_n gq_p} x {11.2 13.2} {
    set spine($net,r) [expr {$AW - $x}]
    set gend($net,r) [expr {$AW - $x + 0.2}]
}
for {set r 1} {$r <= 9} {incr r} {
    foreach a {i q} {
        set cs {}
        for {set c 1} {$c <= 14} {incr c} {
            if {[info exists at($r,$c)] && [lindex $at($r,$c) 0] eq $a} { lappend cs $c }
        }
        foreach s {p n} {
            if {$a eq "i"} {
                set gend(gi_$s,$r) [list $gend(gi_$s,l) [expr {[lindex $cs end] * $UW + $ux(g_n) + 0.2}]]
            } else {
                set gend(gq_$s,$r) [list [expr {[lindex $cs 0] * $UW + $ux(g_p) - 0.2}] $gend(gq_$s,r)]
            }
        }
    }
}
foreach a {i q} side {l r} sign {-1 1} {
    set k 0
    foreach net [lsearch -all -inline -glob $band ${a}_t*] {
        set spine($net,$side) [expr {($side eq "l" ? 0 : $AW) + $sign * (7.1 + 0.8 * $k)}]
        incr k
    }
}
for {set r 1} {$r <= 9} {incr r} {
    foreach net $band {
        set y [ybandtrack $r $net]
        if {[info exists gend($net,$r)]} {
            lassign $gend($net,$r) x1 x2
        } else {
            set x1 [expr {([info exists spine($net,l)] ? $spine($net,l) : 0) - 0.2}]
            set x2 [expr {([info exists spine($net,r)] ? $spine($net,r) : $AW) + 0.2}]
        }
        hwire metal4 $y $x1 $x2 0.2
        foreach side {l r} {
            if {[info exists spine($net,$side)]} { via via4 $spine($net,$side) $y }
        }
    }
    for {set c 0} {$c < $NC} {incr c} {
        foreach net {shield0 shield1 shield2} { via via3 [expr {$c * $UW + $ux(vss)}] [ybandtrack $r $net] }
    }
    for {set c 1} {$c <= 14} {incr c} {
        if {![info exists at($r,$c)]} continue
        lassign $at($r,$c) a k
        foreach pin {g_p g_n ts tc} net [list g${a}_p g${a}_n ${a}_ts$k ${a}_tc$k] {
            via via3 [expr {$c * $UW + $ux($pin)}] [ybandtrack $r $net]
        }
        # gate pins from the channel down to the I pair or up to the Q pair
        foreach pin {g_p g_n} {
            set ych [expr {$r * $UH + [ytrack $ydev g $ugate $pin]}]
            set yt [ybandtrack $r g${a}_[string index $pin end]]
            vwire metal3 [expr {$c * $UW + $ux($pin)}] [expr {min($ych, $yt) - 0.2}] [expr {max($ych, $yt) + 0.2}] 0.3
        }
    }
}
set ytop [expr {$AH + 17.5}]
foreach key [array names spine] {
    lassign [split $key ,] net side
    # gate spines over the unit rows; control spines up to their row of controls
    set y2 [expr {[string match g* $net] ? 10 * $UH - 0.8 : $ytop + ($side eq "l" ? 0 : $CH + 1.0) + $CH}]
    vwire metal5 $spine($key) [expr {$UH + 0.1}] $y2 0.4
}

# out and vss: Metal5 columns out to TopMetal1 bars, out_p and vss above, out_n and vss below
proc bar {y x1 x2} { rect metal6 $x1 [expr {$y - 2}] $x2 [expr {$y + 2}] }
set ybar(out_p) [expr {$AH + 4}]
set ybar(vss_top) [expr {$AH + 11}]
set ybar(out_n) -4
set ybar(vss_bottom) -11
# out bars only over the active columns, 3 um from the vss bars
bar $ybar(out_p) [expr {$UW + $ux(out_p) - 1}] [expr {14 * $UW + $ux(out_p) + 1}]
bar $ybar(vss_top) 0 [expr {$AW + 6}]
bar $ybar(out_n) [expr {$UW + $ux(out_n) - 1}] [expr {14 * $UW + $ux(out_n) + 1}]
bar $ybar(vss_bottom) 0 $AW
# Each out column carries the current of the units it has passed, 0.86 mA at the bar: its width
# grows with that current from 0.5 um to 1.2 um, out_p upwards and out_n downwards, and neither
# enters the dummy row on its far side.
proc outwidth {units} { return [expr {max(0.5, round(120.0 * $units / 9) / 100.0)}] }
for {set c 0} {$c < $NC} {incr c} {
    set x0 [expr {$c * $UW}]
    if {$c >= 1 && $c <= 14} {
        for {set r 1} {$r <= 10} {incr r} {
            vwire metal5 [expr {$x0 + $ux(out_p)}] [expr {$r * $UH}] [expr {($r + 1) * $UH}] [outwidth [expr {min($r, 9)}]]
            vwire metal5 [expr {$x0 + $ux(out_n)}] [expr {(10 - $r) * $UH}] [expr {(11 - $r) * $UH}] [outwidth [expr {min($r, 9)}]]
        }
        vwire metal5 [expr {$x0 + $ux(out_p)}] $AH [expr {$ybar(out_p) + 0.6}] 1.2
        topvia [expr {$x0 + $ux(out_p)}] $ybar(out_p)
        vwire metal5 [expr {$x0 + $ux(out_n)}] [expr {$ybar(out_n) - 0.6}] 0 1.2
        topvia [expr {$x0 + $ux(out_n)}] $ybar(out_n)
    }
    vwire metal5 [expr {$x0 + $ux(vss)}] [expr {$ybar(vss_bottom) - 0.6}] [expr {$ybar(vss_top) + 0.6}] 1.6
    topvia [expr {$x0 + $ux(vss)}] $ybar(vss_top)
    topvia [expr {$x0 + $ux(vss)}] $ybar(vss_bottom)
}

# slice controls: I in a row above the bars, Q in a row above it; Metal4 wires to their spines
# and to the shared buses
set wy {vss 1.0 vdd 2.0 vbnf 3.0 vbnh 4.0 sgn 5.0}
for {set k 0} {$k < 6} {incr k} {
    dict set wy ts$k [expr {6.0 + 2 * $k}]
    dict set wy tc$k [expr {7.0 + 2 * $k}]
}
set xjoin [expr {$AW + 2.0}]
# Metal4 from a control's line to its spine, running 0.3 um past both vias (M4.c1, V4.c1)
proc endwire {y xa xb} {
    hwire metal4 $y [expr {min($xa, $xb) - 0.3}] [expr {max($xa, $xb) + 0.3}] 0.4
    via via4 $xb $y
}
foreach a {i q} row {0 1} {
    set y0 [expr {$ytop + $row * ($CH + 1.0)}]
    for {set k 0} {$k < 6} {incr k} {
        set x0 [expr {$k * ($CW + 1.0)}]
        place vm_slice_ctl $x0 $y0
        set yw [expr {$y0 + [dict get $wy ts$k]}]
        via via3 [expr {$x0 + $cx(ts)}] $yw
        set xs $spine(${a}_ts$k,[expr {$a eq "i" ? "l" : "r"}])
        endwire $yw [expr {$x0 + $cx(ts)}] $xs
        set yw [expr {$y0 + [dict get $wy tc$k]}]
        via via3 [expr {$x0 + $cx(tc)}] $yw
        set xs $spine(${a}_tc$k,[expr {$a eq "i" ? "l" : "r"}])
        endwire $yw [expr {$x0 + $cx(tc)}] $xs
        foreach net {vss vdd vbnf vbnh sgn} {
            via via3 [expr {$x0 + $cx($net)}] [expr {$y0 + [dict get $wy $net]}]
        }
        # magnitude bit: port on the control's own Metal3 line
        set mag($a,$k) [list [expr {$x0 + $cx(mag)}] [expr {$y0 + $CH / 2}]]
    }
    set i 0
    foreach net {vss vdd vbnf vbnh sgn} {
        set yw [expr {$y0 + [dict get $wy $net]}]
        set xe [expr {$net eq "sgn" ? 5 * ($CW + 1.0) + $cx(sgn) + 0.3 : $xjoin + 1.0 * $i + 0.3}]
        hwire metal4 $yw [expr {$cx(vss) - 0.3}] $xe 0.4
        if {$net ne "sgn"} { via via4 [expr {$xjoin + 1.0 * $i}] $yw }
        set sgny($a) $yw
        incr i
    }
}
# buses of the two rows joined; vss down to the upper vss bar
set i 0
foreach net {vss vdd vbnf vbnh} {
    set x [expr {$xjoin + 1.0 * $i}]
    set y1 [expr {$ytop + [dict get $wy $net]}]
    set y2 [expr {$ytop + $CH + 1.0 + [dict get $wy $net]}]
    if {$net eq "vss"} { set y1 [expr {$ybar(vss_top) - 0.6}]; topvia $x $ybar(vss_top) }
    vwire metal5 $x [expr {$y1 - 0.2}] [expr {$y2 + 0.2}] 0.4
    set joint($net) [list $x [expr {$y2 - 2.0}]]
    incr i
}

# ---- ports, in the netlist's order, on metal of the top cell
proc pin {name layer x y idx} {
    box values [g $x] [g $y] [g $x] [g $y]
    label $name c $layer
    select area label
    port make $idx
    select clear
}
set idx 1
foreach net {gi_p gi_n gq_p gq_n} {
    pin $net metal5 $spine($net,[expr {[string match gi* $net] ? "l" : "r"}]) [expr {5 * $UH}] $idx
    incr idx
}
pin out_p metal6 [expr {$AW / 2}] $ybar(out_p) $idx; incr idx
pin out_n metal6 [expr {$AW / 2}] $ybar(out_n) $idx; incr idx
foreach a {i q} {
    pin ${a}_sgn metal4 [expr {$cx(vss) + 0.5}] $sgny($a) $idx; incr idx
    for {set k 0} {$k < 6} {incr k} {
        lassign $mag($a,$k) x y
        vwire metal3 $x [expr {$y - 0.5}] [expr {$y + 0.5}] 0.3
        pin ${a}_mag$k metal3 $x $y $idx; incr idx
    }
}
foreach net {vbnf vbnh vdd} {
    lassign $joint($net) x y
    pin $net metal5 $x $y $idx; incr idx
}
pin vss metal6 [expr {$AW / 2}] $ybar(vss_bottom) $idx
finish vm

# ---- write
foreach c {vm_pair vm_tail vm_tail2 vm_n05 vm_n1 vm_p1 vm_p2 vm_rppd vm_rppd_h vm_unit vm_dummy_left vm_dummy_right vm_dummy_row vm_slice_ctl vm} {
    load $c
    save $c
}
load vm
gds write vm.gds

quit -noprompt
