# Eistrim PTAT core, drawn with the kit's device generators; the sizes come from the schematic's
# generator (xschem/ptat_core_sizes.tcl), the rows, wiring and matching from here.
# Run: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ptat_core.tcl
#
# From the bottom: the pnp array, channel Q, row H (high_po units of R1's size: R4's high_po part,
# R4AL and R4BL, R1, R_NL and R3), channel H, row S (the trim string and its twin), channel S, row G
# (R4's generic poly), channel G. The array sits under R1, so that A, C and E3 drop straight into it.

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
# the kit's pnp cell, at a pitch where neighbours share their collector rings
set qpitch 1288
set qcell 1340
# The branch current's path below the trim taps (TA0, SB0, A, B, C) is metal in series with R1's
# ratio to R4, and TB joins the twin string's halves under the amplifier's tap: 1.3 um wide (the
# generator's end pad), 3 x 3 cuts, a wide track slot.
set wide_nets {A B C TA0 SB0 TB}
set wide 260

proc width {net} {
    global wide_nets wide wire
    return [expr {$net in $wide_nets ? $wide : $wire}]
}
proc cuts {net} {
    global wide_nets
    return [expr {$net in $wide_nets ? 3 : 1}]
}

proc rect {layer x0 y0 x1 y1} {
    box [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# n x n cuts: Magic fills the contact's area with as many cuts as fit (pitch 0.32 um via1, 0.4 via2)
proc via_at {kind x y {n 1}} {
    global via1 via2 pad
    set half [expr {$pad / 2 + ($n - 1) * 40}]
    if {$kind eq "via1"} {
        square metal1 $x $y $half
        square metal2 $x $y $half
        square via1 $x $y [expr {($via1 + ($n - 1) * 64) / 2}]
    } else {
        square metal2 $x $y $half
        square metal3 $x $y $half
        square via2 $x $y [expr {($via2 + ($n - 1) * 80) / 2}]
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

# row H, mirror-symmetric about R1, so that R1, R_NL, R3 and R4 share one centroid:
#   dummy, R3 (half), R4 (8 units a branch in ABBA order), RNL0, R1, RNL1, R4 (mirrored), R3 (half), dummy
# R4's slot k counts outward from R1; A holds k mod 4 = 0 or 1 on the left and the others on the
# right, so both branches sit at the centre. R4AL and R4BL take k = 1, next to R_NL: they run from
# the string above to A and B below, and R1 from B above to C below, so A and C leave downward
# within a pitch of the array's axis and B crosses the row once, in a strap.
set tap(A) TA
set tap(B) SB
foreach side {A B} {
    set nodes [list G$side]
    for {set k 1} {$k < $mid_units} {incr k} { lappend nodes H$side$k }
    lappend nodes $tap($side)31
    # GA on top, the string's end below; the far left slot takes the unit at the string's end
    set rest($side) [lreverse [chain $nodes R4${side}H top]]
}
set low(A) {R4AL TA0 A}
set low(B) {R4BL SB0 B}
proc r4_unit {k side} {
    global rest low
    if {$k == 1} { return $low($side) }
    set rest($side) [lassign $rest($side) unit]
    return $unit
}
set slots [expr {$mid_units + 1}]
set left {}
set right {}
for {set k $slots} {$k >= 1} {incr k -1} { lappend left [r4_unit $k [expr {$k % 4 < 2 ? "A" : "B"}]] }
for {set k 1} {$k <= $slots} {incr k} { lappend right [r4_unit $k [expr {$k % 4 < 2 ? "B" : "A"}]] }
if {[llength $rest(A)] || [llength $rest(B)]} { error "R4's units do not fill the ABBA slots" }

set nl [chain {C N1 E3} RNL bottom]
set nodes [list X3]
set r3_units [llength [array names size R3*]]
for {set k 1} {$k < $r3_units} {incr k} { lappend nodes X3$k }
lappend nodes VSS
set r3 [chain $nodes R3 top]
set half [expr {$r3_units / 2}]
set row(H) [list {RDH0 VSS VSS} {*}[lrange $r3 0 $half-1] {*}$left [lindex $nl 0] {R1 B C} [lindex $nl 1] \
    {*}$right {*}[lrange $r3 $half end] {RDH1 VSS VSS}]

# trim string and its twin: odd taps above, even taps below; RSA and RSB, which carry most of
# the branch current, in the middle over R1; TB halves the twin's unit 15
set row(S) [list {RDS0 VSS VSS}]
for {set n [expr {$codes - 2}]} {$n >= 0} {incr n -1} {
    if {$n == $codes / 2 - 1} { lappend row(S) {RSA TA31 TA0} {RSB SB31 SB0} }
    set even [expr {$n % 2 == 0 ? $n : $n + 1}]
    set odd [expr {$n % 2 == 0 ? $n + 1 : $n}]
    lappend row(S) [list RTA$n TA$odd TA$even]
    if {$n == 15} {
        lappend row(S) {RTB15U1 TB SB16} {RTB15L1 SB15 TB} {RTB15U2 TB SB16} {RTB15L2 SB15 TB}
    } else {
        lappend row(S) [list RTB$n SB$odd SB$even]
    }
}
lappend row(S) {RDS1 VSS VSS}

# ---- placement ----
# columns at the pitch; rows that share a channel sit half a pitch apart, so that their stubs never
# meet: row S half a pitch left of row H (RSA and RSB astride R1), row G on row H's columns with
# R4AG7 over R4AH0, where GA changes rows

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

proc column {name device} {
    global row
    return [lsearch -index 0 $row($name) $device]
}
set r1_half [expr {round([lindex $size(R1) 1] * 100)}]
set first(H) [expr {-[column H R1] * $pitch}]
set first(S) [expr {-$pitch / 2 - [column S RSA] * $pitch}]
set first(G) [expr {([column H R4AH0] - [column H R1] - [column G R4AG[expr {$generic_units - 1}]]) * $pitch}]
# the array's left edge, from its axis under RNL0
set array_left [expr {$r1_half - $pitch - 2 * $qpitch - 670}]
set x_r1 [expr {$pitch - min($first(H), $first(S), $first(G), $array_left)}]
foreach name {H S G} { set first($name) [expr {$x_r1 + $first($name)}] }

set channels {Q H S G}
set above(H) H
set below(H) Q
set above(S) S
set below(S) H
set above(G) G
set below(G) S

# the sides that each net of a channel comes from: -1 from the row below it, +1 from the row above
# (the array's metal1 pins included; its metal3 pins count for nothing, as metal3 crosses anyway)
proc sides {channel} {
    global row above below
    set sides [dict create]
    foreach name {H S G} {
        foreach column $row($name) {
            lassign $column device top bottom
            if {$above($name) eq $channel} { dict lappend sides $top -1 }
            if {$below($name) eq $channel} { dict lappend sides $bottom 1 }
        }
    }
    if {$channel eq "Q"} { dict lappend sides VSS -1 -1 }
    return $sides
}
foreach channel $channels {
    set sides($channel) [sides $channel]
    foreach net [dict keys $sides($channel)] { incr channels_of($net) }
}

# A channel's tracks run from the bottom up in the order of where their stubs come from, so that
# stubs stay short: a net whose pins all come from below lies lowest, one whose pins all come from
# above highest; the wide nets and those strapped to another channel lie outermost on their side.
proc nets_of {channel} {
    global sides channels_of wide_nets
    set order {}
    dict for {net list} $sides($channel) {
        set key [expr {double([tcl::mathop::+ {*}$list]) / [llength $list]}]
        if {$net in $wide_nets || ($channels_of($net) > 1 && $net ne "VSS")} {
            set key [expr {$key + ($key < 0 ? -0.5 : 0.5)}]
        }
        lappend order [list $key $net]
    }
    return [lmap pair [lsort -real -index 0 [lsort -dictionary -index 1 $order]] {lindex $pair 1}]
}

# ---- the pnp array: 5 x 5, centred under RNL0 ----
# Q1 in the centre, Q2 the eight around it (common centroid), Q3 the ring's top middle on the axis,
# and 15 dummies in the rest of the ring
set x_c [expr {$x_r1 + $r1_half - $pitch}]
set array_x [expr {$x_c - 2 * $qpitch - 670}]
set array_y 0
for {set r 0} {$r < 5} {incr r} {
    for {set c 0} {$c < 5} {incr c} {
        box [expr {$array_x + $c * $qpitch}] [expr {$array_y + $r * $qpitch}] \
            [expr {$array_x + $c * $qpitch}] [expr {$array_y + $r * $qpitch}]
        magic::gencell sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40 q${r}_${c}
    }
}
set array_top [expr {$array_y + 4 * $qpitch + $qcell}]
proc emitter {r c} {
    global array_x array_y qpitch
    return [list [expr {$array_x + $c * $qpitch + 670}] [expr {$array_y + $r * $qpitch + 670}]]
}
# base to collector in every cell, and emitter too in the dummies, all in li
for {set r 0} {$r < 5} {incr r} {
    for {set c 0} {$c < 5} {incr c} {
        set x0 [expr {$array_x + $c * $qpitch}]
        set y0 [expr {$array_y + $r * $qpitch}]
        rect locali [expr {$x0 + 640}] [expr {$y0 + 1132}] [expr {$x0 + 700}] [expr {$y0 + 1314}]
        if {($r == 0 || $r == 4 || $c == 0 || $c == 4) && !($r == 4 && $c == 2)} {
            rect locali [expr {$x0 + 640}] [expr {$y0 + 1000}] [expr {$x0 + 700}] [expr {$y0 + 1151}]
        }
    }
}
# VSS: a metal1 grid over the collector rings, round the array and between all its cells, so
# symmetric about Q1, with a contact on each side of every ring
set grid [list 76]
for {set k 0} {$k < 4} {incr k} { lappend grid [expr {$k * $qpitch + 1314}] }
lappend grid [expr {4 * $qpitch + 1264}]
set ring_end [expr {4 * $qpitch + 1314}]
foreach g $grid {
    rect metal1 [expr {$array_x + $g - 50}] [expr {$array_y + 26}] [expr {$array_x + $g + 50}] [expr {$array_y + $ring_end}]
    rect metal1 [expr {$array_x + 26}] [expr {$array_y + $g - 50}] [expr {$array_x + $ring_end}] [expr {$array_y + $g + 50}]
    for {set k 0} {$k < 5} {incr k} {
        set m [expr {$k * $qpitch + 670}]
        square viali [expr {$array_x + $g}] [expr {$array_y + $m}] 17
        square viali [expr {$array_x + $m}] [expr {$array_y + $g}] 17
    }
}
# up to VSS's track from the grid's two top corners
foreach x [list [lindex $grid 0] [lindex $grid end]] {
    pin VSS Q [expr {$array_x + $x}] [expr {$array_y + [lindex $grid end]}] m1
}
# Q1 and Q2: 3 x 3 cuts to metal2 on every emitter; Q2's rows 1 and 3 in metal2, joined by metal3
# down columns 1 and 3, all as wide as C
foreach r {1 2 3} {
    foreach c {1 2 3} { via_at via1 {*}[emitter $r $c] 3 }
    foreach c {1 3} { via_at via2 {*}[emitter $r $c] 3 }
}
foreach r {1 3} {
    lassign [emitter $r 1] x0 y
    lassign [emitter $r 3] x1
    rect metal2 $x0 [expr {$y - $wide / 2}] $x1 [expr {$y + $wide / 2}]
}
foreach c {1 3} {
    lassign [emitter 1 $c] x y0
    lassign [emitter 3 $c] x y1
    rect metal3 [expr {$x - $wide / 2}] $y0 [expr {$x + $wide / 2}] $y1
}
# A and C drop straight from R4AL and R1, a pitch either side of the axis: A in metal3 to Q1's row,
# then metal2 to its emitter; C in metal3 onto Q2's row 3
lassign [emitter 2 2] x y
via_at via2 [expr {$x - $pitch}] $y 3
rect metal2 [expr {$x - $pitch}] [expr {$y - $wide / 2}] $x [expr {$y + $wide / 2}]
pin A Q [expr {$x - $pitch}] $y m3
lassign [emitter 3 2] x y
via_at via2 [expr {$x + $pitch}] $y 3
pin C Q [expr {$x + $pitch}] $y m3
# E3 leaves Q3 half a pitch right of the axis, between A and C, clear of RNL0's stub on the axis
lassign [emitter 4 2] x y
via_at via1 [expr {$x + $pitch / 2}] $y
via_at via2 [expr {$x + $pitch / 2}] $y
pin E3 Q [expr {$x + $pitch / 2}] $y m3

# rows are placed after their channels are sized
set gap 400
set y [expr {$array_top + $gap}]

array set track_y {}
array set span {}
foreach channel $channels {
    set nets [nets_of $channel]
    foreach net $nets {
        set slot [expr {$net in $wide_nets ? 2 * $track + 100 : $track}]
        set track_y($channel,$net) [expr {$y + $slot / 2}]
        incr y $slot
    }
    set y [expr {$y + $gap}]
    if {$channel eq "G"} { break }
    set name [lindex {H S G} [lsearch {Q H S} $channel]]
    # the row sits on this height; find its tallest unit
    set x $first($name)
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

# ---- channels: a metal2 track a net, stubs from the pins, metal3 straps between channels ----
# every vertical run of metal3 is kept, so that two nets never share a column
set m3 {}
proc free_column {net x y0 y1} {
    global m3 pitch
    foreach step {0 1 -1 2 -2 3 -3} {
        set at [expr {$x + $step * $pitch}]
        set free 1
        foreach run $m3 {
            lassign $run other ox oy0 oy1
            if {$other ne $net && abs($ox - $at) < 400 && $y0 < $oy1 + 200 && $oy0 < $y1 + 200} { set free 0 }
        }
        if {$free} { return $at }
    }
    error "no free column for the strap of $net near $x"
}
foreach key [lsort [array names pins]] {
    lassign [split $key ,] channel net
    set ty $track_y($key)
    set w [width $net]
    set xs {}
    foreach point $pins($key) {
        lassign $point x y layer
        lappend xs $x
        set layer [expr {$layer eq "m1" ? "metal1" : "metal3"}]
        rect $layer [expr {$x - $w / 2}] $y [expr {$x + $w / 2}] $ty
        if {$layer eq "metal3"} { lappend m3 [list $net $x [expr {min($y, $ty)}] [expr {max($y, $ty)}]] }
        via_at [expr {$layer eq "metal1" ? "via1" : "via2"}] $x $ty [cuts $net]
    }
    set span($key) $xs
    lappend strap_tracks($net) $key
}
# A net with tracks in two channels is strapped beside its units: half a pitch towards R1 from its
# unit in row H when it crosses that row (TA31, SB31, B), on its unit's column when it crosses only
# the string (GA, GB), midway between its units for TB, a pitch further out if that column is
# taken. VSS is strapped at the right edge.
set right 0
foreach name {H S G} { set right [expr {max($right, $row_right($name))}] }
foreach net [lsort -dictionary [array names strap_tracks]] {
    set keys $strap_tracks($net)
    if {[llength $keys] < 2} { continue }
    if {$net eq "VSS"} {
        set x [expr {$right + $pitch}]
    } elseif {[info exists pins(Q,$net)]} {
        set x [lindex $pins(Q,$net) 0 0]
        set x [expr {$x + ($x < $x_r1 ? 1 : -1) * $pitch / 2}]
    } else {
        set xs {}
        foreach key $keys { lappend xs {*}$span($key) }
        set x [expr {round(([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0)}]
    }
    set ys {}
    foreach key $keys { lappend ys $track_y($key) }
    set y0 [tcl::mathfunc::min {*}$ys]
    set y1 [tcl::mathfunc::max {*}$ys]
    set x [free_column $net $x $y0 $y1]
    foreach key $keys {
        lappend span($key) $x
        via_at via2 $x $track_y($key) [cuts $net]
    }
    set w [width $net]
    rect metal3 [expr {$x - $w / 2}] $y0 [expr {$x + $w / 2}] $y1
    lappend m3 [list $net $x $y0 $y1]
    puts "strap $net: x [expr {$x - $x_r1}] from R1's left edge"
}
foreach key [array names span] {
    lassign [split $key ,] channel net
    set w [width $net]
    set ty $track_y($key)
    rect metal2 [expr {[tcl::mathfunc::min {*}$span($key)] - $w / 2}] [expr {$ty - $w / 2}] \
        [expr {[tcl::mathfunc::max {*}$span($key)] + $w / 2}] [expr {$ty + $w / 2}]
}

# ---- ports, labelled on their metal in the schematic's order ----
proc track_label {net} {
    global span track_y wire channels
    foreach channel $channels {
        if {[info exists span($channel,$net)]} {
            set x0 [tcl::mathfunc::min {*}$span($channel,$net)]
            set ty $track_y($channel,$net)
            box $x0 [expr {$ty - $wire / 2}] [expr {$x0 + $wire}] [expr {$ty + $wire / 2}]
            label $net FreeSans 0.2um 0 0 0 c metal2
            return
        }
    }
    error "no metal for net $net"
}
set ports [list VTOP VSS]
for {set n 0} {$n < $codes} {incr n} { lappend ports TA$n }
lappend ports TB A B E3 X3
foreach net $ports {
    if {$net eq "VSS"} {
        # on the array's grid, where the collector rings meet it
        set vx [expr {$array_x + [lindex $grid 0]}]
        set vy [expr {$array_y + [lindex $grid end]}]
        box [expr {$vx - 50}] [expr {$vy - 50}] [expr {$vx + 50}] [expr {$vy + 50}]
        label VSS FreeSans 0.2um 0 0 0 c metal1
    } else {
        track_label $net
    }
    port make
}
# the inner nets named too, so that an extraction reads as the schematic
foreach key [lsort [array names span]] {
    set net [lindex [split $key ,] 1]
    if {$net ni $ports && ![info exists named($net)]} {
        set named($net) 1
        track_label $net
    }
}

select top cell
save ptat_core
gds write ptat_core.gds
puts "ptat_core: [box values]"
quit -noprompt
