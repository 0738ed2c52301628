# Eistrim PTAT core, drawn with the kit's device generators; the sizes come from the schematic's
# generator (xschem/ptat_core_sizes.tcl), the rows, wiring and matching from here.
# Run: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ptat_core.tcl

set root [file dirname [file dirname [file normalize [info script]]]]
source $root/xschem/ptat_core_sizes.tcl
set out $root/build/layout
file mkdir $out
cd $out
# a drawing from scratch: an old ptat_core.mag here would be loaded and its devices changed in place
file delete -force ptat_core.mag ptat_core.gds

load ptat_core -force
snap internal
drc off

# internal units are 5 nm
set pitch 600
set track 120
set wire 60
# contacts at the kit's least size, each in a pad that gives every metal its end enclosure
set via1 52
set via2 56
set pad 100
set strap_pitch 200

proc rect {layer x0 y0 x1 y1} {
    box [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via_at {kind x y} {
    global via1 via2 pad
    if {$kind eq "via1"} {
        square metal1 $x $y [expr {$pad / 2}]
        square metal2 $x $y [expr {$pad / 2}]
        square via1 $x $y [expr {$via1 / 2}]
    } else {
        square metal2 $x $y [expr {$pad / 2}]
        square metal3 $x $y [expr {$pad / 2}]
        square via2 $x $y [expr {$via2 / 2}]
    }
}

# ---- rows: each column a straight unit and the nets of its top and bottom ends ----
# Within a row a chain alternates between the channel above and the one below, so that
# neighbouring units of one resistor join in metal without bends in the poly.

proc chain {nodes name first} {
    # unit k of a chain joins nodes k and k + 1; the node on the first side goes to the top
    set units {}
    for {set k 0} {$k < [llength $nodes] - 1} {incr k} {
        set pair [list [lindex $nodes $k] [lindex $nodes [expr {$k + 1}]]]
        if {($k % 2 == 0) == ($first eq "top")} {
            lappend units [list $name$k {*}$pair]
        } else {
            lappend units [list $name$k [lindex $pair 1] [lindex $pair 0]]
        }
    }
    return $units
}

# generic poly: VTOP and the branch end below, the inner nodes above
foreach side {A B} {
    set nodes [list VTOP]
    for {set k 1} {$k < $generic_units} {incr k} { lappend nodes G$side$k }
    lappend nodes G$side
    set generic($side) [chain $nodes R4${side}G bottom]
}
set row(G) [list {RDG0 VSS VSS}]
foreach a $generic(A) b $generic(B) { lappend row(G) $a $b }
lappend row(G) {RDG1 VSS VSS}

# high_po above the string: units of R1's size, R1 in the middle, the tap-height units at the end
set tap(A) TA
set tap(B) SB
foreach side {A B} {
    set nodes [list G$side]
    for {set k 1} {$k < $mid_units} {incr k} { lappend nodes H$side$k }
    lappend nodes $tap($side)31
    set high($side) [chain $nodes R4${side}H top]
}
set row(H) [list {RDH0 VSS VSS}]
set k 0
foreach a $high(A) b $high(B) {
    lappend row(H) $a $b
    if {[incr k] == $mid_units / 2} { lappend row(H) {R1 B C} }
}
lappend row(H) {R4AL A TA0} {R4BL B SB0} {RDH1 VSS VSS}

# trim string and its twin: even taps above, odd taps below; TB halves the twin's unit 15
set row(S) [list {RDS0 VSS VSS} {RSA TA0 TA31} {RSB SB0 SB31}]
for {set n [expr {$codes - 2}]} {$n >= 0} {incr n -1} {
    set even [expr {$n % 2 == 0 ? $n : $n + 1}]
    set odd [expr {$n % 2 == 0 ? $n + 1 : $n}]
    lappend row(S) [list RTA$n TA$even TA$odd]
    if {$n == 15} {
        lappend row(S) {RTB15U1 SB16 TB} {RTB15L1 TB SB15} {RTB15U2 SB16 TB} {RTB15L2 TB SB15}
    } else {
        lappend row(S) [list RTB$n SB$even SB$odd]
    }
}
lappend row(S) {RDS1 VSS VSS}

# ---- placement ----
# channels from the bottom: Q (under the string, with the pnp array below it), S, H, G

array set pins {}
proc pin {net channel x y layer} {
    global pins
    lappend pins($channel,$net) [list $x $y $layer]
}

proc place {name x y} {
    global size
    lassign $size($name) model w l
    if {$model eq "res_generic_po"} {
        set cell sky130::sky130_fd_pr__res_generic_po
        set parameters [list w $w l $l guard 0]
    } else {
        set cell sky130::sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $w]]
        set parameters [list l $l guard 0]
    }
    box $x $y $x $y
    magic::gencell $cell x$name {*}$parameters
    # The generator names its cells by a short hash of the parameters, and two of the string's
    # lengths share one, so the second redraws the first: each unit gets a cell of its own name.
    set bounds [box values]
    cellname rename [instance list celldef x$name] ptat_core_$name
    return $bounds
}

