# ----------------------------------------------------------------------------
# fvf_integrator.tcl   Magic layout of the FVF integrator core
# ----------------------------------------------------------------------------

# sizes and counts (um)
set ib_units     4
set ib_w         1
set ib_l         20
set m7_units     2
set m7_w         1
set m7_l         20
set m2_units     3
set m2_series    2
set m3_units     1
set m3_series    2
set mirror_w     1
set mirror_l     20
set m1_w         8
set m1_l         1
set mc3_w        8
set mc3_l        1
set cap_units    2
set cap_side     22.5

# pitches (um)
set row_gap      1.5
set track_pitch  0.9

# output
set out          build/layout

# ----------------------------------------------------------------------------
# drawing helpers
# ----------------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc via {type x y} {
    array set size {via1 {0.26 0.4 metal1 metal2} via2 {0.32 0.56 metal2 metal3} \
                    via3 {0.34 0.66 metal3 metal4}}
    lassign $size($type) cut pad below above
    set c [expr {$cut / 2.0}]
    set p [expr {$pad / 2.0}]
    rect $below [expr {$x - $p}] [expr {$y - $p}] [expr {$x + $p}] [expr {$y + $p}]
    rect $above [expr {$x - $p}] [expr {$y - $p}] [expr {$x + $p}] [expr {$y + $p}]
    rect $type  [expr {$x - $c}] [expr {$y - $c}] [expr {$x + $c}] [expr {$y + $c}]
}

proc place {device name x y args} {
    box values 0 0 1um 1um
    set scale [expr {[lindex [box values] 2] * 1.0}]
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [expr {$x - ($x2 - $x1) / $scale / 2.0}]um [expr {$y - ($y2 - $y1) / $scale / 2.0}]um
    select clear
}

proc mos {device name x y w l} {
    place $device $name $x $y w $w l $l nf 1 guard 0
}

# tap strip along x, with contacts down to metal1
proc tap {kind x1 x2 y} {
    rect ${kind}subdiff $x1 [expr {$y - 0.4}] $x2 [expr {$y + 0.4}]
    rect ${kind}sc   [expr {$x1 + 0.3}] [expr {$y - 0.085}] [expr {$x2 - 0.3}] [expr {$y + 0.085}]
    rect locali      [expr {$x1 + 0.2}] [expr {$y - 0.2}]   [expr {$x2 - 0.2}] [expr {$y + 0.2}]
    rect mcon        [expr {$x1 + 0.3}] [expr {$y - 0.085}] [expr {$x2 - 0.3}] [expr {$y + 0.085}]
    rect metal1      [expr {$x1 + 0.2}] [expr {$y - 0.2}]   [expr {$x2 - 0.2}] [expr {$y + 0.2}]
}

proc pin {name layer x y index} {
    box values [expr {$x - 0.1}]um [expr {$y - 0.1}]um [expr {$x + 0.1}]um [expr {$y + 0.1}]um
    label $name c $layer
    port make $index
}

# Source, drain and gate metal of a dummy are joined, so it drops out of LVS.
proc tie_dummy {x y w l gate_out} {
    set in  [expr {$l / 2.0 - 0.1}]
    set sd  [expr {$l / 2.0 + 0.26}]
    set top [expr {$w / 2.0 + $gate_out}]
    rect metal1 [expr {$x - $sd}] [expr {$y - $top}] [expr {$x - $in}] [expr {$y + $top}]
    rect metal1 [expr {$x + $in}] [expr {$y - $top}] [expr {$x + $sd}] [expr {$y + $top}]
}

# n_few copies of few spread evenly among n_many copies of many
proc spread {many few n_many n_few} {
    set total [expr {$n_many + $n_few}]
    set placed 0
    set order {}
    for {set i 0} {$i < $total} {incr i} {
        if {$placed < $n_few && ($i + 0.5) * $n_few >= ($placed + 0.5) * $total} {
            lappend order $few
            incr placed
        } else {
            lappend order $many
        }
    }
    return $order
}

# stub from a source or drain column (side -1 left, +1 right) out to x_end
proc stub {x y l side x_end} {
    set edge [expr {$x + $side * ($l / 2.0 + 0.145)}]
    rect metal1 [expr {min($edge, $x_end - 0.2)}] [expr {$y - 0.2}] \
                [expr {max($edge, $x_end + 0.2)}] [expr {$y + 0.2}]
}

