crashbackups stop
drc off
snap internal

proc sn {v} { return [expr {round($v * 200.0) / 200.0}] }
proc um {v} { return "[format %.3f [sn $v]]um" }
proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1,$x2)}]] [um [expr {min($y1,$y2)}]] [um [expr {max($x1,$x2)}]] [um [expr {max($y1,$y2)}]]
    paint $layer
}
proc hw {layer y x1 x2 {w 0.3}} { rect $layer $x1 [expr {$y - $w/2}] $x2 [expr {$y + $w/2}] }
proc vw {layer x y1 y2 {w 0.3}} { rect $layer [expr {$x - $w/2}] $y1 [expr {$x + $w/2}] $y2 }
proc cbox {x y s} { box values [um [expr {$x - $s/2}]] [um [expr {$y - $s/2}]] [um [expr {$x + $s/2}]] [um [expr {$y + $s/2}]] }
proc v1 {x y} { cbox $x $y 0.26; sky130::via1_draw }
proc v2 {x y} { cbox $x $y 0.28; sky130::via2_draw }
proc v3 {x y} { cbox $x $y 0.32; sky130::via3_draw }
proc lab {net layer x y} { box values [um $x] [um $y] [um $x] [um $y]; label $net c $layer }

# bounding box of some layers of the cell being edited
proc extent {layers} {
    box values -1000um -1000um 1000um 1000um
    select clear
    select area $layers
    set scale [expr {round([cif scale out] * 1000.0) / 1000.0}]
    set b [lmap v [select bbox] {sn [expr {$v * $scale}]}]
    select clear
    return $b
}

# device cells, one per size; w is the width of one finger
proc unit {name dev params} {
    global info
    load $name
    box values 0 0 0 0
    set p [dict merge [sky130::${dev}_defaults] {guard 0} $params]
    sky130::${dev}_draw $p
    set l [dict get $p l]
    set info($name) [dict create nf [dict get $p nf] w [dict get $p w] fp [expr {$l + 0.29}] \
        pad [expr {[string match *pfet* $dev] ? 0.32 : 0.275}] l $l]
    if {[string match *fet* $dev]} {
        dict set info($name) all [extent *]
        dict set info($name) diff [extent allactive]
        dict set info($name) pc [extent pc]
    }
}
proc put {cell x y {orient 0}} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell $orient child 0 0
}

unit tail sky130_fd_pr__nfet_01v8 {w 2.5 l 1 nf 21 topc 1 botc 0}
unit inp sky130_fd_pr__nfet_01v8 {w 9 l 0.5 nf 2 topc 1 botc 1}
unit ncas sky130_fd_pr__nfet_01v8 {w 12 l 0.5 nf 2 topc 0 botc 1}
unit pcas sky130_fd_pr__pfet_01v8_lvt {w 10 l 0.5 nf 2 topc 0 botc 1}
unit pload sky130_fd_pr__pfet_01v8_lvt {w 5.71 l 1 nf 4 topc 0 botc 1}
unit pcm sky130_fd_pr__pfet_01v8_lvt {w 5.71 l 1 nf 1 topc 0 botc 1}
unit pout sky130_fd_pr__pfet_01v8_lvt {w 15 l 0.5 nf 8 topc 0 botc 1}
unit nout sky130_fd_pr__nfet_01v8 {w 5.5 l 0.35 nf 4 topc 1 botc 0}
unit ncasc sky130_fd_pr__nfet_01v8 {w 5.5 l 0.35 nf 16 topc 1 botc 0}
unit reset_gate_n sky130_fd_pr__nfet_01v8_lvt {w 1 l 0.35 nf 4 topc 1 botc 0}
unit reset_gate_p sky130_fd_pr__pfet_01v8_lvt {w 2 l 0.35 nf 4 topc 1 botc 0}
unit reset_vx2_n sky130_fd_pr__nfet_01v8_lvt {w 1 l 0.35 nf 2 topc 1 botc 0}
unit reset_vx2_p sky130_fd_pr__pfet_01v8_lvt {w 2 l 0.35 nf 2 topc 1 botc 0}
unit reset_vy_n sky130_fd_pr__nfet_01v8_lvt {w 1 l 0.35 nf 5 topc 1 botc 0}
unit reset_vy_p sky130_fd_pr__pfet_01v8_lvt {w 2 l 0.35 nf 5 topc 1 botc 0}
unit rz sky130_fd_pr__res_high_po_1p41 {l 1.0 nf 1 guard 0}
foreach {name w l} {cls 15.62 15.62 cc 18.52 27.78 c2 2.72 11.85 cd 4.60 4.60 cx 2.72 3.35 cxd 2.72 3.00 dside 2 4.85 drow 4.85 2 dmid 2.72 2 dcorner 2 2} {
    unit $name sky130_fd_pr__cap_mim_m3_1 [list w $w l $l nf 1]
}

