# ----------------------------------------------------------------------------
# loden_ea.tcl  Magic layout of the error amplifier
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Device sizes
# ----------------------------------------------------------------------------
# M1 and M2 get four W 5 fingers each (W 20 nf 4) in one array with dummies.

set pair_w          5
set pair_l          4
set pair_nf         6
set pair_rows       2
set load_l          100
set load_segments   10
set degen_l         70
set degen_segments  6
set copy_w          2
set copy_l          2
set servo_w         2
set servo_l         4
set mirror_w        4
set mirror_l        2
set enable_pw       2
set enable_nw       1
set enable_l        0.5
set cap_w           10
set cap_l           20
set cap_nf          3
set cap_rows        2

# RS9 and RS10 (L 275) are four-finger snakes. Magic extracts each bend about
# 1.26 um short of the drawn centre line, so every finger is 69.7 um long to
# extract the full length.
set snake_l         69.7
set snake_fingers   4

# ----------------------------------------------------------------------------
# Geometry of the generated cells
# ----------------------------------------------------------------------------
# Offsets measured on the cells that the kit's generator draws.

set sd_width        0.29    ;# diffusion between two gates
set bar_n           0.275   ;# gate contact bar beyond the channel, nfet
set bar_p           0.32    ;# the same, pfet
set row_gap         1.09    ;# added to W for the row pitch of an nfet array
set ring_side       0.57    ;# outer strip to guard ring centre line
set ring_end        0.51    ;# gate bar to guard ring centre line
set ring_half       0.085   ;# half the width of a guard ring
set well_edge       0.18    ;# guard ring to the edge of its well
set pitch_0p69      1.17    ;# res_high_po_0p69 segment pitch
set pitch_0p35      0.83    ;# res_high_po_0p35 segment pitch
set pad_mid         1.0     ;# end pad centre beyond half the length, on grid
set res_ring        0.565   ;# resistor body edge to guard ring centre line
set res_floor       1.645   ;# end pad centre to guard ring centre line
set snake_end       1.08    ;# snake end contact inside half a finger
set snake_half      1.245   ;# snake end contact from the cell centre

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# The resistor banks stand above the transistors with their near end pads on
# one line, so their guard rings share a vss rail. The pair sits under the
# load, the PMOS row under the degeneration bank, and the capacitor below all.

set pad_y           11.5
set load_y          62.5
set degen_x         24.3
set degen_y         47.5
set snake_x         {53.0 58.0}
set pmos_y          1.5
set pmos_x          {18.0 22.6 27.2 31.8 37.4 44.0 48.85}
set nmos_floor      -11.2   ;# outer bottom edge of the NMOS guard rings
set nmos_x          {19.0 25.6 30.45 34.3 38.9}
set tail_y          -12.0
set cap_x           20.0
set cap_y           -29.2
set vss_x           -15.5   ;# vss strap on the left edge
set vdd_y           12.15   ;# vdd track under the resistor banks
set vdd_drop_x      34.1    ;# vdd from the PMOS rail up to that track
set strap_x         20.9    ;# vdd strap from the far end of the bank
set layer_change_x  15.0    ;# out1 leaves metal2 for metal3 here
set servo_drop_x    28.9    ;# servo down to the capacitor
set vss_drop_x      15.8    ;# NMOS row rail down to the capacitor

# metal3 tracks above the PMOS row
set track_a(out1)   9.25
set track_a(out2)   8.5
set track_a(s6)     7.75
set track_a(s8)     7.0
set track_a(s11)    6.25
set track_a(s12)    5.5
set track_a(pbias)  4.75
set track_a(en)     4.0

# metal3 tracks between the PMOS and NMOS rows
set track_b(pg)     -1.1
set track_b(n8)     -1.85
set track_b(ns)     -2.6
set track_b(servo)  -3.35
set track_b(s9)     -4.1
set track_b(s10)    -4.85

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------
# Coordinates are in um and snap to the 5 nm grid.