# ----------------------------------------------------------------------------
# cell
# ----------------------------------------------------------------------------

load fvf_integrator -silent
drc off
snap internal

# ----------------------------------------------------------------------------
# M2 and M3 array, common centroid in y
# ----------------------------------------------------------------------------

# array geometry
set half     [expr {max($mirror_l, $ib_l, $m7_l) / 2.0}]
set n_pitch  [expr {$mirror_w + $row_gap}]
set bus_y    -2.5
set m2_pairs [expr {$m2_units * $m2_series / 2}]
set m3_pairs [expr {$m3_units * $m3_series / 2}]
set n_pairs  [expr {$m2_pairs + $m3_pairs}]
set n_rows   [expr {2 * $n_pairs + 2}]
set n_top    [expr {$n_rows * $n_pitch}]
set tap_row  [expr {$n_rows / 2 * $n_pitch}]

# The upper half is raised by one pitch for a substrate tap across the middle,
# because the far rows were more than 15 um from a tap (LU.2).
proc row_y {row} {
    global n_rows n_pitch
    expr {($row < $n_rows / 2 ? $row : $row + 1) * $n_pitch}
}

# Each string is cut into pairs of neighbours in series. A pair's first device
# sits in the lower half and its second in the mirrored row of the upper half,
# so every string has its centroid at the middle of the array. The M3 pairs
# take the rows nearest the middle, with their x3 device in the upper half,
# which leaves room beside the array for M1 level with the lowest x row and
# MC3 level with the highest x3 row.
set next(M2) 0
set next(M3) 0
set pair_index 0
foreach kind [concat [lrepeat $m2_pairs M2] [lrepeat $m3_pairs M3]] {
    set units  [set [string tolower $kind]_units]
    set series [set [string tolower $kind]_series]
    set string [expr {$next($kind) % $units}]
    set first  [expr {2 * ($next($kind) / $units)}]
    incr next($kind)
    incr pair_index
    set prefix $kind[format %c [expr {65 + $string}]]
    set drain  [expr {$kind eq "M2" ? "x" : "x3"}]
    set pair_rows [list $pair_index [expr {$n_rows - 1 - $pair_index}]]
    if {$kind eq "M3"} {
        set pair_rows [lreverse $pair_rows]
    }
    foreach position {0 1} row $pair_rows {
        # Device k of a string runs from node k-1 to node k; its upper node is
        # on the right for odd k, so each inner node has both ends on one side.
        set k [expr {$first + $position + 1}]
        set upper [expr {$k == 1 ? $drain : "${prefix}_[expr {$k - 1}]"}]
        set lower [expr {$k == $series ? "vss" : "${prefix}_$k"}]
        if {$k % 2} {
            set side($row) [list $lower $upper]
        } else {
            set side($row) [list $upper $lower]
        }
        set device($row) $prefix$k
    }
}
set side([expr {$n_rows - 1}]) {{} vss}

# terminal rows of every net, left and right
foreach row [array names side] {
    foreach net $side($row) edge {left right} {
        if {$net ne ""} {
            lappend rows($edge,$net) [row_y $row]
        }
    }
}

# Tracks are metal2 columns and stubs metal1 rows. Nets whose spans do not
# overlap share a column; the shortest spans take the inner columns.
foreach edge {left right} {
    set spans {}
    foreach key [array names rows $edge,*] {
        set net [lindex [split $key ,] 1]
        set ys [lsort -real $rows($key)]
        set lo [expr {$net eq "vss" ? $bus_y : [lindex $ys 0]}]
        set hi [lindex $ys end]
        lappend spans [list $net $lo $hi]
    }
    set columns {}
    foreach span [lsort -command {apply {{a b} {
            expr {([lindex $a 2] - [lindex $a 1]) < ([lindex $b 2] - [lindex $b 1]) ? -1 : 1}}}} $spans] {
        lassign $span net lo hi
        set index 0
        foreach used $columns {
            set free 1
            foreach other $used {
                if {$lo <= [lindex $other 1] + 1.0 && $hi >= [lindex $other 0] - 1.0} { set free 0 }
            }
            if {$free} { break }
            incr index
        }
        if {$index == [llength $columns]} { lappend columns {} }
        lset columns $index [concat [lindex $columns $index] [list [list $lo $hi]]]
        set track($edge,$net) [list $index $lo $hi]
    }
    set n_columns($edge) [llength $columns]
}