load rpge_amp
box values 0 0 0 0

# a row of units centred on x = 0, as {x letter} pairs
proc row {cell pattern pitch y {orient 0}} {
    set n [string length $pattern]
    set units {}
    for {set i 0} {$i < $n} {incr i} {
        set x [expr {($i - ($n - 1) / 2.0) * $pitch}]
        put $cell $x $y $orient
        lappend units [list $x [string index $pattern $i]]
    }
    return $units
}

# tap strip with li and metal1
proc tap {kind xa ya xb yb {inset 0.12}} {
    lassign [list [expr {min($xa,$xb)}] [expr {min($ya,$yb)}] [expr {max($xa,$xb)}] [expr {max($ya,$yb)}]] x1 y1 x2 y2
    rect ${kind}sd $x1 $y1 $x2 $y2
    set c [expr {max($inset, 0.2)}]
    if {abs($x2 - $x1) > abs($y2 - $y1)} {
        set y [expr {($y1 + $y2) / 2.0}]
        rect li [expr {$x1 + 0.04}] [expr {$y - 0.085}] [expr {$x2 - 0.04}] [expr {$y + 0.085}]
        rect ${kind}sc [expr {$x1 + $inset}] [expr {$y - 0.085}] [expr {$x2 - $inset}] [expr {$y + 0.085}]
        rect mcon [expr {$x1 + $c}] [expr {$y - 0.085}] [expr {$x2 - $c}] [expr {$y + 0.085}]
        rect m1 $x1 [expr {$y - 0.17}] $x2 [expr {$y + 0.17}]
    } else {
        set x [expr {($x1 + $x2) / 2.0}]
        rect li [expr {$x - 0.085}] [expr {$y1 + 0.04}] [expr {$x + 0.085}] [expr {$y2 - 0.04}]
        rect ${kind}sc [expr {$x - 0.085}] [expr {$y1 + $inset}] [expr {$x + 0.085}] [expr {$y2 - $inset}]
        rect mcon [expr {$x - 0.085}] [expr {$y1 + $c}] [expr {$x + 0.085}] [expr {$y2 - $c}]
        rect m1 [expr {$x - 0.17}] $y1 [expr {$x + 0.17}] $y2
    }
}
proc rail {kind y x1 x2} { tap $kind $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}] }

# first stage rows, bottom up; A units belong to the left half, B units to the right
set yr0 0.0
set yt1 2.1
set yt2 5.925
set yr1 8.025
set yin 13.615
set yc1 25.465
set yc2 38.265
set yrm 45.6
set ynw 46.5
set yp1 54.22
set yp2 65.32
set yp3 74.615
set yr2 78.32
set yp4 82.025
set yp5 89.175
set yr3 92.88
set xs 15.9

set t1 [row tail T 0 $yt1]
set t2 [row tail T 0 $yt2 v]
set in [row inp DABBAD 2.37 $yin]
set c1 [row ncas ABBA 2.37 $yc1]
set c2 [row ncas ABBA 2.37 $yc2 v]
set p1 [row pcas ABABAB 2.37 $yp1]
set p2 [row pcas ABABAB 2.37 $yp2 v]
set p3 [row pload ABBA 5.95 $yp3]
set p4 [row pload BAAB 5.95 $yp4 v]
set p5 [row pcm ABBAABBAAB 2.08 $yp5]

rail p $yr0 -$xs $xs
rail p $yr1 -$xs $xs
rail p $yrm -$xs $xs
rail n $yr2 -$xs $xs
rail n $yr3 -$xs $xs
rect nwell [expr {-$xs - 0.4}] $ynw [expr {$xs + 0.4}] [expr {$yr3 + 0.6}]

# source and drain strips (parity 0 holds the outer ones) and gate fingers
proc columns {units cell which first last step} {
    global info
    set nf [dict get $info($cell) nf]
    set fp [dict get $info($cell) fp]
    set xs {}
    foreach u $units {
        lassign $u x letter
        if {![string match $which $letter]} continue
        for {set k $first} {$k <= $nf + $last} {set k [expr {$k + $step}]} { lappend xs [expr {$x + ($k - $nf / 2.0) * $fp}] }
    }
    return $xs
}
proc strips {units cell which parity} { columns $units $cell $which $parity 0 2 }
proc fingers {units cell which} { columns $units $cell $which 0.5 -0.5 1 }
proc padrow {cell y side} {
    global info
    set h [expr {[dict get $info($cell) w] / 2.0 + [dict get $info($cell) pad]}]
    return [expr {$side eq "top" ? $y + $h : $y - $h}]
}
proc lmin {xs} { return [tcl::mathfunc::min {*}$xs] }
proc lmax {xs} { return [tcl::mathfunc::max {*}$xs] }

