# ----------------------------------------------------------------------------
# input_stage.tcl   Magic layout of the input select and resistor
# ----------------------------------------------------------------------------

# sizes and counts (um)
set rin_units    8
set rin_w        1
set rin_l        152.7
set rt_units     8
set rt_series    4
set rt_w         0.35
set rt_l         570
set pass_n_w     8
set pass_n_l     0.15
set pass_p_w     4
set pass_p_l     0.35
set inv_w        0.42
set inv_l        0.5
set tap_sw_w     0.42
set tap_sw_l     1

# pitches (um)
set strip_gap    0.48
set array_gap    4.0
set line_pitch   2.0
set gate_pitch   1.2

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
    array set size {via1 {0.26 0.4 metal1 metal2} via2 {0.32 0.56 metal2 metal3}}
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

proc tap {kind x1 x2 y} {
    rect ${kind}subdiff $x1 [expr {$y - 0.4}] $x2 [expr {$y + 0.4}]
    rect ${kind}sc   [expr {$x1 + 0.3}] [expr {$y - 0.085}] [expr {$x2 - 0.3}] [expr {$y + 0.085}]
    rect locali      [expr {$x1 + 0.2}] [expr {$y - 0.2}]   [expr {$x2 - 0.2}] [expr {$y + 0.2}]
    rect mcon        [expr {$x1 + 0.3}] [expr {$y - 0.085}] [expr {$x2 - 0.3}] [expr {$y + 0.085}]
    rect metal1      [expr {$x1 + 0.2}] [expr {$y - 0.2}]   [expr {$x2 - 0.2}] [expr {$y + 0.2}]
}

proc pin {name layer x y {index 0}} {
    box values [expr {$x - 0.1}]um [expr {$y - 0.1}]um [expr {$x + 0.1}]um [expr {$y + 0.1}]um
    label $name c $layer
    if {$index} { port make $index }
}

# source or drain column (side -1 left, +1 right)
proc column {x l side} {
    expr {$x + $side * ($l / 2.0 + 0.145)}
}

# stub from a source or drain column out to x_end
proc stub {x y l side x_end} {
    set edge [column $x $l $side]
    rect metal1 [expr {min($edge, $x_end - 0.2)}] [expr {$y - 0.2}] \
                [expr {max($edge, $x_end + 0.2)}] [expr {$y + 0.2}]
}

# source out to a metal1 line at x_line and along it to a tap strip
proc to_rail {x y l side x_line y_tap} {
    stub $x $y $l $side $x_line
    vline metal1 $x_line $y $y_tap 0.4
}

# Gate pads are lengthened away from the channel, because a via on the pad
# itself comes too close to the source and drain columns of a short device.
proc pad {x y_pad dir {half 0.145}} {
    rect metal1 [expr {$x - $half}] [expr {min($y_pad, $y_pad + $dir * 0.5)}] \
                [expr {$x + $half}] [expr {max($y_pad, $y_pad + $dir * 0.5)}]
}

# gate pad (dir +1 above the device, -1 below) by metal2 to a metal3 line
proc gate {x y_pad dir y_line {half 0.145}} {
    pad $x $y_pad $dir $half
    set y_via [expr {$y_pad + $dir * 0.5}]
    via via1 $x $y_via
    vline metal2 $x $y_via $y_line 0.4
    via via2 $x $y_line
}

proc hline {layer x1 x2 y width} {
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $width / 2.0}] [expr {max($x1, $x2)}] [expr {$y + $width / 2.0}]
}

proc vline {layer x y1 y2 width} {
    rect $layer [expr {$x - $width / 2.0}] [expr {min($y1, $y2)}] [expr {$x + $width / 2.0}] [expr {max($y1, $y2)}]
}

# One row of parallel strips from the kit's generator, centred on x_mid, with
# the lower end of the contact heads at y_base. Returns the strip centres.
# The generators come in fixed widths, so the 1.41 um one is used for other
# widths with its width limits opened.
proc strips {name w l count x_mid y_base} {
    global strip_gap
    set y [expr {$y_base + $l / 2.0 + 2.05}]
    if {$w == 0.35} {
        place res_high_po_0p35 $name $x_mid $y w $w l $l nx $count guard 0
    } else {
        place res_high_po_1p41 $name $x_mid $y w $w l $l nx $count guard 0 wmin $w wmax $w
    }
    set pitch [expr {$w + $strip_gap}]
    set xs {}
    for {set i 0} {$i < $count} {incr i} {
        lappend xs [expr {$x_mid + ($i - ($count - 1) / 2.0) * $pitch}]
    }
    return $xs
}

