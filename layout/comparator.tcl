# ----------------------------------------------------------------------------
# comparator.tcl   Magic layout of the StrongARM comparator
# ----------------------------------------------------------------------------

# finger width (um); every pair device is two fingers of half its width
set finger_w     0.5

# pitches and gaps (um)
set diff_gap     0.42
set track_pitch  0.75
set track_first  0.5
set rail_gap     0.7
set twist_outer  1.15
set twist_inner  0.4
set split_gap    1.0
set riser_set    1.95
set riser_drain  2.75
set riser_clk    3.55

# output
set out          build/layout

# ----------------------------------------------------------------------------
# device rows
# ----------------------------------------------------------------------------

# The layout is an exact mirror image about x = 0 in which every net of the
# p side maps onto its n-side partner. On an earlier extraction 1 fF of
# imbalance moved the trip point by 7 mV on a latch node and by 14 mV on a
# drain node, against decisions at 1 mV.
array set partner {
    inp inn  inn inp  drain_p drain_n  drain_n drain_p
    set_n reset_n  reset_n set_n  q qb  qb q
}

proc partner {net} {
    global partner
    expr {[info exists partner($net)] ? $partner($net) : $net}
}

# Left half of each row, outer end first; the right half is its mirror with
# every net swapped for its partner, so the pairs alternate (M1 M2 M1 M2).
# name  mirror  device  W  L  outer  inner  gate; a gate of "-" marks a dummy
set row_input {
    M3A  M3B  nfet_01v8      0.5   0.15  vss      tail     clk
    DL1  DL2  nfet_01v8_lvt  0.5   0.5   vss      vss      -
    M1A  M2B  nfet_01v8_lvt  0.5   0.5   drain_p  tail     inp
    M2A  M1B  nfet_01v8_lvt  0.5   0.5   drain_n  tail     inn
}
set row_latch {
    DN1  DN2  nfet_01v8      0.5   0.15  vss      vss      -
    M4A  M5B  nfet_01v8      0.5   0.15  drain_p  set_n    reset_n
    M5A  M4B  nfet_01v8      0.5   0.15  drain_n  reset_n  set_n
}
set row_pmos {
    DP1  DP4  pfet_01v8      0.42  0.15  vdd      vdd      -
    M10  M11  pfet_01v8      0.42  0.15  vdd      drain_p  clk
    M8   M9   pfet_01v8      0.42  0.15  vdd      set_n    clk
    DP2  DP3  pfet_01v8      0.5   0.15  vdd      vdd      -
    M6A  M7B  pfet_01v8      0.5   0.15  vdd      set_n    reset_n
    M7A  M6B  pfet_01v8      0.5   0.15  reset_n  vdd      set_n
}

# Gap between the two middle devices of each row. The twists sit in it, so
# that no stub runs under the one jumper and not under its mirror image.
set centre_input 3.0
set centre_latch 3.0
set centre_pmos  3.0

# ----------------------------------------------------------------------------
# channels
# ----------------------------------------------------------------------------

# Metal2 tracks, listed outward from the row where the channel starts: net on
# the left half, and the gap at x = 0 (0 for a net that is its own partner,
# which runs full width). The right half carries the partner. The two nets of
# a pair cross at x = 0 in twists, one on metal3 and the other on metal4. Each
# pair takes three tracks between two alike neighbours, with a twist on either
# side of the middle one and the metal3 net swapped between them, so both nets
# see the same layers.
set outer  $twist_outer
set inner  $twist_inner
set split  $split_gap
set channel_bottom [list vss 0  inp $outer  inn $inner  inp $outer  vss 0  clk 0]
set channel_shared [list tail 0  vss 0  drain_p $outer  drain_n $inner  drain_p $outer  vss 0 \
                         set_n $outer  reset_n $inner  set_n $outer  vss 0]
set channel_gate   [list vss 0  reset_n $outer  set_n $inner  reset_n $outer  vss 0  clk 0]
set channel_top    [list vss 0  set_n $outer  reset_n $inner  set_n $outer  vss 0  drain_p $split]