# metal2 strap over strips
proc strap {y xs to} {
    hw m2 $y [expr {min($to, [lmin $xs]) - 0.13}] [expr {max($to, [lmax $xs]) + 0.13}]
    foreach x $xs { v1 $x $y }
}
# gate bar over contact pads
proc gatebar {cell xs y} {
    global info
    set half [expr {([dict get $info($cell) fp] - 0.29 - 0.04) / 2.0}]
    rect m1 [expr {[lmin $xs] - $half}] [expr {$y - 0.115}] [expr {[lmax $xs] + $half}] [expr {$y + 0.115}]
}
# metal3 trunk between straps
proc trunk {x y1 y2} {
    v2 $x $y1
    v2 $x $y2
    vw m3 $x [expr {min($y1,$y2) - 0.19}] [expr {max($y1,$y2) + 0.19}] 0.4
}
# cascode row: each half's lower net below the centre, its upper net above
proc straps4 {units cell y d1 d2 lower} {
    global xt
    set upper [expr {1 - $lower}]
    strap [expr {$y - $d1}] [strips $units $cell A $lower] -$xt
    strap [expr {$y - $d2}] [strips $units $cell B $lower] $xt
    strap [expr {$y + $d2}] [strips $units $cell A $upper] -$xt
    strap [expr {$y + $d1}] [strips $units $cell B $upper] $xt
}
# gate net out to its label
proc gateout {net xbar y xend} {
    v1 $xbar $y
    hw m2 $y $xbar $xend
    lab $net m2 $xend $y
}

set xt 14.6
set xg 16.1

# tail
foreach x [strips $t1 tail * 1] { vw m1 $x $yr0 [expr {$yt1 - 1.0}] 0.23 }
foreach x [strips $t2 tail * 1] { vw m1 $x [expr {$yt2 + 1.0}] $yr1 0.23 }
strap $yt1 [strips $t1 tail * 0] -$xt
strap $yt2 [strips $t2 tail * 0] -$xt
hw m2 $yt1 0 $xt
hw m2 $yt2 0 $xt
set tf [fingers $t1 tail *]
rect m1 [expr {[lmin $tf] - 0.48}] [expr {[padrow tail $yt1 top] - 0.115}] [expr {[lmax $tf] + 0.48}] [expr {[padrow tail $yt2 bottom] + 0.115}]
gateout iamp [expr {[lmin $tf]}] [expr {([padrow tail $yt1 top] + [padrow tail $yt2 bottom]) / 2}] -$xg

# input pair: A is minp, B minn, D dummies on vss
set ytop [padrow inp $yin top]
set ybot [padrow inp $yin bottom]
strap [expr {$yin - 3.0}] [strips $in inp {[AB]} 1] -$xt
hw m2 [expr {$yin - 3.0}] 0 $xt
strap [expr {$yin + 1.0}] [strips $in inp A 0] -$xt
strap [expr {$yin + 3.0}] [strips $in inp B 0] $xt
foreach u $in {
    lassign $u x letter
    switch $letter {
        A { gatebar inp [fingers [list $u] inp A] $ytop; v1 $x $ytop }
        B { gatebar inp [fingers [list $u] inp B] $ybot; v1 $x $ybot }
        D { rect m1 [expr {$x - 0.905}] $yr1 [expr {$x + 0.905}] [expr {$yin - 4.4}] }
    }
}
set xa [lmin [strips $in inp A 1]]
set xb [lmax [strips $in inp B 1]]
hw m2 $ytop $xa [lmax [strips $in inp A 1]]
hw m2 $ybot [lmin [strips $in inp B 1]] $xb
gateout vxp $xa $ytop -$xg
gateout vxn $xb $ybot $xg

# nmos cascodes, vy on inner strips only
set y [padrow ncas $yc1 bottom]
gatebar ncas [fingers $c1 ncas *] $y
gateout vbnc1 [expr {[lmin [fingers $c1 ncas *]]}] $y -$xg
straps4 $c1 ncas $yc1 4.5 3.0 1
set y [padrow ncas $yc2 top]
gatebar ncas [fingers $c2 ncas *] $y
gateout vbnc2 [lmin [fingers $c2 ncas *]] $y -$xg
straps4 $c2 ncas $yc2 4.5 3.0 0