# centre of a strip's lower (end 0) or upper (end 1) contact head
proc head {y_base l end} {
    expr {$end ? $y_base + $l + 3.05 : $y_base + 1.05}
}

# Strips 1 to n of a row in series, a dummy at each end: strip k meets k + 1
# at the upper heads for odd k and at the lower heads for even k.
proc series {xs w l y_base} {
    set pad [expr {($w - 0.1) / 2.0}]
    set n [expr {[llength $xs] - 2}]
    for {set k 1} {$k < $n} {incr k} {
        set end [expr {$k % 2}]
        set y [head $y_base $l $end]
        rect metal1 [expr {[lindex $xs $k] - $pad}] [expr {$y - 0.9}] \
                    [expr {[lindex $xs [expr {$k + 1}]] + $pad}] [expr {$y + 0.9}]
    }
}

# a dummy strip with both heads tied by a metal2 line to the substrate taps
proc dummy {x l y_base y_tap y_top_tap} {
    via via1 $x [head $y_base $l 0]
    via via1 $x [head $y_base $l 1]
    via via1 $x $y_tap
    via via1 $x $y_top_tap
    vline metal2 $x $y_tap $y_top_tap 0.4
}

# ----------------------------------------------------------------------------
# cell
# ----------------------------------------------------------------------------

load input_stage -silent
drc off
snap internal

# rows in y: NMOS at 0, three gate lines, PMOS, the inner line, resistors
set rt_count  [expr {$rt_units * $rt_series}]
set rt_seg_l  [expr {double($rt_l) / $rt_series}]
set y_ptap    [expr {-$pass_n_w / 2.0 - 1.3}]
set y_tb_low  [expr {$pass_n_w / 2.0 + 1.6}]
set y_test    [expr {$y_tb_low + $gate_pitch}]
set y_tb_high [expr {$y_test + $gate_pitch}]
set y_p       [expr {$y_tb_high + 1.0 + $pass_p_w / 2.0 + 0.32}]
set y_ntap    [expr {$y_p + $pass_p_w / 2.0 + 1.3}]
set y_inner   [expr {$y_ntap + 2.0}]
set y_res     [expr {$y_inner + 1.6}]
set y_rin     [expr {$y_res + $rt_seg_l - $rin_l}]
set y_top_tap [expr {$y_res + $rt_seg_l + 5.6}]
set y_pin     [expr {$y_ptap - 1.5}]

# ----------------------------------------------------------------------------
# divider legs and input resistor
# ----------------------------------------------------------------------------

# Each is one row with a dummy strip at each end. The rows end level at the
# top, and the longer input resistor reaches down beside the pass gates.

set rt_pitch  [expr {$rt_w + $strip_gap}]
set rin_pitch [expr {$rin_w + $strip_gap}]
set rt_mid    [expr {($rt_count + 1) * $rt_pitch / 2.0}]
set rt_xs     [strips RT $rt_w $rt_seg_l [expr {$rt_count + 2}] $rt_mid $y_res]
set rin_mid   [expr {[lindex $rt_xs end] + $array_gap + ($rin_units + 1) * $rin_pitch / 2.0}]
set rin_xs    [strips RIN $rin_w $rin_l [expr {$rin_units + 2}] $rin_mid $y_rin]
series $rt_xs  $rt_w  $rt_seg_l $y_res
series $rin_xs $rin_w $rin_l    $y_rin

# Each leg is cut into segments in series, which LVS merges. The tap is the
# joint of the two middle strips.
set x_tap_top    [lindex $rt_xs 1]
set x_tap_bottom [lindex $rt_xs $rt_count]
set x_tap        [expr {([lindex $rt_xs [expr {$rt_count / 2}]] + [lindex $rt_xs [expr {$rt_count / 2 + 1}]]) / 2.0}]
set x_inner_res  [lindex $rin_xs 1]
set x_out        [lindex $rin_xs $rin_units]
set y_head       [head $y_res 0 0]
set y_rin_head   [head $y_rin 0 0]