# twists: channel, track indices (outer, inner), net that takes metal3
set twists {
    channel_bottom  1  2  inp
    channel_bottom  3  2  inn
    channel_shared  2  3  drain_p
    channel_shared  4  3  drain_n
    channel_shared  6  7  set_n
    channel_shared  8  7  reset_n
    channel_gate    1  2  reset_n
    channel_gate    3  2  set_n
    channel_top     1  2  set_n
    channel_top     3  2  reset_n
}

# ----------------------------------------------------------------------------
# drawing helpers
# ----------------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# contact with its lower and upper pads, each as wide as x by y
proc contact {type lower lower_x lower_y upper upper_x upper_y cut x y} {
    rect $lower [expr {$x - $lower_x / 2.0}] [expr {$y - $lower_y / 2.0}] \
                [expr {$x + $lower_x / 2.0}] [expr {$y + $lower_y / 2.0}]
    rect $upper [expr {$x - $upper_x / 2.0}] [expr {$y - $upper_y / 2.0}] \
                [expr {$x + $upper_x / 2.0}] [expr {$y + $upper_y / 2.0}]
    rect $type  [expr {$x - $cut / 2.0}] [expr {$y - $cut / 2.0}] \
                [expr {$x + $cut / 2.0}] [expr {$y + $cut / 2.0}]
}