# pmos cascodes
set y [padrow pcas $yp1 bottom]
gatebar pcas [fingers $p1 pcas *] $y
gateout vbpc2 [lmin [fingers $p1 pcas *]] $y -$xg
straps4 $p1 pcas $yp1 3.5 2.0 1
set y [padrow pcas $yp2 top]
gatebar pcas [fingers $p2 pcas *] $y
gateout vbpc1 [lmin [fingers $p2 pcas *]] $y -$xg
straps4 $p2 pcas $yp2 3.5 2.0 0

# loads, sources to the vdd rails
foreach x [strips $p3 pload * 0] { vw m1 $x [expr {$yp3 + 2.0}] $yr2 0.23 }
foreach x [strips $p4 pload * 0] { vw m1 $x $yr2 [expr {$yp4 - 2.0}] 0.23 }
foreach x [strips $p5 pcm * 1] { vw m1 $x [expr {$yp5 + 2.0}] $yr3 0.23 }
set y3 [padrow pload $yp3 bottom]
set y4 [padrow pload $yp4 top]
gatebar pload [fingers $p3 pload *] $y3
gatebar pload [fingers $p4 pload *] $y4
v1 [lmin [fingers $p4 pload *]] $y4
hw m2 $y4 [lmin [fingers $p4 pload *]] -$xg
vw m2 -$xg $y3 $y4
gateout vbpl [lmin [fingers $p3 pload *]] $y3 -$xg
set y [padrow pcm $yp5 bottom]
gatebar pcm [fingers $p5 pcm *] $y
gateout vcmc [lmin [fingers $p5 pcm *]] $y -$xg
strap [expr {$yp3 - 1.0}] [strips $p3 pload A 1] -$xt
strap [expr {$yp3 + 1.0}] [strips $p3 pload B 1] $xt
strap [expr {$yp4 - 1.0}] [strips $p4 pload A 1] -$xt
strap [expr {$yp4 + 1.0}] [strips $p4 pload B 1] $xt
strap [expr {$yp5 - 1.0}] [strips $p5 pcm A 0] -$xt
strap [expr {$yp5 + 1.0}] [strips $p5 pcm B 0] $xt

# trunks: left carries tail, n1p, n2p, vyn, n3p, n4p upwards; right the n side
foreach side {-1 1} {
    set x [expr {$side * $xt}]
    trunk $x $yt1 [expr {$yin - 3.0}]
    trunk $x $yt2 [expr {$yin - 3.0}]
}
trunk -$xt [expr {$yin + 1.0}] [expr {$yc1 - 4.5}]
trunk -$xt [expr {$yc1 + 3.0}] [expr {$yc2 - 4.5}]
trunk -$xt [expr {$yc2 + 3.0}] [expr {$yp1 - 3.5}]
trunk -$xt [expr {$yp1 + 2.0}] [expr {$yp2 - 3.5}]
trunk -$xt [expr {$yp2 + 2.0}] [expr {$yp5 - 1.0}]
foreach y [list [expr {$yp3 - 1.0}] [expr {$yp4 - 1.0}]] { v2 -$xt $y }
trunk $xt [expr {$yin + 3.0}] [expr {$yc1 - 3.0}]
trunk $xt [expr {$yc1 + 4.5}] [expr {$yc2 - 3.0}]
trunk $xt [expr {$yc2 + 3.0}] [expr {$yp1 - 2.0}]
v2 $xt [expr {$yc2 + 4.5}]
trunk $xt [expr {$yp1 + 3.5}] [expr {$yp2 - 2.0}]
trunk $xt [expr {$yp2 + 3.5}] [expr {$yp5 + 1.0}]
foreach y [list [expr {$yp3 + 1.0}] [expr {$yp4 + 1.0}]] { v2 $xt $y }

lab tail m2 0 $yt1
lab vyn m3 -$xt [expr {$yc2 + 6.0}]
lab vyp m3 $xt [expr {$yc2 + 6.0}]
lab vss m1 0 $yr0
lab vdd m1 0 $yr3

# outer columns, in u = distance from the axis
proc X {u} { global s; return [expr {$s * $u}] }
proc ur {layer u1 y1 u2 y2} { rect $layer [X $u1] $y1 [X $u2] $y2 }
proc uh {layer y u1 u2 {w 0.3}} { hw $layer $y [X $u1] [X $u2] $w }
proc uv {layer u y1 y2 {w 0.3}} { vw $layer [X $u] $y1 $y2 $w }
proc uput {cell u y {orient 0}} { put $cell [X $u] $y $orient }
proc ulab {net layer u y} { lab $net $layer [X $u] $y }
# mim cap by its plate centre, contact strip inward
proc cap {cell uc yc} {
    global s
    uput $cell [expr {$uc - 0.73}] $yc [expr {$s < 0 ? 0 : "h"}]
}
# metal4 down to metal2
proc island {u y} {
    ur m3 [expr {$u - 0.25}] [expr {$y - 0.25}] [expr {$u + 0.25}] [expr {$y + 0.25}]
    v2 [X $u] $y
    v3 [X $u] $y
}
set ybus {45.2 45.7 46.2 46.7 47.2 47.7 48.2}
set busnets {p1b p1eb vy_ref vbp_out vbn_out p1eb_n p1b_n}
proc busy {net} { global ybus busnets; return [lindex $ybus [lsearch $busnets $net]] }

