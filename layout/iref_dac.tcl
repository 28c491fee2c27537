# ----------------------------------------------------------------------------
# iref_dac.tcl   Magic layout of the feedback DAC and its return plate
# ----------------------------------------------------------------------------

# sizes (um)
set unit_w       1
set unit_l       20
set cff_side     10.5
set cg_side      16
set cr_side      5

# pitches and places (um)
set unit_pitch   2.5
set stack_b_x    0
set stack_a_x    23
set stack_base   20.7
set row_y        0
set row_tap_y    5.6
set bit_y        -3.2
set bit_b_y      -4.6
set tail_y       2.6
set line_base    7.2
set line_pitch   0.9
set channel_left -14.0
set cap_right    -18.5
set row_left     -9.5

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

proc place {device name x y flip args} {
    box values 0 0 1um 1um
    set scale [expr {[lindex [box values] 2] * 1.0}]
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$args
    select cell $name
    if {$flip} { sideways }
    lassign [box values] x1 y1 x2 y2
    move to [expr {$x - ($x2 - $x1) / $scale / 2.0}]um [expr {$y - ($y2 - $y1) / $scale / 2.0}]um
    select clear
}

proc mos {device name x y w l} {
    place $device $name $x $y 0 w $w l $l nf 1 guard 0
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

# stub from a source or drain column (side -1 left, +1 right) out to x_end
proc stub {x y l side x_end} {
    set edge [expr {$x + $side * ($l / 2.0 + 0.145)}]
    rect metal1 [expr {min($edge, $x_end - 0.2)}] [expr {$y - 0.2}] \
                [expr {max($edge, $x_end + 0.2)}] [expr {$y + 0.2}]
}

# metal1 link between the same side of two unit rows
proc jumper {x y1 y2 l side} {
    set xj [expr {$x + $side * ($l / 2.0 + 0.6)}]
    stub $x $y1 $l $side $xj
    stub $x $y2 $l $side $xj
    rect metal1 [expr {$xj - 0.2}] [expr {$y1 - 0.2}] [expr {$xj + 0.2}] [expr {$y2 + 0.2}]
}

# Gate contact moved clear of the source and drain vias, up (+1) or down (-1).
# The unused strip on the other side is widened to the least metal1 area.
proc gate_via {x y w side} {
    set strip [expr {$y + $side * ($w / 2.0 + 0.3)}]
    set end   [expr {$y + $side * ($w / 2.0 + 0.8)}]
    set far1  [expr {$y - $side * ($w / 2.0 + 0.16)}]
    set far2  [expr {$y - $side * ($w / 2.0 + 0.435)}]
    rect metal1 [expr {$x - 0.115}] [expr {min($strip, $end)}] [expr {$x + 0.115}] [expr {max($strip, $end)}]
    rect metal1 [expr {$x - 0.2}] [expr {min($far1, $far2)}] [expr {$x + 0.2}] [expr {max($far1, $far2)}]
    via via1 $x $end
    return $end
}

# gate joined to the right-hand column
proc diode {x y w l} {
    rect metal1 [expr {$x + $l / 2.0 - 0.3}] [expr {$y + $w / 2.0 - 0.3}] \
                [expr {$x + $l / 2.0 + 0.26}] [expr {$y + $w / 2.0 + 0.39}]
}

# Vertical metal2 runs are recorded, so that two nets that would touch stop
# the script instead of passing on to LVS as a short.
proc drop {net x y1 y2} {
    global drops
    set lo [expr {min($y1, $y2)}]
    set hi [expr {max($y1, $y2)}]
    foreach other $drops {
        lassign $other net_o x_o lo_o hi_o
        if {$net_o ne $net && abs($x - $x_o) < 0.62 && $lo < $hi_o + 0.4 && $hi > $lo_o - 0.4} {
            error "metal2 of $net at $x um meets $net_o at $x_o um"
        }
    }
    lappend drops [list $net $x $lo $hi]
    rect metal2 [expr {$x - 0.2}] [expr {$lo - 0.2}] [expr {$x + 0.2}] [expr {$hi + 0.2}]
}

# a point where a net meets its metal3 line
proc on_line {net x} {
    global line_points
    lappend line_points($net) $x
}

# MIM flipped so that its top plate faces right on metal4; the bottom plate
# is met on metal3 at its right edge
proc cap {name side x_right y} {
    set cx [expr {$x_right - $side / 2.0 - 0.93}]
    place cap_mim_m3_1 $name $cx $y 1 w $side l $side nx 1 ny 1
    return [list $cx [expr {$cx + $side / 2.0 + 0.535}] $x_right]
}

# ----------------------------------------------------------------------------
# cell
# ----------------------------------------------------------------------------

load iref_dac -silent
drc off
snap internal
set drops {}

# Channel lines between the device row and the unit stacks, lowest first.
# The lines that the stacks reach from above sit at the top. Every femtofarad
# on tail adds about 0.1 fC to the charge of each DAC transition, so tail has
# a short line of its own just over the row instead.
set line_order {plate level replica vpc vss level_gate dump source vdd}
set index 0
foreach net $line_order {
    set line_y($net) [expr {$line_base + $index * $line_pitch}]
    incr index
}
set line_y(tail) $tail_y

# ----------------------------------------------------------------------------
# unit stacks on vpb
# ----------------------------------------------------------------------------

set half      [expr {$unit_l / 2.0}]
set gate_up   [expr {$unit_w / 2.0 + 0.32}]
set b_vdd     [expr {$stack_b_x - $half - 1.0}]
set b_dump    [expr {$b_vdd - 0.9}]
set b_level   [expr {$b_vdd - 1.8}]
set a_vdd     [expr {$stack_a_x - $half - 1.0}]
set a_source  [expr {$stack_a_x + $half + 1.0}]
set b_rows    10
set tap_lo    [expr {$stack_base - 2.3}]
set tap_hi    [expr {$stack_base + ($b_rows - 1) * $unit_pitch + 2.3}]
set vpb_y     [expr {$tap_hi + 1.8}]

# Keep-alive and return-level strings share one stack. Each string starts
# at vdd on the left and alternates sides, so its last drain is on the left.
set b_rows_list {
    {DB0   dummy}
    {MK1   vdd    keep1}
    {MK2   keep2  keep1}
    {MK3   keep2  keep3}
    {MK4   dump   keep3}
    {MQ1   vdd    feed1}
    {MQ2   feed2  feed1}
    {MQ3   feed2  feed3}
    {MQ4   level_gate feed3}
    {DB1   dummy}
}
set left_track [dict create vdd $b_vdd dump $b_dump level_gate $b_level]
set row 0
foreach entry $b_rows_list {
    lassign $entry name left right
    set y [expr {$stack_base + $row * $unit_pitch}]
    set b_y($row) $y
    mos pfet_01v8_lvt $name $stack_b_x $y $unit_w $unit_l
    if {$left eq "dummy"} {
        tie_dummy $stack_b_x $y $unit_w $unit_l 0.435
        set left vdd
    } else {
        via via1 $stack_b_x [expr {$y + $gate_up}]
    }
    if {[dict exists $left_track $left]} {
        stub $stack_b_x $y $unit_l -1 [dict get $left_track $left]
        via via1 [dict get $left_track $left] $y
    }
    incr row
}
foreach {first side} {1 1 2 -1 3 1 5 1 6 -1 7 1} {
    jumper $stack_b_x $b_y($first) $b_y([expr {$first + 1}]) $unit_l $side
}
drop vdd        $b_vdd   $line_y(vdd)        $tap_hi
drop dump       $b_dump  $line_y(dump)       $b_y(4)
drop level_gate $b_level $line_y(level_gate) $b_y(8)
on_line vdd $b_vdd
on_line dump $b_dump
on_line level_gate $b_level
rect metal2 [expr {$stack_b_x - 0.2}] [expr {$b_y(1) + $gate_up - 0.2}] [expr {$stack_b_x + 0.2}] $vpb_y

# The DAC units sit in a stack of their own, level with the middle of the
# strings, with a dummy at each end.
set row 0
foreach name {DA0 MU1 MU2 MU3 MU4 DA1} {
    set y [expr {$stack_base + ($row + 2) * $unit_pitch}]
    mos pfet_01v8_lvt $name $stack_a_x $y $unit_w $unit_l
    stub $stack_a_x $y $unit_l -1 $a_vdd
    via via1 $a_vdd $y
    if {[string match D* $name]} {
        tie_dummy $stack_a_x $y $unit_w $unit_l 0.435
    } else {
        via via1 $stack_a_x [expr {$y + $gate_up}]
        stub $stack_a_x $y $unit_l 1 $a_source
        via via1 $a_source $y
        set a_top $y
        if {$name eq "MU1"} { set a_first $y }
    }
    incr row
}
drop vdd    $a_vdd    $line_y(vdd)    $tap_hi
drop source $a_source $line_y(source) $a_top
on_line vdd $a_vdd
on_line source $a_source
rect metal2 [expr {$stack_a_x - 0.2}] [expr {$a_first + $gate_up - 0.2}] [expr {$stack_a_x + 0.2}] $vpb_y

# vpb bar over the stacks
via via2 $stack_b_x $vpb_y
via via2 $stack_a_x $vpb_y
rect metal3 [expr {$stack_b_x - 0.3}] [expr {$vpb_y - 0.3}] [expr {$stack_a_x + 0.3}] [expr {$vpb_y + 0.3}]

# well and its taps, tied to the vdd tracks
set tap_x1 [expr {$b_vdd - 0.6}]
set tap_x2 [expr {$stack_a_x + $half + 0.4}]
rect nwell [expr {$tap_x1 - 0.4}] [expr {$tap_lo - 0.9}] [expr {$tap_x2 + 0.4}] [expr {$tap_hi + 0.9}]
tap n $tap_x1 $tap_x2 $tap_lo
tap n $tap_x1 $tap_x2 $tap_hi
foreach x [list $b_vdd $a_vdd] {
    via via1 $x $tap_lo
    via via1 $x $tap_hi
}

# ----------------------------------------------------------------------------
# device row
# ----------------------------------------------------------------------------

# name, device, w, l, left net, right net, gate net, gate side, well.
# A gate on a diode is joined to the right column. Short devices take their
# gate down to bit, so that the gate and column vias never meet. bit_b runs
# under the row on metal3, clear of the tail columns of MSD.
set devices {
    {MB  nfet_01v8     2    4    vss        level      replica    up   p}
    {ME  nfet_01v8     1    4    vss        replica    diode      -    p}
    {MR  nfet_01v8_lvt 1    1    replica    level_gate diode      -    p}
    {MF  nfet_01v8_lvt 2    1    level      vdd        level_gate up   p}
    {MP  pfet_01v8_lvt 1    0.35 level      plate      bit        down level}
    {MN  nfet_01v8_lvt 0.42 0.5  plate      vss        bit        down p}
    {MD  nfet_01v8_lvt 8    1    vss        dump       diode      -    p}
    {MCT nfet_01v8_lvt 1.2  2.1  vss        vss        tail       up   p}
    {MSD pfet_01v8_lvt 1    2    dump       tail       bit_b      under vdd}
    {MC  pfet_01v8_lvt 2    2    tail       source     vpc        up   vdd}
    {MSX pfet_01v8_lvt 2    0.5  tail       x          bit        down vdd}
}

set x $row_left
set last_well ""
set bit_xs {}
foreach entry $devices {
    lassign $entry name device w l left right gate side well
    set reach [expr {$l / 2.0 + 0.45}]
    if {$last_well ne ""} {
        set x [expr {$x + ($well eq $last_well ? 1.4 : 2.5)}]
    }
    set xc [expr {$x + $reach}]
    set x  [expr {$xc + $reach}]
    set last_well $well
    mos $device $name $xc $row_y $w $l
    set device_x($name) $xc
    set device_reach($name) $reach

    foreach net [list $left $right] sign {-1 1} {
        set xs [expr {$xc + $sign * ($l / 2.0 + 0.145)}]
        if {$net eq "x"} {
            set x_port [expr {$xs + 2.0}]
            stub $xc $row_y $l 1 $x_port
            continue
        }
        via via1 $xs $row_y
        if {$net eq "vss"} {
            drop vss $xs $row_y $row_tap_y
            via via1 $xs $row_tap_y
        } else {
            drop $net $xs $row_y $line_y($net)
            on_line $net $xs
        }
    }

    switch $side {
        up {
            set y_gate [gate_via $xc $row_y $w 1]
            drop $gate $xc $y_gate $line_y($gate)
            on_line $gate $xc
        }
        down {
            set y_gate [gate_via $xc $row_y $w -1]
            drop bit $xc $y_gate $bit_y
            lappend bit_xs $xc
        }
        under {
            set y_gate [gate_via $xc $row_y $w -1]
            set y_turn [expr {$y_gate - 1.0}]
            drop bit_b $xc $y_gate $y_turn
            via via2 $xc $y_turn
            rect metal3 [expr {$xc - 0.3}] [expr {$bit_b_y - 0.3}] [expr {$xc + 0.3}] $y_turn
            set bit_b_x $xc
        }
        - {
            diode $xc $row_y $w $l
        }
    }
}
set row_right $x

# bit under the row
set bit_x1 [lindex $bit_xs 0]
set bit_x2 [lindex $bit_xs end]
rect metal2 [expr {$bit_x1 - 0.2}] [expr {$bit_y - 0.2}] [expr {$bit_x2 + 0.2}] [expr {$bit_y + 0.2}]

# wells and taps over the row; the vdd strip runs on past MSX to its tie
foreach {well first last extra} {p MB MF 0.3  level MP MP 0  p MN MCT 0.3  vdd MSD MSX 0.9} {
    set x1 [expr {$device_x($first) - $device_reach($first) - ($well eq "p" ? $extra : 0)}]
    set x2 [expr {$device_x($last) + $device_reach($last) + $extra}]
    if {$well eq "p"} {
        tap p $x1 $x2 $row_tap_y
    } else {
        rect nwell [expr {$x1 - 0.9}] -1.8 [expr {$x2 + 0.9}] [expr {$row_tap_y + 0.9}]
        tap n $x1 $x2 $row_tap_y
    }
}

# The level well is tied by MP's level column, which passes the strip. The
# vss strips reach the vss line through MB's and MN's columns, and the vdd
# well through a run of its own past MSX.
via via1 [expr {$device_x(MP) - 0.35 / 2.0 - 0.145}] $row_tap_y
foreach name {MB MN} sign {-1 1} {
    set l [expr {$name eq "MB" ? 4 : 0.5}]
    set xs [expr {$device_x($name) + $sign * ($l / 2.0 + 0.145)}]
    drop vss $xs $row_tap_y $line_y(vss)
    on_line vss $xs
}
set vdd_tie [expr {$device_x(MSX) + 1.0}]
via via1 $vdd_tie $row_tap_y
drop vdd $vdd_tie $row_tap_y $line_y(vdd)
on_line vdd $vdd_tie

# ----------------------------------------------------------------------------
# channel lines
# ----------------------------------------------------------------------------

set x_edge [expr {max($row_right, $a_source) + 2.0}]
on_line vpc $x_edge
foreach net {plate vss} { on_line $net [expr {$channel_left - ($net eq "plate" ? 1.0 : 2.0)}] }
foreach net {level level_gate} { on_line $net $channel_left }

# Line ends that turn towards a capacitor or a port carry no via.
foreach net [concat $line_order tail] {
    set xs [lsort -real $line_points($net)]
    set y $line_y($net)
    rect metal3 [expr {[lindex $xs 0] - 0.3}] [expr {$y - 0.15}] [expr {[lindex $xs end] + 0.3}] [expr {$y + 0.15}]
    foreach xv $xs {
        if {$xv < $channel_left - 0.5 || $xv == $x_edge} { continue }
        if {$xv == $channel_left} {
            via via3 $xv $y
        } else {
            via via2 $xv $y
        }
    }
}

# bit_b under the row
rect metal3 [expr {$bit_b_x - 0.3}] [expr {$bit_b_y - 0.3}] [expr {$x_edge + 0.3}] [expr {$bit_b_y + 0.3}]

# ----------------------------------------------------------------------------
# capacitors
# ----------------------------------------------------------------------------

set cr_y  [expr {$line_y(vss) - 0.7}]
set cg_y  [expr {$cr_y + $cr_side / 2.0 + 0.2 + 1.6 + $cg_side / 2.0 + 0.2}]
set cff_y [expr {$line_y(plate) - 1.5 - $cff_side / 2.0 - 0.2}]
lassign [cap CR  $cr_side  $cap_right $cr_y]  cr_x  cr_top  cr_m3
lassign [cap CG  $cg_side  $cap_right $cg_y]  cg_x  cg_top  cg_m3
lassign [cap CFF $cff_side $cap_right $cff_y] cff_x cff_top cff_m3

# plate on metal3 down to CFF
set plate_x [expr {$channel_left - 1.0}]
rect metal3 [expr {$plate_x - 0.3}] [expr {$cff_y - 0.3}] [expr {$plate_x + 0.3}] [expr {$line_y(plate) + 0.15}]
rect metal3 [expr {$cff_m3 - 0.5}] [expr {$cff_y - 0.3}] [expr {$plate_x + 0.3}] [expr {$cff_y + 0.3}]

# vss on metal3 to the bottom plates of CR and CG
set vss_x  [expr {$channel_left - 2.0}]
set cg_vss [expr {$cg_y - 2.0}]
rect metal3 [expr {$cr_m3 - 0.5}] [expr {$line_y(vss) - 0.15}] [expr {$vss_x + 0.3}] [expr {$line_y(vss) + 0.15}]
rect metal3 [expr {$vss_x - 0.3}] [expr {$line_y(vss) - 0.15}] [expr {$vss_x + 0.3}] [expr {$cg_vss + 0.3}]
rect metal3 [expr {$cg_m3 - 0.5}] [expr {$cg_vss - 0.3}] [expr {$vss_x + 0.3}] [expr {$cg_vss + 0.3}]

# level and level_gate on metal4 to the top plates of CR and CG
set level_x [expr {$channel_left - 4.0}]
set gate_x  [expr {$channel_left - 3.0}]
foreach {net jog y_cap x_plate} [list level $level_x $cr_y $cr_top level_gate $gate_x $cg_y $cg_top] {
    set y $line_y($net)
    rect metal4 [expr {$jog - 0.2}] [expr {$y - 0.2}] [expr {$channel_left + 0.2}] [expr {$y + 0.2}]
    rect metal4 [expr {$jog - 0.2}] [expr {$y - 0.2}] [expr {$jog + 0.2}] [expr {$y_cap + 0.2}]
    rect metal4 [expr {$x_plate - 1.0}] [expr {$y_cap - 0.2}] [expr {$jog + 0.2}] [expr {$y_cap + 0.2}]
}

# ----------------------------------------------------------------------------
# ports
# ----------------------------------------------------------------------------

pin vdd   metal1 [expr {($b_vdd + $a_vdd) / 2.0}] $tap_hi                 1
pin vss   metal1 [expr {$device_x(ME)}] $row_tap_y                        2
pin vpb   metal3 [expr {($stack_b_x + $stack_a_x) / 2.0}] $vpb_y          3
pin vpc   metal3 [expr {$x_edge - 0.2}] $line_y(vpc)                      4
pin bit   metal2 [expr {($bit_x1 + $bit_x2) / 2.0}] $bit_y                5
pin bit_b metal3 [expr {$x_edge - 0.2}] $bit_b_y                          6
pin x     metal1 $x_port $row_y                                           7
pin a     metal4 [expr {$cff_x - 1.0}] $cff_y                             8

select top cell
file mkdir $out
gds write $out/iref_dac.gds
quit -noprompt