set channels {Q S H G}
set above(S) S
set below(S) Q
set above(H) H
set below(H) S
set above(G) G
set below(G) H

# rows are placed after their channels are sized
proc nets_of {channel} {
    global row above below
    set nets {}
    foreach name {S H G} {
        foreach column $row($name) {
            lassign $column device top bottom
            if {$above($name) eq $channel} { lappend nets $top }
            if {$below($name) eq $channel} { lappend nets $bottom }
        }
    }
    if {$channel eq "Q"} { lappend nets A C VSS }
    if {$channel eq "G"} { lappend nets VSS }
    return [lsort -unique -dictionary $nets]
}

set y 0
# pnp array: 5 x 5 at the kit's pitch, Q1 in the centre, Q2 around it, a ring of dummies
set qpitch 1288
set qcell 1340
set array_x 0
set array_y 0
for {set r 0} {$r < 5} {incr r} {
    for {set c 0} {$c < 5} {incr c} {
        box [expr {$array_x + $c * $qpitch}] [expr {$array_y + $r * $qpitch}] \
            [expr {$array_x + $c * $qpitch}] [expr {$array_y + $r * $qpitch}]
        magic::gencell sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40 q${r}_${c}
    }
}
set array_top [expr {$array_y + 4 * $qpitch + $qcell}]
set gap 400
set y [expr {$array_top + $gap}]

array set track_y {}
array set span {}
foreach channel $channels {
    set nets [nets_of $channel]
    set index 0
    foreach net $nets {
        set track_y($channel,$net) [expr {$y + $index * $track + $track / 2}]
        incr index
    }
    set floor($channel) $y
    set y [expr {$y + $index * $track + $gap}]
    if {$channel eq "G"} { break }
    set name [lindex {S H G} [lsearch {Q S H} $channel]]
    # the row sits on this height; find its tallest unit
    # rows H sit half a pitch aside, so that the stubs of two rows sharing a channel never meet
    set x [expr {$name eq "H" ? $pitch * 3 / 2 : $pitch}]
    set tallest 0
    foreach column $row($name) {
        lassign $column device top bottom
        lassign [place $device $x $y] x0 y0 x1 y1
        set middle [expr {($x0 + $x1) / 2}]
        # metal1 pads of the generator's ends: a frame whose outer bar sits 6 units inside each end
        pin $top $above($name) $middle [expr {$y1 - 18}] m1
        pin $bottom $below($name) $middle [expr {$y0 + 18}] m1
        set tallest [expr {max($tallest, $y1 - $y0)}]
        incr x $pitch
    }
    set row_right($name) $x
    set y [expr {$y + $tallest + $gap}]
}