# source and drain strips of a unit placed at u, or the centres of its fingers
proc ustrips {cell u parity} {
    global info
    set nf [dict get $info($cell) nf]
    set fp [dict get $info($cell) fp]
    set us {}
    for {set k $parity} {$k <= $nf} {incr k 2} { lappend us [expr {$u + ($k - $nf / 2.0) * $fp}] }
    return $us
}
proc ufingers {cell u} {
    global info
    set nf [dict get $info($cell) nf]
    set fp [dict get $info($cell) fp]
    set us {}
    for {set k 0} {$k < $nf} {incr k} { lappend us [expr {$u + ($k + 0.5 - $nf / 2.0) * $fp}] }
    return $us
}
# extent of a unit in y, flipped for orientation v
proc yspan {cell key y flip} {
    global info
    lassign [dict get $info($cell) $key] x1 y1 x2 y2
    return [expr {$flip ? [list [expr {$y - $y2}] [expr {$y - $y1}]] : [list [expr {$y + $y1}] [expr {$y + $y2}]]}]
}
# gate pads of a unit joined in metal1, returns the pad row
proc ugatebar {cell u y flip} {
    global info
    set half [expr {([dict get $info($cell) l] - 0.04) / 2.0}]
    lassign [yspan $cell pc $y $flip] p1 p2
    set yb [expr {($p1 + $p2) / 2.0}]
    set us [ufingers $cell $u]
    ur m1 [expr {[lmin $us] - $half}] [expr {$yb - 0.115}] [expr {[lmax $us] + $half}] [expr {$yb + 0.115}]
    return $yb
}
# strips of one parity to a metal3 column through a metal2 line at y
proc ustrap {cell u parity y ucol} {
    set us [ustrips $cell $u $parity]
    foreach x $us { v1 [X $x] $y }
    uh m2 $y [expr {min($ucol, [lmin $us])}] [expr {max($ucol, [lmax $us])}]
    v2 [X $ucol] $y
}

# reset transmission gates in a row from u = 17.2 outwards, n device under the bus and p over it;
# odd strips are the reset node, even strips the reference, on metal3 columns along the unit's edges
proc resets {} {
    global info ybus reset
    set ucol 17.2
    foreach {node ref ngate pgate} {gate vbp_out p1eb p1eb_n vx2 vbn_out p1eb p1eb_n vy vy_ref p1eb p1eb_n} {
        set n reset_${node}_n
        set p reset_${node}_p
        set half 0
        foreach cell [list $n $p] {
            set half [expr {max($half, [dict get $info($cell) nf] * [dict get $info($cell) fp] / 2.0 + 0.15)}]
        }
        set u [expr {$ucol + $half}]
        set uref $ucol
        set usig [expr {$u + $half}]
        # 0.7 between columns clears the via2 pads
        set ucol [expr {$usig + 0.7}]

        set yn [expr {[lindex $ybus 0] - 1.115 - [lindex [dict get $info($n) all] 3]}]
        set yp [expr {[lindex $ybus end] + 0.48 + [lindex [dict get $info($p) all] 3]}]
        uput $n $u $yn
        uput $p $u $yp v
        set levels {}
        foreach cell [list $n $p] y [list $yn $yp] flip {0 1} gate [list $ngate $pgate] {
            lassign [yspan $cell diff $y $flip] d1 d2
            set mid [expr {($d1 + $d2) / 2.0}]
            set off [expr {min(0.3, ($d2 - $d1) / 2.0 - 0.2)}]
            ustrap $cell $u 1 [expr {$mid - $off}] $usig
            ustrap $cell $u 0 [expr {$mid + $off}] $uref
            lappend levels [expr {$mid - $off}] [expr {$mid + $off}]
            set yb [ugatebar $cell $u $y $flip]
            uv m1 $u $yb [busy $gate] 0.26
            v1 [X $u] [busy $gate]
        }
        set low [expr {[lmin $levels] - 0.2}]
        set high [expr {[lmax $levels] + 0.2}]
        uv m3 $uref $low $high
        uv m3 $usig $low $high
        v2 [X $uref] [busy $ref]
        lassign [yspan $p all $yp 1] p1 p2
        dict set reset $node [dict create sig $usig low $low high $high top $p2 right [expr {$u + $half}]]
    }
}