set track_in   [expr {$half + 1.0}]
set track_out  [expr {$half + 2.0}]
set right_edge [expr {$track_in + ($n_columns(right) - 1) * $track_pitch}]
set m1_x       [expr {$right_edge + 2.5}]
set drive_x    [expr {$m1_x + 1.5}]
set y_x        [expr {$m1_x + 3.0}]
set bar_x      [expr {$m1_x + 5.3}]
set edge_left  [expr {-$track_in - $n_columns(left) * $track_pitch - 1.0}]
set cap_plate  [expr {$cap_side + 0.4}]
set gate_top   [expr {$mirror_w / 2.0 + 0.275}]

# devices, stubs and gate vias
mos nfet_01v8_lvt MD0 0 0 $mirror_w $mirror_l
tie_dummy 0 0 $mirror_w $mirror_l 0.39
mos nfet_01v8_lvt MD1 0 $n_top $mirror_w $mirror_l
tie_dummy 0 $n_top $mirror_w $mirror_l 0.39
for {set row 1} {$row < $n_rows - 1} {incr row} {
    set y [row_y $row]
    mos nfet_01v8_lvt $device($row) 0 $y $mirror_w $mirror_l
    via via1 0 [expr {$y + $gate_top}]
}
foreach key [array names track] {
    lassign [split $key ,] edge net
    lassign $track($key) index lo hi
    set sign [expr {$edge eq "left" ? -1 : 1}]
    set x [expr {$sign * ($track_in + $index * $track_pitch)}]
    set column($edge,$net) $x
    rect metal2 [expr {$x - 0.2}] [expr {$lo - 0.2}] [expr {$x + 0.2}] [expr {$hi + 0.2}]
    foreach y $rows($key) {
        stub 0 $y $mirror_l $sign $x
        via via1 $x $y
    }
    if {$net eq "vss"} { via via1 $x $bus_y }
}

# a_gate line
rect metal2 -0.2 [expr {$bus_y - 1.0}] 0.2 [expr {$n_top - $n_pitch + $gate_top + 0.2}]

# substrate taps, tied to the dummies
tap p $edge_left [expr {$bar_x + 3.0 + $cap_plate + 0.5}] $bus_y
tap p [expr {-$half - 0.4}] [expr {$half + 0.4}] [expr {$n_top + $mirror_w / 2.0 + 1.1}]
tap p [expr {-$half - 0.4}] [expr {$half + 0.4}] $tap_row
rect metal1 [expr {$half}] [expr {$tap_row - 0.2}] $column(right,vss) [expr {$tap_row + 0.2}]
via via1 $column(right,vss) $tap_row
set sd [expr {$mirror_l / 2.0 + 0.26}]
rect metal1 [expr {-$sd}] $bus_y [expr {-$sd + 0.36}] 0
rect metal1 [expr {$sd - 0.36}] $n_top $sd [expr {$n_top + $mirror_w / 2.0 + 1.1}]

# ----------------------------------------------------------------------------
# M1 and MC3 beside the array
# ----------------------------------------------------------------------------

# M1 sits level with the lowest x row and MC3 with the highest x3 row, and
# the source stub of that row runs on under the outer tracks.
set m1_y  [lindex [lsort -real $rows(right,x)] 0]
set mc3_y [lindex [lsort -real $rows(right,x3)] end]
if {$mc3_y - $m1_y < ($m1_w + $mc3_w) / 2.0 + 1.5} {
    error "MC3 row at $mc3_y um is too close above M1 at $m1_y um"
}
mos nfet_01v8_lvt M1  $m1_x $m1_y  $m1_w  $m1_l
mos nfet_01v8_lvt MC3 $m1_x $mc3_y $mc3_w $mc3_l
stub 0 $m1_y  $mirror_l 1 [expr {$m1_x - $m1_l / 2.0 - 0.145}]
stub 0 $mc3_y $mirror_l 1 [expr {$m1_x - $mc3_l / 2.0 - 0.145}]