proc via1 {x y} { contact via1 metal1 0.26 0.32 metal2 0.32 0.26 0.26 $x $y }
proc via2 {x y} { contact via2 metal2 0.40 0.30 metal3 0.40 0.40 0.28 $x $y }
proc via3 {x y} { contact via3 metal3 0.50 0.50 metal4 0.40 0.40 0.32 $x $y }
proc mcon {x y} {
    rect metal1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
    rect mcon   [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

proc stub {x y1 y2} {
    rect metal1 [expr {$x - 0.115}] [expr {min($y1, $y2)}] [expr {$x + 0.115}] [expr {max($y1, $y2)}]
}

proc wire {layer x1 y1 x2 y2} {
    rect $layer [expr {min($x1, $x2) - 0.15}] [expr {min($y1, $y2) - 0.15}] \
                [expr {max($x1, $x2) + 0.15}] [expr {max($y1, $y2) + 0.15}]
}

proc track {y x1 x2} {
    rect metal2 $x1 [expr {$y - 0.13}] $x2 [expr {$y + 0.13}]
}

# gate contact pad of the generator's devices, from the diffusion edge (um)
proc gate_pad {device} {
    expr {[string match n* $device] ? {0.16 0.39} : {0.205 0.435}}
}

# Devices are placed by the centre of their diffusion, with the gate contact
# up (side 1) or down (side -1). The generator centres its bounding box
# instead, which reaches further out on the gate contact's side, so the centre
# is found from the far end: the poly end cap of an NMOS, the well edge of a
# PMOS.
proc mos {device name x y w l side} {
    box values 0 0 1um 1um
    set scale [expr {[lindex [box values] 2] * 1.0}]
    box values 0 0 0 0
    set far_end [expr {[string match n* $device] ? 0.13 : 0.31}]
    magic::gencell sky130::sky130_fd_pr__$device $name w $w l $l nf 1 guard 0 \
        topc [expr {$side > 0}] botc [expr {$side < 0}]
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set width  [expr {($x2 - $x1) / $scale}]
    set height [expr {($y2 - $y1) / $scale}]
    set below  [expr {$side > 0 ? $w / 2.0 + $far_end : $height - $w / 2.0 - $far_end}]
    move to [expr {$x - $width / 2.0}]um [expr {$y - $below}]um
    select clear
}

# Source, drain and gate of a dummy are joined over its gate contact.
proc tie_dummy {device x y w l side} {
    lassign [gate_pad $device] pad_near pad_far
    set inner [expr {$l / 2.0 + 0.03}]
    set outer [expr {$l / 2.0 + 0.26}]
    set far   [expr {$side * ($w / 2.0 + $pad_far)}]
    set near  [expr {$side * ($w / 2.0 + $pad_near)}]
    rect metal1 [expr {$x - $outer}] [expr {$y + min(0, $far)}] [expr {$x - $inner}] [expr {$y + max(0, $far)}]
    rect metal1 [expr {$x + $inner}] [expr {$y + min(0, $far)}] [expr {$x + $outer}] [expr {$y + max(0, $far)}]
    rect metal1 [expr {$x - $outer}] [expr {$y + min($near, $far)}] [expr {$x + $outer}] [expr {$y + max($near, $far)}]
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

# Whole row from its left half: name device W L x left right gate for each
# device, left to right, with x of the diffusion centre.
proc mirror_row {half centre gap} {
    set x [expr {-$centre / 2.0}]
    set previous 0
    set left {}
    set right {}
    foreach {name mirror device w l outer inner gate} [lreverse_entries $half 8] {
        set width [expr {$l / 2.0 + 0.29}]
        set x [expr {$x - $previous - ($previous > 0 ? $gap : 0) - $width}]
        set x [expr {round($x * 200) / 200.0}]
        set previous $width
        set left [concat [list $name $device $w $l $x $outer $inner $gate] $left]
        lappend right $mirror $device $w $l [expr {-$x}] \
            [partner $inner] [partner $outer] [partner $gate]
    }
    return [concat $left $right]
}

proc lreverse_entries {list size} {
    set out {}
    for {set i [expr {[llength $list] - $size}]} {$i >= 0} {incr i -$size} {
        lappend out {*}[lrange $list $i [expr {$i + $size - 1}]]
    }
    return $out
}

# y of every track in a channel, stepping away from y_row
proc place_channel {spec y_row direction} {
    global track_pitch track_first
    set i 0
    set placed {}
    foreach {net gap} $spec {
        lappend placed $net [expr {$y_row + $direction * ($track_first + $i * $track_pitch)}] $gap
        incr i
    }
    return $placed
}

# Tracks that a stub at x takes for net: every track of a full-width net
# (tail has two, which would otherwise float), or else the nearest that clears
# its gap. The vss tracks meet at the edge columns, so the nearest will do.
proc track_at {channel net x y_from} {
    set all {}
    set best {}
    foreach {left y gap} $channel {
        set here [expr {$x < 0 ? $left : [partner $left]}]
        if {$here eq $net && ($gap == 0 || abs($x) >= $gap + 0.16)} {
            lappend all $y
            if {$best eq "" || abs($y - $y_from) < abs($best - $y_from)} { set best $y }
        }
    }
    if {$best eq ""} { error "no track for $net at x = $x" }
    if {$net eq [partner $net] && $net ne "vss"} { return $all }
    return $best
}

# Each track runs only as far out as its outermost via, which keeps the
# drain and latch nodes light.
proc reach {x y} {
    global reach
    set key [format %.3f $y]
    if {![info exists reach($key)] || abs($x) > $reach($key)} { set reach($key) [expr {abs($x)}] }
}

# Stubs from the rows above and below can land on one track side by side;
# their via pads are then joined on metal1, as they are one net.
proc join_pads {x y} {
    global pads
    set key [format %.3f $y]
    foreach other [expr {[info exists pads($key)] ? $pads($key) : {}}] {
        if {$other * $x > 0 && abs($other - $x) > 0 && abs($other - $x) < 0.6} {
            rect metal1 [expr {min($x, $other)}] [expr {$y - 0.16}] [expr {max($x, $other)}] [expr {$y + 0.16}]
        }
    }
    lappend pads($key) $x
}

# stub from y_from to the farthest of its tracks, with a via on each
proc stub_to {x y_from ys} {
    set far [lindex $ys 0]
    foreach y $ys {
        if {abs($y - $y_from) > abs($far - $y_from)} { set far $y }
    }
    stub $x $y_from $far
    foreach y $ys {
        via1 $x $y
        reach $x $y
        join_pads $x $y
    }
}

# ----------------------------------------------------------------------------
# cell
# ----------------------------------------------------------------------------

load comparator -silent
drc off
snap internal
addpath $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag

# ----------------------------------------------------------------------------
# floor plan
# ----------------------------------------------------------------------------

# rows and channels from the bottom up
set half_w        [expr {$finger_w / 2.0}]
set input_y       0.0
set bottom_tracks [place_channel $channel_bottom [expr {$input_y - $half_w - 0.39}] -1]
set vss_y         [expr {[lindex $bottom_tracks end-1] - $rail_gap}]
set shared_tracks [place_channel $channel_shared [expr {$input_y + $half_w}] 1]
set latch_y       [expr {[lindex $shared_tracks end-1] + $track_first + $half_w}]
set gate_tracks   [place_channel $channel_gate [expr {$latch_y + $half_w + 0.39}] 1]
set pmos_y        [expr {[lindex $gate_tracks end-1] + $track_first + $half_w + 0.435}]
set top_tracks    [place_channel $channel_top [expr {$pmos_y + $half_w}] 1]
set vdd_y         [expr {[lindex $top_tracks end-1] + $rail_gap}]

# The input row has its gates down and the latch row its gates up, so the
# drains of M1 and M2 meet the sources of M4 and M5 on one group of tracks.
set rows [list \
    [mirror_row $row_input $centre_input $diff_gap] $input_y -1 $shared_tracks $bottom_tracks vss {} \
    [mirror_row $row_latch $centre_latch $diff_gap] $latch_y  1 $shared_tracks $gate_tracks   vss {} \
    [mirror_row $row_pmos  $centre_pmos  $diff_gap] $pmos_y  -1 $top_tracks    $gate_tracks   vdd $vdd_y]

set row_end 0
foreach {row y side terminals gates supply rail} $rows {
    set row_end [expr {max($row_end, abs([lindex $row 4]) + 0.85)}]
}
set column_x [expr {$row_end + 0.8}]
set block_x  [expr {$column_x + 0.5}]

# ----------------------------------------------------------------------------
# SR latch of two kit nand2 cells with a tap cell between them
# ----------------------------------------------------------------------------

# The row is flipped so that its VPWR rail faces the PMOS well. x1 sits left of
# the tap and x2 right, turned by 180 degrees, so the latch is a mirror image
# too. Pins A, B and Y are local interconnect about 1.2 um above VGND.
set cell_w   1.38
set tap_w    0.46
set cell_h   2.72
set pin_h    1.2
set rail_y   [expr {$vdd_y + 0.8}]
set vgnd_y   [expr {$rail_y + $cell_h}]
set pin_y    [expr {$vgnd_y - $pin_h}]
set q_y      [expr {$rail_y + 0.6}]
set qb_y     [expr {$rail_y + 1.05}]
set sr_y     [expr {$rail_y + 2.0}]
set left_x   [expr {-$tap_w / 2.0 - $cell_w}]

# getcell puts the corner of the cell's own box at the box given
foreach {cell name x orient} [list \
        sky130_fd_sc_hd__nand2_1       x1   $left_x                  v \
        sky130_fd_sc_hd__tapvpwrvgnd_1 tap  [expr {-$tap_w / 2.0}]   v \
        sky130_fd_sc_hd__nand2_1       x2   [expr {$tap_w / 2.0}]    180] {
    box values ${x}um ${rail_y}um ${x}um ${rail_y}um
    getcell $cell $orient
    identify $name
    select clear
}

# pin x in the unflipped nand2_1: B, Y, A
set pin_b 0.2625
set pin_o 0.685
set pin_a 1.1075
foreach {name sign} {x1 -1 x2 1} {
    set base [expr {$sign * ($tap_w / 2.0 + $cell_w)}]
    foreach pin {b o a} {
        set pin_x($name,$pin) [expr {$base - $sign * [set pin_$pin]}]
    }
}

# q from x1.Y to x2.A and qb from x2.Y to x1.A, both below the pins. Every
# pin stub of Y and A runs down to the lower track, so that the stubs of q and
# qb are mirror images and load set_n and reset_n alike.
foreach {net from to y} [list q x1,o x2,a $q_y qb x2,o x1,a $qb_y] {
    foreach end [list $from $to] {
        mcon $pin_x($end) $pin_y
        stub $pin_x($end) $pin_y [expr {$q_y - 0.16}]
        via1 $pin_x($end) $y
    }
    track $y [expr {min($pin_x($from), $pin_x($to)) - 0.16}] [expr {max($pin_x($from), $pin_x($to)) + 0.16}]
}

# set_n and reset_n reach pin B from above, by a stacked via from their risers
foreach {name sign} {x1 -1 x2 1} {
    mcon $pin_x($name,b) $pin_y
    stub $pin_x($name,b) $pin_y $sr_y
    via1 $pin_x($name,b) $sr_y
    via2 $pin_x($name,b) $sr_y
    rect metal3 [expr {min($pin_x($name,b), $sign * $riser_set) - 0.2}] [expr {$sr_y - 0.2}] \
                [expr {max($pin_x($name,b), $sign * $riser_set) + 0.2}] [expr {$sr_y + 0.2}]
}

# ----------------------------------------------------------------------------
# devices
# ----------------------------------------------------------------------------

# Each source or drain runs a metal1 stub to its track, or to the row's supply
# rail; each gate runs one to its track. A dummy goes to the supply's rail, or
# to a supply track where its row has no rail of its own.
foreach {row y side terminals gates supply rail} $rows {
    foreach {name device w l x left right gate} $row {
        mos $device $name $x $y $w $l $side
        set offset [expr {$l / 2.0 + 0.145}]
        set edge   [expr {$y - $side * $w / 2.0}]
        if {$gate eq "-"} {
            tie_dummy $device $x $y $w $l $side
            set sx [expr {$x + ($x < 0 ? -$offset : $offset)}]
            if {$rail ne ""} {
                stub $sx $edge $rail
            } else {
                stub_to $sx $edge [track_at $terminals $supply $sx $edge]
            }
            continue
        }
        foreach net [list $left $right] sign {-1 1} {
            set sx [expr {$x + $sign * $offset}]
            if {$net eq $supply && $rail ne ""} {
                stub $sx $edge $rail
            } else {
                stub_to $sx $edge [track_at $terminals $net $sx $edge]
            }
        }
        set pad [expr {$y + $side * ($w / 2.0 + [tcl::mathop::+ {*}[gate_pad $device]] / 2.0)}]
        stub_to $x $pad [track_at $gates $gate $x $pad]
    }
}

# ----------------------------------------------------------------------------
# twists
# ----------------------------------------------------------------------------

# A twist joins the left half of the outer-gap track (net a) to the right half
# of the inner-gap track, and the left half of the inner-gap track (net b) to
# the right half of the outer-gap track.
foreach {name outer_index inner_index upper} $twists {
    set channel [set [string map {channel_ ""} $name]_tracks]
    set y1 [lindex $channel [expr {3 * $outer_index + 1}]]
    set y2 [lindex $channel [expr {3 * $inner_index + 1}]]
    set a  [lindex $channel [expr {3 * $outer_index}]]
    foreach net [list $a [partner $a]] sign {1 -1} {
        set start [expr {-$sign * $twist_outer}]
        set end   [expr {$sign * $twist_inner}]
        reach $start $y1
        reach $end $y2
        if {$net eq $upper} {
            via2 $start $y1
            via2 $end $y2
            wire metal3 $start $y1 $end $y1
            wire metal3 $end $y1 $end $y2
        } else {
            foreach {point_x point_y} [list $start $y1 $end $y2] {
                via2 $point_x $point_y
                via3 $point_x $point_y
            }
            wire metal4 $start $y1 $end $y1
            wire metal4 $end $y1 $end $y2
        }
    }
}

# ----------------------------------------------------------------------------
# risers on metal3
# ----------------------------------------------------------------------------

# Each riser on the left has its partner's mirror image on the right. set_n
# and reset_n run on up to the jog to pin B of their nand2.
foreach {net x} [list set_n $riser_set drain_p $riser_drain clk $riser_clk] {
    set ys {}
    foreach channel [list $bottom_tracks $shared_tracks $gate_tracks $top_tracks] {
        foreach {left y gap} $channel {
            if {$left eq $net} { lappend ys $y }
        }
    }
    if {$net eq "set_n"} { lappend ys $sr_y }
    set ys [lsort -real $ys]
    foreach sign {-1 1} {
        foreach y $ys {
            if {$y != $sr_y} {
                via2 [expr {$sign * $x}] $y
                reach $x $y
            }
        }
        wire metal3 [expr {$sign * $x}] [lindex $ys 0] [expr {$sign * $x}] [lindex $ys end]
    }
}

# ----------------------------------------------------------------------------
# tracks
# ----------------------------------------------------------------------------

# vss tracks run on to the edge columns; every other track ends 0.3 um past
# its outermost via, and one with no via would float.
foreach channel [list $bottom_tracks $shared_tracks $gate_tracks $top_tracks] {
    foreach {net y gap} $channel {
        set key [format %.3f $y]
        if {$net eq "vss"} {
            track $y -$column_x $column_x
            continue
        }
        if {![info exists reach($key)]} { error "track of $net at y = $y has no via" }
        set end [expr {$reach($key) + 0.3}]
        set track_end($net,$key) $end
        if {$gap == 0} {
            track $y -$end $end
        } else {
            track $y -$end -$gap
            track $y $gap $end
        }
    }
}

# ----------------------------------------------------------------------------
# rails, taps and well
# ----------------------------------------------------------------------------

# vss: substrate tap under the bottom tracks, the nand2 VGND rail carried across
# the block on metal1, and a metal2 column at each edge between them
tap p -$block_x $block_x $vss_y
rect metal1 -$block_x [expr {$vgnd_y - 0.24}] $block_x [expr {$vgnd_y + 0.24}]
foreach sign {-1 1} {
    set x [expr {$sign * $column_x}]
    via1 $x $vss_y
    via1 $x $vgnd_y
    rect metal2 [expr {$x - 0.16}] $vss_y [expr {$x + 0.16}] $vgnd_y
}

# The latch row is more than 15 um from the bottom tap (LU.2), so a second
# substrate tap runs under the vss track between the drain and latch tracks.
# It stays on local interconnect across the stubs and comes up to metal only
# at its ends.
set tap_y [lindex $shared_tracks [expr {3 * 5 + 1}]]
rect psubdiff -$block_x [expr {$tap_y - 0.3}] $block_x [expr {$tap_y + 0.3}]
rect psc      [expr {-$block_x + 0.2}] [expr {$tap_y - 0.085}] [expr {$block_x - 0.2}] [expr {$tap_y + 0.085}]
rect locali   [expr {-$block_x + 0.1}] [expr {$tap_y - 0.15}] [expr {$block_x - 0.1}] [expr {$tap_y + 0.15}]
foreach sign {-1 1} {
    set x1 [expr {$sign * ($row_end + 0.1)}]
    set x2 [expr {$sign * ($block_x - 0.1)}]
    rect mcon   [expr {min($x1, $x2) + 0.1}] [expr {$tap_y - 0.085}] [expr {max($x1, $x2) - 0.1}] [expr {$tap_y + 0.085}]
    rect metal1 [expr {min($x1, $x2)}] [expr {$tap_y - 0.15}] [expr {max($x1, $x2)}] [expr {$tap_y + 0.15}]
    via1 [expr {$sign * ($row_end + 0.4)}] $tap_y
}

# vdd: well tap over the PMOS tracks, joined to the nand2 VPWR rail
set well_x [expr {$row_end + 0.4}]
tap n -$row_end $row_end $vdd_y
rect metal1 $left_x $vdd_y [expr {-$left_x}] $rail_y
rect nwell -$well_x [expr {$pmos_y - $half_w - 0.75}] $well_x $rail_y

# ----------------------------------------------------------------------------
# ports
# ----------------------------------------------------------------------------

set clk_y   [lindex $bottom_tracks [expr {[lsearch -exact $bottom_tracks clk] + 1}]]
set inp_y   [lindex $bottom_tracks [expr {[lsearch -exact $bottom_tracks inp] + 1}]]
set clk_end $track_end(clk,[format %.3f $clk_y])
set inp_end $track_end(inp,[format %.3f $inp_y])

pin vdd  metal1 [expr {-$row_end + 0.5}] $vdd_y        1
pin vss  metal1 [expr {-$block_x + 0.5}] $vss_y        2
pin clk  metal2 [expr {-$clk_end + 0.2}] $clk_y        3
pin inp  metal2 [expr {-$inp_end + 0.2}] $inp_y        4
pin inn  metal2 [expr {$inp_end - 0.2}]  $inp_y        5
pin q    metal2 0 $q_y                                 6
pin qb   metal2 0 $qb_y                                7

select top cell
file mkdir $out
gds write $out/comparator.gds
quit -noprompt