proc side {sign vy gp vout z vx2 b} {
    global s yc2 yr0 xt ycasc ubias info reset ubus
    set s $sign

    # reset switches across the bus
    resets
    set usg [dict get $reset gate sig]
    set usx [dict get $reset vx2 sig]
    set usy [dict get $reset vy sig]
    set ubus [expr {max(23.9, $usy + 0.3)}]
    set ytg [expr {max([dict get $reset gate top], [dict get $reset vx2 top], [dict get $reset vy top])}]
    set utg [dict get $reset vy right]

    # an n tap along the p resets keeps a grown row within the latch-up distance of vdd
    tap n [X 14.0] $ytg [X [expr {$utg + 0.2}]] [expr {$ytg + 0.5}] 0.35

    # vout rises between the resets and Cls, shielded from Cls by vss, then steps in beside mop
    # above the gate line so that Cc sits against mop; vdd shields it from mop's gate
    set half [lindex [dict get $info(pout) all] 2]
    set umop [expr {17.6 + $half}]
    set utop [expr {max(24.4, $umop + $half + 1.2)}]
    set uout [expr {max($utop, $usy + 0.8)}]
    set ushield [expr {$uout + 0.7}]
    set uvdd [expr {$utop - 0.75}]

    # push pmos, gate bar at the bottom, drains strapped above the fingers clear of the poly
    set yg [expr {max(52.5, $ytg + 1.0)}]
    lassign [yspan pout pc 0 0] p1 p2
    set ym [expr {$yg - ($p1 + $p2) / 2.0}]
    uput pout $umop $ym
    ugatebar pout $umop $ym 0
    lassign [yspan pout diff $ym 0] d1 d2
    set yd [expr {$d2 + 0.7}]
    set yvdd [expr {$yd + 0.9}]
    foreach x [ustrips pout $umop 0] { uv m1 $x [expr {$d2 - 0.68}] $yvdd 0.23 }
    foreach x [ustrips pout $umop 1] {
        uv m1 $x [expr {$d2 - 0.68}] $yd 0.23
        v1 [X $x] $yd
    }
    set utap [expr {max($umop + $half + 0.8, $uvdd + 0.4)}]
    tap n [X 14.0] [expr {$yvdd - 0.25}] [X $utap] [expr {$yvdd + 0.25}] 0.35
    uv m3 $uvdd $yg $yvdd
    v2 [X $uvdd] $yvdd
    v1 [X $uvdd] $yvdd
    ur nwell 16.0 46.5 [expr {max(25.2, $utg + 0.6, $utap + 0.3)}] [expr {$yvdd + 0.8}]
    v1 [X [lmax [ufingers pout $umop]]] $yg
    v2 [X $usg] $yg
    uv m3 $usg [dict get $reset gate high] [expr {$yg + 0.2}]

    # pull nmos mon and its cascode moc, sources outermost
    set yo 35.85
    set um 22.9
    set ux2 21.2
    set ucasc [expr {[lmax [ustrips nout $um 0]] + 0.89 + [lmax [ustrips ncasc 0 0]]}]
    uput nout $um $yo
    uput ncasc $ucasc $yo
    set ygo [expr {$yo + 3.025}]
    foreach cell {nout ncasc} u [list $um $ucasc] {
        set us [ufingers $cell $u]
        set pad [expr {([dict get $info($cell) l] - 0.04) / 2.0}]
        ur m1 [expr {[lmin $us] - $pad}] [expr {$ygo - 0.115}] [expr {[lmax $us] + $pad}] [expr {$ygo + 0.115}]
    }
    set sources [ustrips ncasc $ucasc 0]
    set drains [ustrips ncasc $ucasc 1]
    set ytap [expr {$yo - 3.9}]
    tap p [X 14.0] [expr {$ytap - 0.25}] [X [expr {max([lmax $sources] + 0.61, $ushield + 0.4)}]] [expr {$ytap + 0.25}] 0.35
    foreach u [ustrips nout $um 0] { uv m1 $u $ytap [expr {$yo - 2.0}] 0.23 }
    set yon [expr {$yo - 1.0}]
    foreach u [concat [ustrips nout $um 1] $sources] { v1 [X $u] $yon }
    uh m2 $yon [expr {$um - 0.77}] [expr {[lmax $sources] + 0.13}]
    set yov [expr {$yo + 1.0}]
    # a 0.4 um strap holds the via1 and via2 pads without notches
    foreach u $drains { v1 [X $u] $yov }
    uh m2 $yov [expr {min($uout, [lmin $drains]) - 0.2}] [expr {max($uout, [lmax $drains]) + 0.2}] 0.4
    v2 [X $uout] $yov
    set ystep [expr {$yg + 1.5}]
    uv m3 $uout [expr {$yov - 0.2}] [expr {$ystep + 0.15}]
    uh m3 $ystep [expr {min($utop, $uout) - 0.15}] [expr {max($utop, $uout) + 0.15}]
    uv m3 $utop [expr {$ystep - 0.15}] [expr {$yd + 0.2}]
    ulab $vout m3 $uout 50.0
    v1 [X [lmin [ufingers nout $um]]] $ygo
    uh m2 $ygo [expr {$ux2 - 0.15}] [expr {$um - 0.8}]
    v2 [X $ux2] $ygo
    set ycasc [expr {$ygo + 1.025}]
    set ubias ""
    foreach k {0 2 -2 4 -4 6 -6} {
        set u [expr {$ucasc + $k * [dict get $info(ncasc) fp]}]
        if {abs($u - $ushield) > 0.8 && abs($u - $uout) > 0.8} { set ubias $u; break }
    }
    if {$ubias eq ""} { error "no room for the cascode gate beside vout" }
    v1 [X $ubias] $ygo
    uv m2 $ubias $ygo $ycasc
    island $ubias $ycasc

    # vx2 up from the array, stepped over to its reset when the row has grown
    set yjog 40.3
    if {$usx != $ux2} { uh m3 $yjog [expr {$ux2 - 0.15}] [expr {$usx + 0.15}] }
    uv m3 $usx [expr {$yjog - 0.15}] [dict get $reset vx2 low]

    # vy to switch, Rz and Cls
    set yv [expr {$yc2 + 3.0}]
    foreach node {gate vx2 vy} {
        if {[dict get $reset $node low] < $yv + 0.5} { error "reset of $node reaches the vy line" }
    }
    set ucls [expr {$ushield + 0.15 + 1.1 + 9.47}]
    set uvy [expr {$ucls - 3.87}]
    uh m2 $yv $xt [expr {max(33.3, $uvy + 0.3)}]
    v2 [X $usy] $yv
    uv m3 $usy [expr {$yv - 0.2}] [dict get $reset vy low]
    set yrz [expr {$ygo + 1.25}]
    uput rz 34.5 $yrz 90
    uv m1 33.0 [expr {$yrz + 0.3}] [expr {$yv + 0.2}] 0.3
    v1 [X 33.0] $yv

    # Cls and Cc, a vss shield between them; gp passes under vout in metal1 beneath a vdd plate
    set ycls [expr {42.9 + 7.81}]
    cap cls $ucls $ycls
    island $uvy $yv
    uv m4 $uvy [expr {$yv - 0.16}] 43.3 0.5
    set ugp [expr {$ucls - 8.73}]
    set ucross [expr {$ushield + 0.75}]
    uh m2 $yg [expr {$usg - 0.15}] [expr {[lmax [ufingers pout $umop]] + 0.15}]
    uh m1 $yg [lmax [ufingers pout $umop]] [expr {$ucross + 0.15}] 0.23
    v1 [X $ucross] $yg
    uh m2 $yg $ucross [expr {$ugp + 0.3}]
    v2 [X $ugp] $yg
    v2 [X $uvdd] $yg
    uh m2 $yg [expr {$uvdd - 0.2}] [expr {$ushield + 0.35}]
    ulab $gp m2 $ugp $yg
    ulab $vy m2 30.0 $yv
    set yshield [expr {$ycls + 7.81 + 1.34 + 0.25}]
    set ucc [expr {$utop + 11.92}]
    set ycc [expr {$yshield + 0.15 + 1.34 + 13.89}]
    cap cc $ucc $ycc
    uh m2 $yd [lmin [ustrips pout $umop 1]] [expr {$ucc - 9.8}]
    v2 [X $utop] $yd
    v2 [X [expr {$ucc - 10.1}]] $yd
    uv m3 $ushield [expr {$ytap + 1.0}] $yshield
    uh m3 $yshield [expr {$ushield - 0.15}] [expr {$ucls + 8.5}]
    v2 [X $ushield] [expr {$ytap + 1.0}]
    uv m2 $ushield $ytap [expr {$ytap + 1.0}]
    v1 [X $ushield] $ytap
    set yz [expr {$ycc - 12.89}]
    set uz [expr {$ucc + 10.88}]
    island $uz $yz
    uh m4 $yz [expr {$ucc + 8.88}] [expr {$uz + 0.1}] 0.5
    uv m2 $uz $yrz $yz
    uh m2 $yrz 36.5 [expr {$uz + 0.1}]
    v1 [X 36.5] $yrz
    ulab $z m2 40.0 $yrz

    # parallel array: dac columns either side of C2', cx above C2' and a dummy of its size below
    set ua 25.86
    set ub [expr {$ua + 6.8}]
    set uc [expr {$ub + 6.8}]
    set y0 16.225
    set py 7.725
    set dx 9.79
    set ylow 1.0
    set units [list \
        $ua $py cd 1 -3.725   $ua 0 cd 2 -3.225   $ua -$py cd 3 -2.725 \
        $uc -$py cd 4 -2.725  $uc 0 cd 5 -3.225   $uc $py cd 6 -3.725 \
        $ub $dx cx x -2.75   $ub 0 c2 f -2.25   $ub -$dx cxd d -1.75]
    foreach {u dy cell port off} $units {
        set yc [expr {$y0 + $dy}]
        cap $cell $u $yc
        set ul [expr {$u + $off}]
        v2 [X $ul] [expr {$yc - 0.5}]
        if {$port eq "d"} {
            uh m4 $yc [expr {$u - 2.7}] $u 0.5
            uv m2 $ul $yr0 [expr {$yc - 0.3}] 0.2
            v1 [X $ul] $yr0
        } else {
            uv m2 $ul $ylow [expr {$yc - 0.3}] 0.2
            set net [expr {$port eq "x" ? "bx$b" : $port eq "f" ? "bf$b" : "b$b$port"}]
            ulab $net m2 $ul $ylow
        }
    }

    # top plates joined on metal4 above the columns
    set yj [expr {$y0 + 12.25}]
    foreach u [list $ua $uc] { uv m4 $u [expr {$y0 - $py}] $yj 0.5 }
    uv m4 $ub $y0 $yj 0.5
    uh m4 $yj $ux2 $uc 0.5

    # dummy ring on vss
    set ui [expr {$ua - 6.44}]
    set uo [expr {$uc + 6.44}]
    set yb [expr {$y0 - 14.025}]
    set yt [expr {$y0 + 14.025}]
    foreach y [list $yb $yt] {
        cap drow $ua $y
        cap dmid $ub $y
        cap drow $uc $y
        foreach u [list $ui $uo] { cap dcorner $u $y }
    }
    foreach dy [list -$py 0 $py] {
        foreach u [list $ui $uo] {
            cap dside $u [expr {$y0 + $dy}]
            uh m4 [expr {$y0 + $dy}] [expr {$u - 2.75}] $u 0.5
        }
    }
    uh m4 $yb [expr {$ui - 2.75}] $uo 0.5
    uh m4 $yt [expr {$ui - 2.75}] [expr {$ux2 - 0.6}] 0.5
    uh m4 $yt [expr {$ux2 + 0.6}] $uo 0.5
    uv m4 $ui $yb $yt 0.5
    uv m4 $uo $yb $yt 0.5
    set ug [expr {$ui - 2.4}]
    v2 [X $ug] $yb
    uv m2 $ug $yr0 $yb 0.3
    v1 [X $ug] $yr0

    # vx2 out through the gap in the ring, clear of the ring's plates, up past mon to its switch
    set yx [expr {$yt + 2.65}]
    uv m4 $ux2 $yj $yx 0.5
    ur m3 [expr {$ux2 - 0.25}] [expr {$yx - 0.25}] [expr {$ux2 + 0.25}] [expr {$yx + 0.25}]
    v3 [X $ux2] $yx
    uv m3 $ux2 $yx [expr {$yjog + 0.15}]
    ulab $vx2 m3 $ux2 40.0
}

rail p $yr0 -47.5 47.5
side -1 vyn gpn voutn zn vx2n n
side 1 vyp gpp voutp zp vx2p p
foreach net $busnets y $ybus {
    hw m2 $y -$ubus $ubus
    lab $net m2 -$ubus $y
}
hw m4 $ycasc -$ubias $ubias 0.5
lab vbn_casc m4 [expr {1.0 - $ubias}] $ycasc

# supply columns
set xc 14.0
foreach side {-1 1} {
    set x [expr {$side * 15.3}]
    tap p [expr {$x - 0.25}] $yr0 [expr {$x + 0.25}] $yr1 0.5
    set x [expr {$side * $xc}]
    tap p [expr {$x - 0.25}] $yr1 [expr {$x + 0.25}] $yrm 0.5
    tap n [expr {$x - 0.25}] [expr {$ynw + 1.0}] [expr {$x + 0.25}] $yr3 0.5
}

# quick look with magic's own rules
select top cell
drc check
drc catchup
set errors 0
foreach {why boxes} [drc listall why] { incr errors [llength $boxes]; puts "magic drc: $why" }
puts "magic drc: $errors errors"
file mkdir build/layout
gds write build/layout/rpge_amp.gds
quit -noprompt