# vgg between the two gates
set vgg_lo [expr {$m1_y + $m1_w / 2.0 + 0.275}]
set vgg_hi [expr {$mc3_y - $mc3_w / 2.0 - 0.275}]
via via1 $m1_x $vgg_lo
via via1 $m1_x $vgg_hi
rect metal2 [expr {$m1_x - 0.2}] $vgg_lo [expr {$m1_x + 0.2}] $vgg_hi

# a_drive from the M1 drain up past the array
set p_w        [expr {max($ib_w, $m7_w)}]
set p_pitch    [expr {$p_w + $row_gap}]
set p_rows     [expr {$ib_units + $m7_units + 2}]
set p_base     [expr {$n_top + $mirror_w / 2.0 + 7.0}]
set p_top      [expr {$p_base + ($p_rows - 1) * $p_pitch}]
set drive_turn [expr {$p_base - $p_pitch / 2.0 - 2.2}]
stub $m1_x $m1_y $m1_l 1 $drive_x
via via1 $drive_x $m1_y
rect metal2 [expr {$drive_x - 0.2}] [expr {$m1_y - 0.2}] [expr {$drive_x + 0.2}] [expr {$drive_turn + 0.2}]
rect metal2 [expr {$track_out - 0.2}] [expr {$drive_turn - 0.2}] [expr {$drive_x + 0.2}] [expr {$drive_turn + 0.2}]

# ----------------------------------------------------------------------------
# IB and M7 row, common centroid in y
# ----------------------------------------------------------------------------

# Half of each device kind is spread evenly over the lower half and mirrored
# into the upper half. An odd device sits in the middle.
set lower_half [spread IB M7 [expr {$ib_units / 2}] [expr {$m7_units / 2}]]
set middle {}
if {$ib_units % 2} { lappend middle IB }
if {$m7_units % 2} { lappend middle M7 }
set order [concat $lower_half $middle [lreverse $lower_half]]

set p_gate [expr {$p_w / 2.0 + 0.32}]
mos pfet_01v8_lvt MPD0 0 $p_base $ib_w $ib_l
tie_dummy 0 $p_base $ib_w $ib_l 0.435
mos pfet_01v8_lvt MPD1 0 $p_top $ib_w $ib_l
tie_dummy 0 $p_top $ib_w $ib_l 0.435
foreach y [list $p_base $p_top] {
    stub 0 $y $ib_l -1 [expr {-$track_in}]
    via via1 [expr {-$track_in}] $y
}

set count(IB) 0
set count(M7) 0
set y_rows {}
set drive_rows {}
set row 0
foreach kind $order {
    incr row
    incr count($kind)
    set y [expr {$p_base + $row * $p_pitch}]
    if {$kind eq "IB"} {
        set w $ib_w
        set l $ib_l
        set name MIB$count(IB)
    } else {
        set w $m7_w
        set l $m7_l
        set name M7[format %c [expr {64 + $count(M7)}]]
    }
    mos pfet_01v8_lvt $name 0 $y $w $l
    stub 0 $y $l -1 [expr {-$track_in}]
    via via1 [expr {-$track_in}] $y
    via via1 0 [expr {$y + $w / 2.0 + 0.32}]
    if {$kind eq "IB"} {
        stub 0 $y $l 1 $track_out
        via via1 $track_out $y
        lappend drive_rows $y
    } else {
        stub 0 $y $l 1 $track_in
        via via1 $track_in $y
        lappend y_rows $y
    }
}

# vdd, a_drive, y and vpb lines
rect metal2 [expr {-$track_in - 0.2}] [expr {$p_base - 0.2}] [expr {-$track_in + 0.2}] [expr {$p_top + 0.2}]
rect metal2 [expr {$track_out - 0.2}] [expr {$drive_turn - 0.2}] [expr {$track_out + 0.2}] [expr {[lindex $drive_rows end] + 0.2}]
set y_lo [lindex $y_rows 0]
set y_hi [lindex $y_rows end]
set y_route [expr {($y_lo + $y_hi) / 2.0}]
rect metal2 [expr {$track_in - 0.2}] [expr {$y_lo - 0.2}] [expr {$track_in + 0.2}] [expr {$y_hi + 0.2}]
rect metal2 -0.2 [expr {$p_base + $p_pitch + $p_gate - 0.2}] 0.2 [expr {$p_top + 3.0}]