# ---- the pnp array's wiring ----
# base to collector in every cell, and emitter too in the dummies, all in li
for {set r 0} {$r < 5} {incr r} {
    for {set c 0} {$c < 5} {incr c} {
        set x0 [expr {$array_x + $c * $qpitch}]
        set y0 [expr {$array_y + $r * $qpitch}]
        rect locali [expr {$x0 + 640}] [expr {$y0 + 1132}] [expr {$x0 + 700}] [expr {$y0 + 1314}]
        if {$r == 0 || $r == 4 || $c == 0 || $c == 4} {
            rect locali [expr {$x0 + 640}] [expr {$y0 + 1000}] [expr {$x0 + 700}] [expr {$y0 + 1151}]
        }
    }
}
proc emitter {r c} {
    global array_x array_y qpitch
    return [list [expr {$array_x + $c * $qpitch + 670}] [expr {$array_y + $r * $qpitch + 670}]]
}
# Q2: rows 1 and 3 in metal2, joined by metal3 down columns 1 and 3
foreach r {1 2 3} {
    foreach c {1 2 3} {
        lassign [emitter $r $c] x y
        via_at via1 $x $y
    }
}
foreach r {1 3} {
    lassign [emitter $r 1] x0 y0
    lassign [emitter $r 3] x1 y1
    rect metal2 $x0 [expr {$y0 - $wire / 2}] $x1 [expr {$y0 + $wire / 2}]
}
foreach c {1 3} {
    foreach r {1 2 3} {
        lassign [emitter $r $c] x y
        via_at via2 $x $y
    }
    lassign [emitter 1 $c] x y
    pin C Q $x $array_top m3
    rect metal3 [expr {$x - $wire / 2}] [expr {$y - $wire / 2}] [expr {$x + $wire / 2}] $array_top
}
# Q1 leaves up column 2 in metal3, over row 3's metal2
lassign [emitter 2 2] x y
via_at via2 $x $y
rect metal3 [expr {$x - $wire / 2}] [expr {$y - $wire / 2}] [expr {$x + $wire / 2}] $array_top
pin A Q $x $array_top m3
# VSS: a contact on the collector ring of the corner dummy, up in metal1 at the array's left edge
set vx [expr {$array_x + 76}]
rect locali [expr {$array_x + 26}] [expr {$array_y + 600}] [expr {$array_x + 126}] [expr {$array_y + 700}]
rect metal1 [expr {$array_x + 36}] [expr {$array_y + 610}] [expr {$array_x + 116}] [expr {$array_y + 690}]
square viali $vx [expr {$array_y + 650}] 17
rect metal1 [expr {$vx - $wire / 2}] [expr {$array_y + 650}] [expr {$vx + $wire / 2}] $array_top
pin VSS Q $vx $array_top m1

# ---- channels: a metal2 track a net, stubs from the pins, metal3 straps between channels ----
set right 0
foreach name {S H G} { set right [expr {max($right, $row_right($name))}] }
set strap_x [expr {$right + $pitch}]
array set straps {}
foreach key [lsort [array names pins]] {
    lassign [split $key ,] channel net
    set ty $track_y($channel,$net)
    set xs {}
    foreach point $pins($key) {
        lassign $point x y layer
        lappend xs $x
        if {$layer eq "m1"} {
            rect metal1 [expr {$x - $wire / 2}] $y [expr {$x + $wire / 2}] [expr {$ty + ($ty > $y ? 1 : -1) * $wire / 2}]
            via_at via1 $x $ty
        } else {
            rect metal3 [expr {$x - $wire / 2}] $y [expr {$x + $wire / 2}] [expr {$ty + $wire / 2}]
            via_at via2 $x $ty
        }
    }
    lappend straps($net) $ty
    set span($channel,$net) [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
}
foreach net [lsort -dictionary [array names straps]] {
    set ys $straps($net)
    if {[llength $ys] < 2} { continue }
    foreach ty $ys { lappend strapped($ty) $net }
    set at($net) $strap_x
    rect metal3 [expr {$strap_x - $wire / 2}] [expr {[tcl::mathfunc::min {*}$ys] - $wire / 2}] \
        [expr {$strap_x + $wire / 2}] [expr {[tcl::mathfunc::max {*}$ys] + $wire / 2}]
    foreach ty $ys { via_at via2 $strap_x $ty }
    incr strap_x $strap_pitch
}
foreach key [array names span] {
    lassign [split $key ,] channel net
    lassign $span($key) x0 x1
    if {[info exists at($net)]} { set x1 [expr {max($x1, $at($net))}] }
    set ty $track_y($channel,$net)
    rect metal2 [expr {$x0 - $wire / 2}] [expr {$ty - $wire / 2}] [expr {$x1 + $wire / 2}] [expr {$ty + $wire / 2}]
}

# ---- ports, labelled on their metal in the schematic's order ----
proc port_label {net} {
    global span track_y wire channels
    foreach channel $channels {
        if {[info exists span($channel,$net)]} {
            lassign $span($channel,$net) x0 x1
            set ty $track_y($channel,$net)
            box $x0 [expr {$ty - $wire / 2}] [expr {$x0 + $wire}] [expr {$ty + $wire / 2}]
            label $net FreeSans 0.2um 0 0 0 c metal2
            port make
            return
        }
    }
    error "no metal for port $net"
}
port_label VTOP
box $vx [expr {$array_top - $wire}] [expr {$vx + $wire / 2}] $array_top
label VSS FreeSans 0.2um 0 0 0 c metal1
port make
for {set n 0} {$n < 32} {incr n} { port_label TA$n }
foreach net {TB A B} { port_label $net }

select top cell
save ptat_core
gds write ptat_core.gds
puts "ptat_core: [box values]"
quit -noprompt