# ----------------------------------------------------------------------------
# switches, inverter and pass gates
# ----------------------------------------------------------------------------

# x of each device and line
set x_mpt    [expr {[column $x_tap_top $tap_sw_l 1] + 1.0}]
set x_inv    [expr {$x_mpt + 3.0}]
set x_inv_d  [expr {[column $x_inv $inv_l 1] + 1.0}]
set x_gate2  [expr {$x_tap + $line_pitch / 2.0}]
set x_inner  [expr {$x_tap + $line_pitch}]
set x_gate1  [expr {$x_inner + $line_pitch / 2.0}]
set x_vin    [expr {$x_inner + $line_pitch}]
set x_mnt    [expr {[column $x_tap_bottom $tap_sw_l -1] - 1.0}]
set x_left   [expr {[lindex $rt_xs 0] - 1.0}]
set x_right  [expr {[lindex $rin_xs end] + 1.0}]

mos pfet_01v8     MPT  $x_mpt   $y_p $tap_sw_w $tap_sw_l
mos pfet_01v8     MPI  $x_inv   $y_p $inv_w    $inv_l
mos nfet_01v8     MNI  $x_inv   0    $inv_w    $inv_l
mos pfet_01v8_lvt MPG2 $x_gate2 $y_p $pass_p_w $pass_p_l
mos nfet_01v8_lvt MNG2 $x_gate2 0    $pass_n_w $pass_n_l
mos pfet_01v8_lvt MPG1 $x_gate1 $y_p $pass_p_w $pass_p_l
mos nfet_01v8_lvt MNG1 $x_gate1 0    $pass_n_w $pass_n_l
mos nfet_01v8     MNT  $x_mnt   0    $tap_sw_w $tap_sw_l

# gate pads
set p_pad_small [expr {$y_p - $tap_sw_w / 2.0 - 0.32}]
set p_pad_pass  [expr {$y_p - $pass_p_w / 2.0 - 0.32}]
set n_pad_small [expr {$tap_sw_w / 2.0 + 0.275}]
set n_pad_pass  [expr {$pass_n_w / 2.0 + 0.275}]

# test in the middle, test_b either side of it, so that the stubs of each
# pass gate reach their lines without crossing
hline metal3 $x_left $x_mnt   $y_test    0.6
hline metal3 $x_mpt  $x_gate2 $y_tb_high 0.6
hline metal3 $x_inv_d $x_gate1 $y_tb_low 0.6
gate $x_mpt   $p_pad_small -1 $y_tb_high 0.2
gate $x_inv   $p_pad_small -1 $y_test    0.2
gate $x_inv   $n_pad_small 1  $y_test    0.2
gate $x_gate2 $p_pad_pass  -1 $y_tb_high
gate $x_gate2 $n_pad_pass  1  $y_test
gate $x_gate1 $p_pad_pass  -1 $y_test
gate $x_gate1 $n_pad_pass  1  $y_tb_low
gate $x_mnt   $n_pad_small 1  $y_test    0.2

# the unused pads of the pass gates, lengthened to the least metal1 area
foreach x [list $x_gate2 $x_gate1] {
    pad $x [expr {2 * $y_p - $p_pad_pass}] 1
    pad $x [expr {-$n_pad_pass}] -1
}

# inverter output onto both test_b lines
stub $x_inv $y_p $inv_l 1 $x_inv_d
stub $x_inv 0    $inv_l 1 $x_inv_d
via via1 $x_inv_d $y_p
via via1 $x_inv_d 0
vline metal2 $x_inv_d 0 $y_p 0.4
via via2 $x_inv_d $y_tb_low
via via2 $x_inv_d $y_tb_high

