# Error amplifier layout: the kit's device generators, placed in rows and wired in metal by the procedures below.
# Run from the project's root; writes build/layout/ea.gds.

drc off
snap internal
file mkdir build/layout
cellname rename (UNNAMED) ea

# ---- helpers (all coordinates in um, snapped to the 5 nm grid) ----
proc g {v} { return [expr {round($v * 200.0) / 200.0}] }
proc rect {layer x1 y1 x2 y2} {
    box [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    paint $layer
}
proc at {x y half} {
    box [g [expr {$x - $half}]]um [g [expr {$y - $half}]]um [g [expr {$x + $half}]]um [g [expr {$y + $half}]]um
}
proc via1 {x y} { at $x $y 0.13; sky130::via1_draw }
proc via2 {x y} { at $x $y 0.14; sky130::via2_draw }
proc via3 {x y} { at $x $y 0.16; sky130::via3_draw }

# Every vertical metal3 segment is kept, so that two nets never share a column.
set ::m3 {}
proc m3seg {net x y1 y2} {
    if {$y1 > $y2} { set t $y1; set y1 $y2; set y2 $t }
    foreach seg $::m3 {
        lassign $seg n sx sy1 sy2
        if {abs($sx - $x) > 1e-6 && abs($sx - $x) < 0.75 && $y1 < $sy2 + 0.35 && $y2 > $sy1 - 0.35} {
            error "metal3 of $net at x $x meets $n"
        }
    }
    lappend ::m3 [list $net $x $y1 $y2]
    rect m3 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
}

# A device from the kit's generator, centred at (x, y), with a guard ring tied in metal1 at its foot.
proc device {name model w l nf x y} {
    box [g $x]um [g $y]um [g $x]um [g $y]um
    magic::gencell sky130::$model $name w $w l $l nf $nf guard 1 full_metal 1 viagb 100
    select cell $name
    lassign [box values] llx lly urx ury
    select clear
    set llx [magic::i2u $llx]; set lly [magic::i2u $lly]
    set urx [magic::i2u $urx]; set ury [magic::i2u $ury]
    # move the generated cell so that its centre lands on (x, y)
    set dx [g [expr {$x - ($llx + $urx) / 2.0}]]
    set dy [g [expr {$y - ($lly + $ury) / 2.0}]]
    select cell $name
    move to [g [expr {$llx + $dx}]]um [g [expr {$lly + $dy}]]um
    select clear
    set ::dev($name) [dict create model $model w $w l $l nf $nf x $x y $y \
        llx [expr {$llx + $dx}] lly [expr {$lly + $dy}] urx [expr {$urx + $dx}] ury [expr {$ury + $dy}]]
}
proc dv {name key} { return [dict get $::dev($name) $key] }
proc pitch {name} { return [expr {[dv $name l] + 0.29}] }
proc sdx {name k} { return [expr {[dv $name x] + ($k - [dv $name nf] / 2.0) * [pitch $name]}] }
proc gatex {name i} { return [expr {[dv $name x] + ($i + 0.5 - [dv $name nf] / 2.0) * [pitch $name]}] }
proc pad_offset {name} {
    if {[string match *pfet* [dv $name model]]} { return 0.205 }
    return 0.16
}

# Source or drain strips k of a device joined by a metal2 bar at height dy from its centre.
proc sd {name ks net dy} {
    set y [expr {[dv $name y] + $dy}]
    set xs {}
    foreach k $ks { set x [sdx $name $k]; via1 $x $y; lappend xs $x }
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
    rect m2 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    return [list $net m2 $y $x1 $x2]
}

# Gate contacts (top) of fingers i1..i2 joined by a metal1 bar.
proc gate {name i1 i2 net} {
    set hl [expr {[dv $name l] / 2.0 - 0.02}]
    set y1 [expr {[dv $name y] + [dv $name w] / 2.0 + [pad_offset $name]}]
    set y2 [expr {$y1 + 0.23}]
    set x1 [expr {[gatex $name $i1] - $hl}]
    set x2 [expr {[gatex $name $i2] + $hl}]
    rect m1 $x1 $y1 $x2 $y2
    return [list $net m1 [expr {($y1 + $y2) / 2.0}] $x1 $x2]
}

# Dummy fingers: their bottom gate contacts tied to the guard ring, which is the body.
proc dummy {name is} {
    set y1 [expr {[dv $name lly] + 0.3}]
    set y2 [expr {[dv $name y] - [dv $name w] / 2.0 - [pad_offset $name]}]
    foreach i $is {
        set x [gatex $name $i]
        rect m1 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
    }
}

# The guard ring's metal1 at the foot of the device.
proc ring {name net} {
    set y [expr {[dv $name lly] + 0.265}]
    return [list $net m1 $y [expr {[dv $name llx] + 0.3}] [expr {[dv $name urx] - 0.3}]]
}

# A metal3 stub from a terminal at x to the channel track of its net.
proc stub {term x} {
    lassign $term net layer y x1 x2
    if {$x < $x1 + 0.2 - 1e-6 || $x > $x2 - 0.2 + 1e-6} { error "stub of $net at $x is off its terminal ($x1 to $x2)" }
    set yt [track_y $net]
    if {$layer eq "m1"} { via1 $x $y }
    via2 $x $y
    m3seg $net $x $y $yt
    via2 $x $yt
}

# Channel tracks: one metal2 track a net, from the trunks on the left to the block's right edge.
set ::channel ""
proc channel {name y nets} {
    set ::channel $name
    set i 0
    foreach net $nets {
        set ::track($name,$net) [expr {$y + 0.8 * $i}]
        lappend ::tracks($net) [expr {$y + 0.8 * $i}]
        incr i
    }
}
proc use_channel {name} { set ::channel $name }
proc track_y {net} {
    if {![info exists ::track($::channel,$net)]} { error "no track of $net in channel $::channel" }
    return $::track($::channel,$net)
}
proc draw_tracks {x2} {
    foreach key [array names ::track] {
        lassign [split $key ,] ch net
        set y $::track($key)
        set end $x2
        if {[info exists ::track_end($key)]} { set end $::track_end($key) }
        rect m2 [expr {$::trunk($net) - 0.3}] [expr {$y - 0.2}] $end [expr {$y + 0.2}]
    }
}
# A trunk: a metal3 column on the left joining a net's tracks in every channel.
proc trunk {net x} { set ::trunk($net) $x }
proc draw_trunks {} {
    foreach net [array names ::trunk] {
        set x $::trunk($net)
        set ys $::tracks($net)
        set y1 [tcl::mathfunc::min {*}$ys]; set y2 [tcl::mathfunc::max {*}$ys]
        m3seg $net $x [expr {$y1 - 0.3}] [expr {$y2 + 0.3}]
        foreach y $ys { via2 $x $y }
    }
}

# ---- floor plan ----
# rows from the bottom: tails and bias, pair (two rows, a cross-coupled quad), cascodes,
# mirror (two rows, a cross-coupled quad) with the output device and the cascode bias;
# the Miller capacitor stands in a column on the right.
set pair_dx 46.5
set x0 0
set yZ 0.0
set y0 4.6
set yA 9.0
set y1 23.5
set yB 33.5
set y2 47.5
set yC 57.5
set y3 68.5
set yD 75.5
set y4 91.5
set yE 104.5
set y5 120.5
set yF 133.5

# nfets of the tail and the cascode bias: M5A, M5B and MB one bias unit (4/4) each, MQ 2/4
device M5A sky130_fd_pr__nfet_01v8 4 4 1 [expr {$x0 + 38.5}] $y0
device M5B sky130_fd_pr__nfet_01v8 4 4 1 [expr {$x0 + 46.0}] $y0
device MB sky130_fd_pr__nfet_01v8 4 4 1 [expr {$x0 + 60.0}] $y0
device MQ sky130_fd_pr__nfet_01v8 2 4 1 [expr {$x0 + 67.5}] $y0

# input pair: 6 fingers a unit between two dummies, A B over B A
device M1A sky130_fd_pr__nfet_01v8_lvt 15 5 8 [expr {$x0 + 22.0}] $y1
device M2A sky130_fd_pr__nfet_01v8_lvt 15 5 8 [expr {$x0 + 22.0 + $pair_dx}] $y1
device M2B sky130_fd_pr__nfet_01v8_lvt 15 5 8 [expr {$x0 + 22.0}] $y2
device M1B sky130_fd_pr__nfet_01v8_lvt 15 5 8 [expr {$x0 + 22.0 + $pair_dx}] $y2

# cascodes side by side, and the diode of their gate bias
device MK1 sky130_fd_pr__nfet_01v8_lvt 10 1 1 [expr {$x0 + 40.0}] $y3
device MK2 sky130_fd_pr__nfet_01v8_lvt 10 1 1 [expr {$x0 + 47.0}] $y3
device MKD sky130_fd_pr__nfet_01v8_lvt 10 1 1 [expr {$x0 + 60.0}] $y3

# mirror: one finger a unit between two dummies, M4 M3 over M3 M4
device M4A sky130_fd_pr__pfet_01v8_lvt 21 17 3 [expr {$x0 + 27.0}] $y4
device M3A sky130_fd_pr__pfet_01v8_lvt 21 17 3 [expr {$x0 + 27.0 + 56.0}] $y4
device M3B sky130_fd_pr__pfet_01v8_lvt 21 17 3 [expr {$x0 + 27.0}] $y5
device M4B sky130_fd_pr__pfet_01v8_lvt 21 17 3 [expr {$x0 + 27.0 + 56.0}] $y5

# output device and the cascode bias's pfets, right of the mirror
device M6 sky130_fd_pr__pfet_01v8_lvt 10 2 4 [expr {$x0 + 126.0}] $y5
device MPB sky130_fd_pr__pfet_01v8_lvt 4 4 1 [expr {$x0 + 118.0}] $y4
device MPC sky130_fd_pr__pfet_01v8_lvt 1 4 1 [expr {$x0 + 128.0}] $y4

# ---- channels ----
channel Z $yZ {VSS}
channel A $yA {VSS TAIL NB PB Q}
channel B $yB {VSS TAIL D1 D2 INP INN}
channel C $yC {VSS D1 D2 INP INN Q}
channel D $yD {VDD N1 N2 VC}
channel E $yE {VDD N1 N2 PB VC}
channel F $yF {N1 N2 OUT}

set i 0
foreach net {VSS TAIL NB PB Q D1 D2 INP INN VC N1 N2 VDD OUT} {
    trunk $net [expr {-1.5 - 1.0 * $i}]
    incr i
}

# ---- wiring, row by row ----
# tails and bias nfets: source and ring down to Z, drain and gate up to A
foreach {name dnet gnet} {M5A TAIL NB M5B TAIL NB MB PB NB MQ Q Q} {
    use_channel Z
    set s [sd $name {0} VSS -0.5]
    stub $s [sdx $name 0]
    use_channel A
    set d [sd $name {1} $dnet 0.5]
    stub $d [sdx $name 1]
    set gt [gate $name 0 0 $gnet]
    stub $gt [gatex $name 0]
}
foreach name {M5A M5B MB MQ} {
    use_channel Z
    set r [ring $name VSS]
    stub $r [expr {[dv $name x] + 0.9}]
}

# pair rows: ring and source down, drain and gate up
foreach {name below above dnet gnet} {M1A A B D1 INP M2A A B D2 INN M2B B C D2 INN M1B B C D1 INP} {
    dummy $name {0 7}
    use_channel $below
    set r [ring $name VSS]
    stub $r [expr {[dv $name x] - 14.0}]
    set s [sd $name {0 1 3 5 7 8} TAIL -3.0]
    stub $s [expr {[dv $name x] - 12.0}]
    stub $s [expr {[dv $name x] + 12.0}]
    use_channel $above
    set d [sd $name {2 4 6} $dnet 3.0]
    stub $d [sdx $name 2]
    stub $d [sdx $name 6]
    set gt [gate $name 1 6 $gnet]
    stub $gt [expr {[gatex $name 3] + 1.0}]
}

# cascodes and their bias diode: ring and source down to C, drain and gate up to D
foreach {name snet dnet} {MK1 D1 N1 MK2 D2 N2 MKD Q VC} {
    use_channel C
    set r [ring $name VSS]
    stub $r [expr {[dv $name x] + 0.9}]
    set s [sd $name {0} $snet -2.5]
    stub $s [sdx $name 0]
    use_channel D
    set d [sd $name {1} $dnet 2.5]
    stub $d [sdx $name 1]
    set gt [gate $name 0 0 VC]
    stub $gt [expr {[gatex $name 0] - 0.28}]
}

# mirror rows: ring and source (VDD) down, drain and gate up
foreach {name below above dnet} {M4A D E N1 M3A D E N2 M3B E F N2 M4B E F N1} {
    dummy $name {0 2}
    use_channel $below
    set r [ring $name VDD]
    stub $r [expr {[dv $name x] - 20.0}]
    set s [sd $name {0 1} VDD -4.0]
    stub $s [sdx $name 0]
    use_channel $above
    set d [sd $name {2 3} $dnet 4.0]
    stub $d [sdx $name 3]
    set gt [gate $name 1 1 N2]
    stub $gt [expr {[gatex $name 1] + 2.0}]
}

# output device: source and ring to E, drain (OUT) and gate (N1) to F
use_channel E
set r [ring M6 VDD]
stub $r [expr {[dv M6 x] + 1.0}]
set s [sd M6 {0 2 4} VDD -2.5]
stub $s [sdx M6 0]
use_channel F
set d [sd M6 {1 3} OUT 2.5]
stub $d [sdx M6 3]
set gt [gate M6 0 3 N1]
stub $gt [gatex M6 1]

# cascode bias pfets: source and ring to D, drain and gate to E
foreach {name dnet} {MPB PB MPC VC} {
    use_channel D
    set r [ring $name VDD]
    stub $r [expr {[dv $name x] + 1.5}]
    set s [sd $name {0} VDD 0.0]
    stub $s [sdx $name 0]
    use_channel E
    set d [sd $name {1} $dnet 0.0]
    stub $d [sdx $name 1]
    set gt [gate $name 0 0 PB]
    stub $gt [gatex $name 0]
}

# ---- Miller capacitor: four MIM units in a column, top plates (OUT) joined in metal4 ----
set cap_x 139.0
set cap_pitch 28.0
set cap_y0 15.0
for {set i 0} {$i < 4} {incr i} {
    set name CC[expr {$i + 1}]
    box [g $cap_x]um [g [expr {$cap_y0 + $i * $cap_pitch}]]um [g $cap_x]um [g [expr {$cap_y0 + $i * $cap_pitch}]]um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w 25 l 25
    select cell $name
    lassign [box values] llx lly urx ury
    select clear
    set cllx [magic::i2u $llx]; set clly [magic::i2u $lly]
    set curx [magic::i2u $urx]; set cury [magic::i2u $ury]
    set ccx [expr {($cllx + $curx) / 2.0}]; set ccy [expr {($clly + $cury) / 2.0}]
    lappend cap_centres [list $ccx $ccy]
}
# cell geometry of a 25 x 25 unit: top plate (metal4) -13.03..11.575 x -12.3..12.3 about its
# centre; the bottom plate comes up to a metal4 strip at 12.93..13.41 along the right edge
set first [lindex $cap_centres 0]; set last [lindex $cap_centres end]
set cx [lindex $first 0]
# top plates (OUT) joined by metal4 down the middle, up past the column to a via
rect m4 [expr {$cx - 3.0}] [lindex $first 1] [expr {$cx + 1.0}] [expr {[lindex $last 1] + 15.5}]
# bottom plates (D1) joined along the right edge, down past the column and left to a via
rect m4 [expr {$cx + 12.93}] 11.5 [expr {$cx + 13.41}] [expr {[lindex $last 1] + 12.6}]
rect m4 136.0 11.5 [expr {$cx + 13.41}] 12.5
via3 136.5 12.0
use_channel B
m3seg D1 136.5 12.0 [track_y D1]
via2 136.5 [track_y D1]
set ::track_end(B,D1) 137.0

# OUT: from the top of the metal4 column down through via3 onto the channel F track
set outy $::track(F,OUT)
set topy [expr {[lindex $last 1] + 14.5}]
via3 [expr {$cx - 1.0}] $topy
m3seg OUT [expr {$cx - 1.0}] [expr {$topy - 0.3}] $outy
via2 [expr {$cx - 1.0}] $outy
set ::track_end(F,OUT) [expr {$cx - 0.5}]
draw_tracks 134.0
draw_trunks

# ---- ports, labelled on the trunks' metal3 ----
set ports {INP INN OUT VDD VSS NB}
set index 1
foreach net $ports {
    set x $::trunk($net)
    set y [lindex $::tracks($net) 0]
    box [g [expr {$x - 0.2}]]um [g [expr {$y - 0.2}]]um [g [expr {$x + 0.2}]]um [g [expr {$y + 0.2}]]um
    label $net n m3
    port make $index
    incr index
}

select top cell
gds write build/layout/ea.gds
puts "ea: [box values]"
quit -noprompt