# well and its taps, tied to the dummies
set tap_lo [expr {$p_base - $p_w / 2.0 - 1.3}]
set tap_hi [expr {$p_top + $p_w / 2.0 + 1.3}]
set well_x [expr {$half + 0.8}]
rect nwell [expr {-$well_x}] [expr {$tap_lo - 0.9}] $well_x [expr {$tap_hi + 0.9}]
tap n [expr {-$half - 0.4}] [expr {$half + 0.4}] $tap_lo
tap n [expr {-$half - 0.4}] [expr {$half + 0.4}] $tap_hi
set sd [expr {$ib_l / 2.0 + 0.26}]
rect metal1 [expr {-$sd}] $tap_lo [expr {-$sd + 0.36}] $p_base
rect metal1 [expr {-$sd}] $p_top  [expr {-$sd + 0.36}] $tap_hi

# ----------------------------------------------------------------------------
# integrating capacitor and y
# ----------------------------------------------------------------------------

# Units are stacked in y. Top plates (y) are joined on metal4 at their left,
# bottom plates (vss) on metal3 and taken down to the tap strip.
set cap_x [expr {$bar_x + 2.5 + $cap_plate / 2.0 + 0.2}]
set cap_ys {}
for {set i 0} {$i < $cap_units} {incr i} {
    set cy [expr {$cap_plate / 2.0 + $i * ($cap_plate + 1.2)}]
    place cap_mim_m3_1 C[expr {$i + 1}] $cap_x $cy w $cap_side l $cap_side nx 1 ny 1
    lappend cap_ys $cy
    rect metal4 [expr {$bar_x - 0.5}] [expr {$cy - 1.0}] [expr {$cap_x - $cap_side / 2.0 + 1.0}] [expr {$cy + 1.0}]
    if {$i > 0} {
        rect metal3 [expr {$cap_x - 8}] [expr {$cy - $cap_plate / 2.0 - 1.3}] [expr {$cap_x + 8}] [expr {$cy - $cap_plate / 2.0 + 0.1}]
    }
}
set bar_hi [expr {max([lindex $cap_ys end] + 1.0, $y_route + 0.4)}]
rect metal4 [expr {$bar_x - 0.5}] [expr {[lindex $cap_ys 0] - 1.0}] [expr {$bar_x + 0.5}] $bar_hi

rect metal3 [expr {$cap_x - 8}] [expr {$bus_y - 0.5}] [expr {$cap_x + 8}] 0.1
for {set x [expr {$cap_x - 6}]} {$x <= $cap_x + 6} {set x [expr {$x + 3}]} {
    via via2 $x $bus_y
    via via1 [expr {$x + 1.2}] $bus_y
    rect metal2 [expr {$x - 0.28}] [expr {$bus_y - 0.28}] [expr {$x + 1.4}] [expr {$bus_y + 0.28}]
}

# y from the MC3 drain and the M7 row to the top plates
stub $m1_x $mc3_y $mc3_l 1 $y_x
via via1 $y_x $mc3_y
rect metal2 [expr {$y_x - 0.2}] [expr {$mc3_y - 0.2}] [expr {$y_x + 0.2}] [expr {$y_route + 0.2}]
via via2 $y_x $y_route
via via2 $track_in $y_route
rect metal3 [expr {$track_in - 0.3}] [expr {$y_route - 0.3}] [expr {$bar_x + 0.3}] [expr {$y_route + 0.3}]
via via3 $bar_x $y_route

# ----------------------------------------------------------------------------
# ports
# ----------------------------------------------------------------------------

pin vdd     metal2 [expr {-$track_in}] $p_top                  1
pin vss     metal1 [expr {$edge_left + 1.0}] $bus_y            2
pin x       metal2 $column(right,x) $m1_y                     3
pin a_drive metal2 $drive_x $drive_turn                        4
pin a_gate  metal2 0 [expr {$bus_y - 0.8}]                     5
pin vgg     metal2 $m1_x [expr {($vgg_lo + $vgg_hi) / 2.0}]    6
pin vpb     metal2 0 [expr {$p_top + 2.8}]                     7
pin y       metal3 [expr {$bar_x - 1.0}] $y_route              8

select top cell
file mkdir $out
gds write $out/fvf_integrator.gds
quit -noprompt