# sources to the rails
set x_vdd [expr {([column $x_mpt $tap_sw_l 1] + [column $x_inv $inv_l -1]) / 2.0}]
to_rail $x_mpt $y_p $tap_sw_l 1  $x_vdd $y_ntap
to_rail $x_inv $y_p $inv_l    -1 $x_vdd $y_ntap
to_rail $x_inv 0    $inv_l    -1 [expr {[column $x_inv $inv_l -1] - 0.8}] $y_ptap
to_rail $x_mnt 0    $tap_sw_l -1 [expr {[column $x_mnt $tap_sw_l -1] - 0.8}] $y_ptap

# divider ends and tap
foreach {x_device y l side x_line} [list \
        $x_mpt   $y_p $tap_sw_l  -1 $x_tap_top \
        $x_mnt   0    $tap_sw_l  1  $x_tap_bottom \
        $x_gate2 $y_p $pass_p_l  -1 $x_tap \
        $x_gate2 0    $pass_n_l  -1 $x_tap] {
    stub $x_device $y $l $side $x_line
    via via1 $x_line $y
}
foreach x_line [list $x_tap_top $x_tap $x_tap_bottom] y_end [list $y_p 0 0] {
    via via1 $x_line $y_head
    vline metal2 $x_line $y_end $y_head 0.4
}

# inner and vin lines beside the pass gates
foreach {x_device l side x_line} [list \
        $x_gate2 $pass_p_l 1  $x_inner \
        $x_gate1 $pass_p_l -1 $x_inner \
        $x_gate1 $pass_p_l 1  $x_vin] {
    stub $x_device $y_p $l $side $x_line
    via via1 $x_line $y_p
}
foreach {x_device l side x_line} [list \
        $x_gate2 $pass_n_l 1  $x_inner \
        $x_gate1 $pass_n_l -1 $x_inner \
        $x_gate1 $pass_n_l 1  $x_vin] {
    stub $x_device 0 $l $side $x_line
    via via1 $x_line 0
}
vline metal2 $x_vin $y_pin $y_p 0.4

# inner across to the first resistor strip, clear of the gate lines
vline metal2 $x_inner -0.2 $y_inner 0.4
via via2 $x_inner $y_inner
hline metal3 $x_inner $x_inner_res $y_inner 0.6
via via2 $x_inner_res $y_inner
vline metal2 $x_inner_res $y_inner $y_rin_head 0.4
via via1 $x_inner_res $y_rin_head

# ----------------------------------------------------------------------------
# well, substrate and dummies
# ----------------------------------------------------------------------------

set well_x1 [expr {$x_mpt - 1.6}]
set well_x2 [expr {$x_vin + 1.0}]
rect nwell $well_x1 [expr {$p_pad_pass - 0.5}] $well_x2 [expr {$y_ntap + 0.9}]
tap n [expr {$well_x1 + 0.4}] [expr {$well_x2 - 0.4}] $y_ntap
tap p $x_left $x_right $y_ptap
tap p $x_left $x_right $y_top_tap

foreach x [list [lindex $rt_xs 0] [lindex $rt_xs end]] {
    dummy $x $rt_seg_l $y_res $y_ptap $y_top_tap
}
foreach x [list [lindex $rin_xs 0] [lindex $rin_xs end]] {
    dummy $x $rin_l $y_rin $y_ptap $y_top_tap
}

# ----------------------------------------------------------------------------
# ports
# ----------------------------------------------------------------------------

# x stays on the last strip's own head, away from the gate lines.
rect metal1 [expr {$x_out - 0.3}] [expr {$y_rin_head - 0.3}] [expr {$x_out + 0.3}] [expr {$y_rin_head + 0.3}]

pin vdd  metal1 [expr {$well_x1 + 1.0}] $y_ntap 1
pin vss  metal1 [expr {$x_left + 2.0}]  $y_ptap 2
pin vin  metal2 $x_vin [expr {$y_pin + 0.2}]    3
pin test metal3 [expr {$x_left + 0.3}]  $y_test 4
pin x    metal1 $x_out $y_rin_head              5

# inner nets named for probes
pin inner  metal2 $x_inner [expr {$y_inner - 1.0}]
pin test_b metal3 [expr {($x_inv_d + $x_gate1) / 2.0}] $y_tb_low
pin tap    metal2 $x_tap [expr {$y_head - 2.0}]

select top cell
file mkdir $out
gds write $out/input_stage.gds
quit -noprompt