proc grid {value} {
    return [expr {round($value * 200)}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

set wire_width(metal1)  0.23
set wire_width(metal2)  0.26
set wire_width(metal3)  0.34

proc hwire {layer y x1 x2} {
    set half [expr {$::wire_width($layer) / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2} {
    set half [expr {$::wire_width($layer) / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# A contact pad is longer along x (h) or y (v) to meet the rules that ask
# for more overlap in one direction.
proc pad {layer x y along width extra} {
    set half [expr {$width / 2.0}]
    set long [expr {$half + $extra}]
    if {$along eq "h"} {
        rect $layer [expr {$x - $long}] [expr {$y - $half}] [expr {$x + $long}] [expr {$y + $half}]
    } else {
        rect $layer [expr {$x - $half}] [expr {$y - $long}] [expr {$x + $half}] [expr {$y + $long}]
    }
}

proc mcon {x y} {
    pad metal1 $x $y v 0.23 0.03
    pad metal1 $x $y h 0.17 0.03
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

proc via1 {x y {along v}} {
    pad metal1 $x $y $along 0.26 0.03
    pad metal2 $x $y $along 0.26 0.03
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    pad metal2 $x $y v 0.28 0.045
    rect metal3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# From a terminal on metal1 up or down to a metal3 track
proc drop {x y track {along v}} {
    via1 $x $y $along
    vwire metal2 $x $y $track
    via2 $x $track
}

# Metal1 from a resistor end pad to its guard ring
proc ring_tie {x_pad x_ring y} {
    set reach [expr {$x_ring > $x_pad ? 0.115 : -0.115}]
    rect metal1 $x_pad [expr {$y - 0.145}] [expr {$x_ring + $reach}] [expr {$y + 0.145}]
    mcon $x_ring $y
}

# Source tied to its own guard ring on locali, at the left
proc source_tie {x y l} {
    set ring [expr {$x - $l / 2.0 - $::ring_side - $::sd_width / 2.0}]
    rect locali [expr {$ring - $::ring_half}] [expr {$y - 0.25}] \
        [expr {$x - $l / 2.0 - 0.06}] [expr {$y + 0.25}]
}

# Places a generated device with its centre at (x, y)
proc place {name device x y args} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move e [expr {[grid $x] - ($x1 + $x2) / 2}]
    move n [expr {[grid $y] - ($y1 + $y2) / 2}]
    select clear
}

# Strip k and gate i of an array centred on x
proc strip {x l nf k} {
    return [expr {$x + ($k - $nf / 2.0) * ($l + $::sd_width)}]
}

proc gate {x l nf i} {
    return [expr {$x + ($i - ($nf - 1) / 2.0) * ($l + $::sd_width)}]
}

# Terminal of a single-finger device: its left or right strip, half a micron
# in from the end that faces the track, or the middle of a gate bar.
proc terminal {x y w l bar side} {
    set strip_x [expr {$l / 2.0 + $::sd_width / 2.0}]
    set bar_y   [expr {$w / 2.0 + $bar}]
    set end_y   [expr {$w / 2.0 - 0.5}]
    switch $side {
        left_up    {return [list [expr {$x - $strip_x}] [expr {$y + $end_y}]]}
        right_up   {return [list [expr {$x + $strip_x}] [expr {$y + $end_y}]]}
        right_down {return [list [expr {$x + $strip_x}] [expr {$y - $end_y}]]}
        top        {return [list $x [expr {$y + $bar_y}]]}
        bottom     {return [list $x [expr {$y - $bar_y}]]}
    }
}

proc pin {name layer x y index} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name c $layer
    port make $index
}

# ----------------------------------------------------------------------------
# Top cell
# ----------------------------------------------------------------------------
# Run from the project's root. The folder is emptied first, because Magic
# would otherwise load and add to an earlier top cell.

set out_dir build/layout/loden_ea
file delete -force $out_dir
file mkdir $out_dir
cd $out_dir
load loden_ea
units internal
snap internal

# ----------------------------------------------------------------------------
# Input pair, AABB over BBAA
# ----------------------------------------------------------------------------
# Row 1 holds D A A B B D and row 0 holds D B B A A D, with A = M1, B = M2
# and D a dummy, a common centroid in both axes. Like fingers share a drain, so both rows
# end on a source strip, and the dummies' gates are tied to it too. A dummy
# on a drain would need its gate there as well, which would load out1.

place pair nfet_01v8_lvt 0 0 w $pair_w l $pair_l nf $pair_nf m $pair_rows guard 1

set row_top     [expr {($pair_w + $row_gap) / 2.0}]
set pair_bar    [expr {$row_top + $pair_w / 2.0 + $bar_n}]
set pair_ring   [expr {[strip 0 $pair_l $pair_nf $pair_nf] + $ring_side}]
set column(out1) [expr {-($load_segments / 2.0 - 1.5) * $pitch_0p69}]
set column(out2) [expr {-$column(out1)}]
set column(src)  0
set column(fb)   -1.0
set column(ref)  1.0

# drain and source tracks of each row
set track(out1,1)  4.4
set track(src,1)   $row_top
set track(out2,1)  1.7
set track(out2,0)  -4.4
set track(src,0)   [expr {-$row_top}]
set track(out1,0)  -1.7

set strip_net(1) {src src out1 src out2 src src}
set strip_net(0) {src src out2 src out1 src src}
foreach row {1 0} {
    foreach net {out1 src out2} {
        set ends [list $column($net)]
        for {set k 0} {$k <= $pair_nf} {incr k} {
            if {[lindex $strip_net($row) $k] eq $net} {
                set x [strip 0 $pair_l $pair_nf $k]
                via1 $x $track($net,$row)
                lappend ends $x
            }
        }
        hwire metal2 $track($net,$row) [tcl::mathfunc::min {*}$ends] [tcl::mathfunc::max {*}$ends]
        via2 $column($net) $track($net,$row)
    }
}

# drains up to the load's end pads, on equal lengths of metal3
foreach net {out1 out2} {
    vwire metal3 $column($net) $pad_y $track(out2,0)
    via1 $column($net) $pad_y
    via2 $column($net) $pad_y
}

# gates, with fb and ref tracks above and below
set gate_net(1) {src fb fb ref ref src}
set gate_net(0) {src ref ref fb fb src}
set gate_track(fb,1)   8.0
set gate_track(ref,1)  7.2
set gate_track(fb,0)   -7.2
set gate_track(ref,0)  -8.0
foreach row {1 0} sign {1 -1} {
    set bar_y [expr {$sign * $pair_bar}]
    for {set i 0} {$i < $pair_nf} {incr i} {
        set x   [gate 0 $pair_l $pair_nf $i]
        set net [lindex $gate_net($row) $i]
        if {$net eq "src"} {
            # dummy gate bridged to the outer source strip
            set outer [strip 0 $pair_l $pair_nf [expr {$i == 0 ? 0 : $pair_nf}]]
            set inward [expr {$i == 0 ? 0.46 : -0.46}]
            rect metal1 [expr {$outer - $inward / 4}] [expr {$bar_y - $sign * 0.5}] \
                [expr {$outer + $inward}] [expr {$bar_y + $sign * 0.115}]
        } else {
            via1 $x $bar_y h
            vwire metal2 $x $bar_y $gate_track($net,$row)
        }
    }
}
set inner [gate 0 $pair_l $pair_nf 1]
hwire metal2 $gate_track(fb,1)  $inner $column(fb)
hwire metal2 $gate_track(ref,1) $column(ref) [expr {-$inner}]
hwire metal2 $gate_track(fb,0)  $column(fb) [expr {-$inner}]
hwire metal2 $gate_track(ref,0) $inner $column(ref)
foreach net {fb ref} {
    via2 $column($net) $gate_track($net,1)
    via2 $column($net) $gate_track($net,0)
    vwire metal3 $column($net) $gate_track($net,1) $gate_track($net,0)
}

# ----------------------------------------------------------------------------
# Load resistors, interleaved
# ----------------------------------------------------------------------------
# Segments 1 to 8 hold RL1D RL2A RL1C RL2B RL1B RL2C RL1A RL2D, each half a
# mirror image of the other, so out1 leaves at the left end and out2 at the
# right. Segments 0 and 9 are dummies tied to the guard ring.

place load res_high_po_0p69 0 $load_y w 0.69 l $load_l nx $load_segments guard 1

proc load_x {k} {
    return [expr {($k - ($::load_segments - 1) / 2.0) * $::pitch_0p69}]
}
set far_y     [expr {$load_y + $load_l / 2.0 + $pad_mid}]
set load_ring [expr {[load_x [expr {$load_segments - 1}]] + 0.345 + $res_ring}]

# near end: r1b, r2b and vdd
foreach {k y} [list 3 10.85 5 10.85 4 11.5 6 11.5 2 $vdd_y 7 $vdd_y] {
    via1 [load_x $k] $y
}
hwire metal2 10.85 [load_x 3] [load_x 5]
hwire metal2 11.5  [load_x 4] [load_x 6]

# far end: r1c and r1a on one track, r2a and r2c on the other
set far_low  [expr {$far_y - 0.5}]
set far_high [expr {$far_y + 0.5}]
foreach k {1 3 5 7} {
    via1 [load_x $k] $far_low
}
foreach k {2 4 6 8} {
    via1 [load_x $k] $far_high
}
hwire metal2 $far_low  [load_x 1] [load_x 3]
hwire metal2 $far_low  [load_x 5] [load_x 7]
hwire metal2 $far_high [load_x 2] [load_x 4]
hwire metal2 $far_high [load_x 6] [load_x 8]

foreach y [list $pad_y $far_y] {
    ring_tie [load_x 0] -$load_ring $y
    ring_tie [load_x 9] $load_ring $y
}

# ----------------------------------------------------------------------------
# Degeneration resistors
# ----------------------------------------------------------------------------
# Segments 1 to 4 hold RS6 RS8 RS11 RS12 between two dummies, and their far
# ends join on vdd.

place degen res_high_po_0p35 $degen_x $degen_y w 0.35 l $degen_l nx $degen_segments guard 1

proc degen_pad {k} {
    return [expr {$::degen_x + ($k - ($::degen_segments - 1) / 2.0) * $::pitch_0p35}]
}
set degen_far  [expr {$degen_y + $degen_l / 2.0 + $pad_mid}]
set degen_ring [expr {[degen_pad [expr {$degen_segments - 1}]] - $degen_x + 0.175 + $res_ring}]

rect metal1 [expr {[degen_pad 1] - 0.125}] [expr {$degen_far - 0.3}] \
    [expr {[degen_pad 4] + 0.125}] [expr {$degen_far + 0.3}]
via1 [degen_pad 1] $degen_far h
hwire metal2 $degen_far [degen_pad 1] $strap_x
via2 $strap_x $degen_far
vwire metal3 $strap_x $degen_far $vdd_y
via2 $strap_x $vdd_y

foreach y [list $pad_y $degen_far] {
    ring_tie [degen_pad 0] [expr {$degen_x - $degen_ring}] $y
    ring_tie [degen_pad 5] [expr {$degen_x + $degen_ring}] $y
}

# ----------------------------------------------------------------------------
# Mirror degeneration, RS9 and RS10
# ----------------------------------------------------------------------------
# Both ends of each snake are at the bottom. The left end is tied to the
# guard ring, and the right end goes down to the mirror's source.

set snake_y [expr {$pad_y + $snake_l / 2.0 - $snake_end}]
foreach name {rs9 rs10} x $snake_x {
    place $name res_high_po_0p35 $x $snake_y w 0.35 l $snake_l nx $snake_fingers snake 1 guard 1
    set left  [expr {$x - $snake_half}]
    set right [expr {$x + $snake_half}]
    mcon $left $pad_y
    ring_tie $left [expr {$left - $res_ring - 0.175}] $pad_y
    mcon $right [expr {$pad_y - 0.3}]
    rect metal1 [expr {$right - 0.16}] [expr {$pad_y - 0.55}] [expr {$right + 0.16}] [expr {$pad_y + 0.55}]
    via1 $right [expr {$pad_y + 0.3}]
}

# ----------------------------------------------------------------------------
# PMOS row
# ----------------------------------------------------------------------------
# M6 M8 and M11 M12 are copies in one orientation, sources on the left. The
# sources of M15, M16 and MEN1 are tied to their rings. Every PMOS is W 2,
# so the rings line up. One nwell holds the row, and a vdd rail runs along
# the tops of the rings.

set pmos_names  {m6 m8 m11 m12 m15 m16 men1}
set pmos_device {pfet_01v8_lvt pfet_01v8_lvt pfet_01v8_lvt pfet_01v8_lvt pfet_01v8_lvt pfet_01v8_lvt pfet_01v8}
set pmos_w      [list $copy_w $copy_w $copy_w $copy_w $servo_w $servo_w $enable_pw]
set pmos_l      [list $copy_l $copy_l $copy_l $copy_l $servo_l $servo_l $enable_l]
foreach name $pmos_names device $pmos_device x $pmos_x w $pmos_w l $pmos_l {
    place $name $device $x $pmos_y w $w l $l nf 1 guard 1
}

proc pmos {name side} {
    set index [lsearch $::pmos_names $name]
    return [terminal [lindex $::pmos_x $index] $::pmos_y [lindex $::pmos_w $index] \
        [lindex $::pmos_l $index] $::bar_p $side]
}

set pmos_ring [expr {$copy_w / 2.0 + $bar_p + $ring_end}]
set row_left  [expr {[lindex $pmos_x 0] - [lindex $pmos_l 0] / 2.0 - $sd_width / 2.0 - $ring_side - $ring_half}]
set row_right [expr {[lindex $pmos_x end] + [lindex $pmos_l end] / 2.0 + $sd_width / 2.0 + $ring_side + $ring_half}]
set well_half [expr {$pmos_ring + $ring_half + $well_edge}]
rect nwell [expr {$row_left - $well_edge}] [expr {$pmos_y - $well_half}] \
    [expr {$row_right + $well_edge}] [expr {$pmos_y + $well_half}]

set rail_y [expr {$pmos_y + $pmos_ring}]
rect metal1 $row_left [expr {$rail_y - 0.145}] $row_right [expr {$rail_y + 0.145}]
foreach x $pmos_x {
    mcon $x $rail_y
}
via1 $vdd_drop_x $rail_y h
vwire metal2 $vdd_drop_x $rail_y $vdd_y
hwire metal2 $vdd_y [load_x 2] $vdd_drop_x

foreach name {m15 m16 men1} {
    set index [lsearch $pmos_names $name]
    source_tie [lindex $pmos_x $index] $pmos_y [lindex $pmos_l $index]
}

# ----------------------------------------------------------------------------
# Channel above the PMOS row
# ----------------------------------------------------------------------------

# sources from the degeneration pads
foreach net {s6 s8 s11 s12} name {m6 m8 m11 m12} k {1 2 3 4} {
    lassign [pmos $name left_up] x y
    drop $x $y $track_a($net)
    drop [degen_pad $k] $pad_y $track_a($net)
    hwire metal3 $track_a($net) $x [degen_pad $k]
}

# gates
foreach net {out1 out2 out1 out2 pbias pbias} name {m6 m8 m11 m12 m15 m16} {
    lassign [pmos $name top] x y
    drop $x $y $track_a($net) h
}
lassign [pmos men1 top] en_x en_y
via1 $en_x $en_y h
vwire metal2 $en_x $en_y $track_a(en)

# out1 crosses the out2 column on metal2
hwire metal2 $track_a(out1) $column(out1) $layer_change_x
via2 $column(out1) $track_a(out1)
via2 $layer_change_x $track_a(out1)
hwire metal3 $track_a(out1) $layer_change_x [lindex [pmos m11 top] 0]
hwire metal3 $track_a(out2) $column(out2) [lindex [pmos m12 top] 0]
hwire metal3 $track_a(pbias) [lindex [pmos m15 top] 0] [lindex [pmos m16 top] 0]

# ----------------------------------------------------------------------------
# NMOS row
# ----------------------------------------------------------------------------
# M10 and M9 sit side by side, sources on the left. The rings share their
# bottom edge, where the vss rail runs, and the sources of M13, M14 and
# MEN2 are tied to their rings.

set nmos_names {m13 m14 men2 m10 m9}
set nmos_w     [list $servo_w $servo_w $enable_nw $mirror_w $mirror_w]
set nmos_l     [list $servo_l $servo_l $enable_l $mirror_l $mirror_l]
foreach name $nmos_names x $nmos_x w $nmos_w l $nmos_l {
    set y [expr {$nmos_floor + $w / 2.0 + $bar_n + $ring_end + $ring_half}]
    place $name nfet_01v8 $x $y w $w l $l nf 1 guard 1
    set nmos_y($name) $y
}

proc nmos {name side} {
    set index [lsearch $::nmos_names $name]
    return [terminal [lindex $::nmos_x $index] $::nmos_y($name) \
        [lindex $::nmos_w $index] [lindex $::nmos_l $index] $::bar_n $side]
}

set floor_y    [expr {$nmos_floor + $ring_half}]
set floor_left [expr {$vss_drop_x - 0.2}]
set floor_right [expr {[lindex [nmos m9 right_up] 0] + $ring_side + $ring_half}]
rect metal1 $floor_left [expr {$floor_y - 0.145}] $floor_right [expr {$floor_y + 0.145}]
foreach x $nmos_x {
    mcon $x $floor_y
}
foreach name {m13 m14 men2} {
    source_tie [lindex [nmos $name top] 0] $nmos_y($name) [lindex $nmos_l [lsearch $nmos_names $name]]
}

# ----------------------------------------------------------------------------
# Channel between the rows
# ----------------------------------------------------------------------------

# PMOS drains
foreach {name side net} {
    m6 right_down pg   m8 right_down n8   m11 right_down ns   m12 right_down ns
    m15 right_down servo   m16 right_down servo   men1 right_down pg
} {
    lassign [pmos $name $side] x y
    drop $x $y $track_b($net)
}

# NMOS drains, gates and mirror sources
foreach {name side net} {
    m13 right_up ns   m13 top ns   m14 right_up servo   m14 top ns
    men2 right_up servo   m10 left_up s10   m10 right_up pg   m10 top n8
    m9 left_up s9   m9 right_up n8   m9 top n8
} {
    lassign [nmos $name $side] x y
    drop $x $y $track_b($net) [expr {$side eq "top" ? "h" : "v"}]
}

# mirror sources from the snakes
foreach net {s9 s10} x $snake_x {
    set right [expr {$x + $snake_half}]
    vwire metal2 $right [expr {$pad_y + 0.3}] $track_b($net)
    via2 $right $track_b($net)
}

proc span {net args} {
    set xs [lmap point $args {lindex $point 0}]
    hwire metal3 $::track_b($net) [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
}
span pg    [pmos m6 right_down] [pmos men1 right_down] [nmos m10 right_up]
span n8    [pmos m8 right_down] [nmos m9 right_up]
span ns    [nmos m13 top] [pmos m12 right_down]
span servo [nmos m14 right_up] [pmos m16 right_down]
span s9    [nmos m9 left_up] [list [expr {[lindex $snake_x 0] + $snake_half}]]
span s10   [nmos m10 left_up] [list [expr {[lindex $snake_x 1] + $snake_half}]]

# enable of the servo pull-down
lassign [nmos men2 bottom] en_b_x en_b_y
via1 $en_b_x $en_b_y h
vwire metal2 $en_b_x $en_b_y -12.5

# ----------------------------------------------------------------------------
# Tail device
# ----------------------------------------------------------------------------

place tail nfet_01v8 0 $tail_y w $mirror_w l $mirror_l nf 1 guard 1

set tail_strip [expr {$mirror_l / 2.0 + $sd_width / 2.0}]
set tail_ring  [expr {$tail_strip + $ring_side}]

# drain to src, source on its ring, gate to the tail pin
via1 -$tail_strip -11.0
hwire metal2 -11.0 -$tail_strip $column(src)
via2 $column(src) -11.0
vwire metal3 $column(src) $track(src,1) -11.0
rect locali [expr {$tail_strip + 0.06}] [expr {$tail_y - 0.25}] \
    [expr {$tail_ring + $ring_half}] [expr {$tail_y + 0.25}]
set tail_bar [expr {$tail_y - $mirror_w / 2.0 - $bar_n}]
via1 0 $tail_bar h
vwire metal2 0 $tail_bar -16.0

# ----------------------------------------------------------------------------
# Servo capacitor
# ----------------------------------------------------------------------------
# Each column's two gates are joined at their inner bars, and the upper
# row's outer bars take the servo node. Every strip is vss.

place cap nfet_01v8_lvt $cap_x $cap_y w $cap_w l $cap_l nf $cap_nf m $cap_rows guard 1

set cap_pitch [expr {$cap_w + $row_gap}]
set cap_bar   [expr {$cap_y + $cap_pitch / 2.0 + $cap_w / 2.0 + $bar_n}]
for {set i 0} {$i < $cap_nf} {incr i} {
    set x [gate $cap_x $cap_l $cap_nf $i]
    rect metal1 [expr {$x - 1.0}] [expr {$cap_y - 0.385}] [expr {$x + 1.0}] [expr {$cap_y + 0.385}]
    via1 $x $cap_bar h
}
hwire metal2 $cap_bar [gate $cap_x $cap_l $cap_nf 0] [gate $cap_x $cap_l $cap_nf [expr {$cap_nf - 1}]]
vwire metal2 $servo_drop_x $track_b(servo) $cap_bar
via2 $servo_drop_x $track_b(servo)

set cap_ring [expr {[strip $cap_x $cap_l $cap_nf 0] - $ring_side}]
foreach sign {1 -1} {
    set y [expr {$cap_y + $sign * $cap_pitch / 2.0}]
    for {set k 0} {$k <= $cap_nf} {incr k} {
        via1 [strip $cap_x $cap_l $cap_nf $k] $y
    }
    hwire metal2 $y $vss_x [strip $cap_x $cap_l $cap_nf $cap_nf]
    mcon $cap_ring $y
    via1 $cap_ring $y
}

# ----------------------------------------------------------------------------
# vss
# ----------------------------------------------------------------------------
# The resistor rings share one rail along their bottoms. That rail, the
# pair's ring, the tail's ring and the capacitor's rows meet on the strap at
# the left edge, and the NMOS row rail drops to the capacitor on metal3.

set floor_res  [expr {$pad_y - $res_floor}]
set last_snake [expr {[lindex $snake_x end] + $snake_half + 0.175 + $res_ring + $ring_half}]
rect metal1 $vss_x [expr {$floor_res - 0.145}] $last_snake [expr {$floor_res + 0.145}]
foreach x [list [load_x 1] 0 [load_x 8] $degen_x {*}$snake_x] {
    mcon $x $floor_res
}
vwire metal2 $vss_x $floor_res [expr {$cap_y - $cap_pitch / 2.0}]
via1 $vss_x $floor_res h

foreach {x_ring y} [list -$pair_ring 0 -$tail_ring $tail_y] {
    rect metal1 $vss_x [expr {$y - 0.145}] [expr {$x_ring + 0.115}] [expr {$y + 0.145}]
    mcon $x_ring $y
    via1 $vss_x $y h
}

via1 $vss_drop_x $floor_y h
via2 $vss_drop_x $floor_y
vwire metal3 $vss_drop_x $floor_y [expr {$cap_y + $cap_pitch / 2.0}]
via2 $vss_drop_x [expr {$cap_y + $cap_pitch / 2.0}]

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
# nbias has no device here. It keeps a labelled stub, so that the cell has
# the schematic's pins.

rect metal2 42.0 -13.13 44.0 -12.87

pin vdd   metal2 10.0 $vdd_y 1
pin vss   metal2 $vss_x -5.0 2
pin en    metal2 $en_x [expr {$track_a(en) - 0.1}] 3
pin en_b  metal2 $en_b_x -12.3 4
pin ref   metal2 3.0 $gate_track(ref,1) 5
pin fb    metal2 -5.0 $gate_track(fb,1) 6
pin pbias metal3 40.7 $track_a(pbias) 7
pin nbias metal2 43.0 -13.0 8
pin pg    metal3 45.0 $track_b(pg) 9
pin servo metal3 43.0 $track_b(servo) 10
pin tail  metal2 0 -15.8 11

cellname delete (UNNAMED)
writeall force
gds write loden_ea
quit -noprompt
