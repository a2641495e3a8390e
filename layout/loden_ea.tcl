# ----------------------------------------------------------------------------
# loden_ea.tcl  Magic layout of the error amplifier
# ----------------------------------------------------------------------------
# The kit's generated devices are placed by their centres and wired by
# explicit coordinates in um. Run from the project's root by make layout.

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# One row of resistors runs along the top, all with their near ends on one
# line (res_y): from the left the RSR/RZG group, the RSX/RSN group, the
# RS9/RS10 group, the RS11/RS6/RS8/RS12 group and the load. Under the left
# three groups lie a channel of metal2 tracks, the matched sinks MSR, MSN
# and MSX, and the servo capacitor MCS, with the Cx array over all of them,
# so that part is wired on metal1 and metal2 only. Under the load come the
# PMOS row, the NMOS row and the input pair, with out1 and out2 on metal3.
# The rest of the feed-forward branch stands in a column west of the row,
# joined by metal3 spines.

set res_y       0.0     ;# near ends of every resistor
set left_x      0.0     ;# left edge of the RSR/RZG group's poly

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------
# Coordinates are in um and snap to the 5 nm grid. Contact cuts are kept
# back and painted after all metal, because metal painted over a cut
# replaces it.

proc grid {value} {
    return [expr {round($value * 200)}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

set cuts {}
proc cut {layer x1 y1 x2 y2} {
    lappend ::cuts [list $layer $x1 $y1 $x2 $y2]
}

set wire_width(locali)  0.17
set wire_width(metal1)  0.23
set wire_width(metal2)  0.26
set wire_width(metal3)  0.34
set wire_width(metal4)  0.6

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

# A contact pad is longer along x (h) or y (v)
proc pad {layer x y along width extra} {
    set half [expr {$width / 2.0}]
    set long [expr {$half + $extra}]
    if {$along eq "h"} {
        rect $layer [expr {$x - $long}] [expr {$y - $half}] [expr {$x + $long}] [expr {$y + $half}]
    } else {
        rect $layer [expr {$x - $half}] [expr {$y - $long}] [expr {$x + $half}] [expr {$y + $long}]
    }
}

proc square_cut {layer x y half} {
    cut $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# local interconnect to metal1, on local interconnect already drawn
proc mcon {x y {along v}} {
    pad metal1 $x $y $along 0.23 0.03
    square_cut mcon $x $y 0.085
}

proc via1 {x y {along v}} {
    pad metal1 $x $y $along 0.26 0.03
    pad metal2 $x $y $along 0.26 0.03
    square_cut via1 $x $y 0.13
}

proc via2 {x y} {
    pad metal2 $x $y v 0.28 0.045
    rect metal3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    square_cut via2 $x $y 0.14
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    square_cut via3 $x $y 0.16
}

# metal1 up to metal3 at one point
proc stack {x y {along v}} {
    via1 $x $y $along
    via2 $x $y
}

proc pin {name layer x y index} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    label $name c $layer
    port make $index
}

# Tap ring on the centre lines x1 y1 x2 y2, 0.17 um wide, with contacts
# along each side and local interconnect all round.
proc tapring {x1 y1 x2 y2} {
    set h 0.085
    foreach layer {psubdiff locali} {
        rect $layer [expr {$x1 - $h}] [expr {$y1 - $h}] [expr {$x2 + $h}] [expr {$y1 + $h}]
        rect $layer [expr {$x1 - $h}] [expr {$y2 - $h}] [expr {$x2 + $h}] [expr {$y2 + $h}]
        rect $layer [expr {$x1 - $h}] [expr {$y1 - $h}] [expr {$x1 + $h}] [expr {$y2 + $h}]
        rect $layer [expr {$x2 - $h}] [expr {$y1 - $h}] [expr {$x2 + $h}] [expr {$y2 + $h}]
    }
    set e 0.4
    cut psubdiffcont [expr {$x1 + $e}] [expr {$y1 - $h}] [expr {$x2 - $e}] [expr {$y1 + $h}]
    cut psubdiffcont [expr {$x1 + $e}] [expr {$y2 - $h}] [expr {$x2 - $e}] [expr {$y2 + $h}]
    cut psubdiffcont [expr {$x1 - $h}] [expr {$y1 + $e}] [expr {$x1 + $h}] [expr {$y2 - $e}]
    cut psubdiffcont [expr {$x2 - $h}] [expr {$y1 + $e}] [expr {$x2 + $h}] [expr {$y2 - $e}]
}

# ----------------------------------------------------------------------------
# Placing devices
# ----------------------------------------------------------------------------

# A generated device with its bounding box centred on (x, y), or with its
# lower left corner there when corner is set. flip mirrors it in x. Each
# device is generated far away first, because the generator drops a cell
# drawn on an exact copy of itself.
set placed 0
proc place {name device x y params {corner 0} {flip 0}} {
    set away [expr {-40000 - 4000 * [incr ::placed]}]
    box values $away $away $away $away
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$params
    select cell $name
    if {$flip} {
        sideways
    }
    lassign [box values] x1 y1 x2 y2
    if {$corner} {
        move e [expr {[grid $x] - $x1}]
        move n [expr {[grid $y] - $y1}]
    } else {
        move e [expr {[grid $x] - ($x1 + $x2) / 2}]
        move n [expr {[grid $y] - ($y1 + $y2) / 2}]
    }
    select cell $name
    set b [lmap v [box values] {expr {$v / 200.0}}]
    select clear
    return $b
}

# Transistors: every one has its own guard ring. Geometry offsets measured
# on the cells that the kit's generator draws.
set sd_width  0.29     ;# diffusion between two gates
set row_gap   1.09     ;# added to W for the row pitch of an array
set ring_side 0.57     ;# outer strip to guard ring centre line
set ring_end  0.51     ;# gate bar to guard ring centre line

proc mos {name device x y w l {nf 1} {m 1}} {
    set p [string match pfet* $device]
    place $name $device $x $y [list w $w l $l nf $nf m $m guard 1]
    set ::dev($name) [dict create x $x y $y w $w l $l nf $nf m $m \
        bar [expr {$p ? 0.32 : 0.275}]]
}

proc dv {name key} {
    return [dict get $::dev($name) $key]
}

# x of strip k (0 at the left), of gate i, y of row r (0 at the bottom)
proc sx {name k} {
    return [expr {[dv $name x] + ($k - [dv $name nf] / 2.0) * ([dv $name l] + $::sd_width)}]
}
proc gx {name i} {
    return [expr {[dv $name x] + ($i - ([dv $name nf] - 1) / 2.0) * ([dv $name l] + $::sd_width)}]
}
proc ry {name {r 0}} {
    return [expr {[dv $name y] + ($r - ([dv $name m] - 1) / 2.0) * ([dv $name w] + $::row_gap)}]
}
# gate bar above (1) or below (-1) row r
proc bar {name side {r 0}} {
    return [expr {[ry $name $r] + $side * ([dv $name w] / 2.0 + [dv $name bar])}]
}
# guard ring centre lines
proc ring_l {name} {return [expr {[sx $name 0] - $::ring_side}]}
proc ring_r {name} {return [expr {[sx $name [dv $name nf]] + $::ring_side}]}
proc ring_t {name} {return [expr {[bar $name 1 [expr {[dv $name m] - 1}]] + $::ring_end}]}
proc ring_b {name} {return [expr {[bar $name -1 0] - $::ring_end}]}

# Strip k tied to the device's own ring on local interconnect, towards
# the nearer side ring
proc tie {name k {r 0}} {
    set x [sx $name $k]
    set y [ry $name $r]
    set h [expr {min(0.25, [dv $name w] / 2.0)}]
    if {$k == 0} {
        rect locali [expr {[ring_l $name] - 0.085}] [expr {$y - $h}] [expr {$x + 0.085}] [expr {$y + $h}]
    } else {
        rect locali [expr {$x - 0.085}] [expr {$y - $h}] [expr {[ring_r $name] + 0.085}] [expr {$y + $h}]
    }
}

# Strip k down or up on metal2 to a track at y, joining it there
proc drop {name k y from {r 0}} {
    set x [sx $name $k]
    set y0 [expr {[ry $name $r] + $from}]
    via1 $x $y0
    vwire metal2 $x $y0 $y
    return $x
}

# The same, landing on metal1 at the track
proc land {name k y from {r 0}} {
    set x [drop $name $k $y $from $r]
    via1 $x $y h
    return $x
}

# ----------------------------------------------------------------------------
# Top cell
# ----------------------------------------------------------------------------
# The folder is emptied first, because Magic would otherwise load and add
# to an earlier top cell.

set out_dir build/layout/loden_ea
file delete -force $out_dir
file mkdir $out_dir
cd $out_dir
load loden_ea
units internal
snap internal

# ----------------------------------------------------------------------------
# Resistor row
# ----------------------------------------------------------------------------
# Each resistor is drawn as generated snakes (units) whose ends lie at the
# bottom, or at the bottom and the top for an odd number of fingers. Units
# of one group stand side by side at the generator's own pitch inside one
# tap ring, with a straight dummy at each end. Magic extracts a snake of n
# fingers of length f as n*f - 4.16 + 0.13*(n - 1) um for res_high_po_0p35
# and n*f + 1.20 - 0.21*(n - 1) um for res_high_po_0p69, so the finger
# lengths below give the schematic's lengths to 0.01 um.

set pitch(0p35) 0.83
set pitch(0p69) 1.17
set rwidth(0p35) 0.35
set rwidth(0p69) 0.69
set ring_gap    0.565   ;# resistor poly to tap ring centre line

# Units of one group, left to right: name fingers finger_length flip, or a
# dummy "- 1 span". Returns the right edge of the group's poly.
proc group {gname kind x items} {
    set w $::rwidth($kind)
    set p $::pitch($kind)
    set top 0
    set x0 $x
    foreach {name n f flip} $items {
        if {$name eq "-"} {
            set dname ${gname}_d[incr ::dummies]
            set b [place $dname res_high_po_$kind $x $::res_y [list w $w l [expr {$f - 4.16}] nx 1 guard 0] 1]
            set ::unit($dname) [list $x $n $f 0 $kind]
            lappend ::dummy_list $dname
        } else {
            set b [place $name res_high_po_$kind $x $::res_y [list w $w l $f nx $n snake 1 guard 0] 1 $flip]
            set ::unit($name) [list $x $n $f $flip $kind]
        }
        set top [expr {max($top, [lindex $b 3])}]
        set x [expr {$x + $n * $p}]
    }
    set x1 [expr {$x - $p + $w}]
    tapring [expr {$x0 - $::ring_gap}] [expr {$::res_y - $::ring_gap}] \
        [expr {$x1 + $::ring_gap}] [expr {$top + $::ring_gap}]
    return $x1
}

# centre x of finger i (0 at the left) of a unit
proc fx {name i} {
    lassign $::unit($name) x n f flip kind
    return [expr {$x + $::rwidth($kind) / 2.0 + $i * $::pitch($kind)}]
}
# near ends: a is the left finger, b the right one (for an even unit)
proc ea {name} {return [fx $name 0]}
proc eb {name} {return [fx $name [expr {[lindex $::unit($name) 1] - 1}]]}

set head_y  [expr {$res_y + 1.08}]
set ringb_y [expr {$res_y - $ring_gap}]

# near end tied to the ring below on local interconnect
proc end_vss {x} {
    rect locali [expr {$x - 0.085}] [expr {$::ringb_y - 0.085}] [expr {$x + 0.085}] [expr {$::res_y + 0.6}]
}
# two neighbouring near ends joined on local interconnect
proc end_join {x1 x2 {y {}}} {
    if {$y eq {}} {set y $::head_y}
    rect locali [expr {min($x1, $x2)}] [expr {$y - 0.3}] [expr {max($x1, $x2)}] [expr {$y + 0.3}]
}
# near end down to a metal2 track on metal1
proc end_track {x track} {
    mcon $x $::head_y
    rect metal1 [expr {$x - 0.115}] [expr {$track - 0.16}] [expr {$x + 0.115}] [expr {$::head_y + 0.3}]
    via1 $x $track
}

# two near ends down to one track at y, joined along it
proc end_bridge {x1 x2 y} {
    end_track $x1 $y
    end_track $x2 $y
    hwire metal2 $y $x1 $x2
}

set dummies 0
set dummy_list {}

# RSR (two units of 125 um) and RZG (one of 300 um)
set x [group g1 0p35 $left_x {
    - 1 32.19 0   rsr1 4 32.19 0   rsr2 4 32.19 0   rzg 10 30.30 0   - 1 32.19 0
}]
# RSX and RSN, four units of 125 um each, as XNNX XNNX
set x [group g2 0p35 [expr {$x + 2 * $ring_gap}] {
    - 1 32.19 0   rsx1 4 32.19 0   rsn1 4 32.19 0   rsn2 4 32.19 0   rsx2 4 32.19 0
    rsx3 4 32.19 0   rsn3 4 32.19 0   rsn4 4 32.19 0   rsx4 4 32.19 0   - 1 32.19 0
}]
# RS9 and RS10, two units of 137.5 um each, as ABBA
set x [group g3 0p35 [expr {$x + 2 * $ring_gap}] {
    - 1 35.32 0   rs9a 4 35.32 0   rs10a 4 35.32 0   rs10b 4 35.32 0   rs9b 4 35.32 0   - 1 35.32 0
}]
set band_r [expr {$x + $ring_gap + 0.085}]
# RS11 RS6 RS8 RS12 of 70 um, two fingers each, in the order of their PMOS
set x [group g4 0p35 [expr {$x + 2 * $ring_gap}] {
    - 1 37.02 0   rs11 2 37.02 0   rs6 2 37.02 0   rs8 2 37.02 0   rs12 2 37.02 0   - 1 37.02 0
}]
# Load: RL1 (A) and RL2 (B) as two units of 200 um each, ABBA. A unit of
# seven fingers ends at the bottom on one side and at the top on the
# other, so the units join at the far end and the near ends carry only
# out1, out2 and vdd.
group rl 0p69 [expr {$x + 2 * $ring_gap}] {
    - 1 33.94 0   rla1 7 28.58 1   rlb1 7 28.58 0   rlb2 7 28.58 1   rla2 7 28.58 0   - 1 33.94 0
}

foreach name $dummy_list {
    lassign $unit($name) ux n f flip kind
    set x [expr {$ux + $rwidth($kind) / 2.0}]
    end_vss $x
    rect locali [expr {$x - 0.085}] [expr {$res_y + $f - 0.6}] [expr {$x + 0.085}] \
        [expr {$res_y + $f + $ring_gap + 0.085}]
}

# ----------------------------------------------------------------------------
# Channel under the resistor row
# ----------------------------------------------------------------------------
# Metal2 tracks, from the top: the cross joins with cg and cz west, then
# pbias and pg between the west column and the core, then nsk and s10,
# then ssr ssn ssx and s9. Under the RS11 group the same heights carry
# vdd, s12, s8, s6 and s11 to the PMOS row.

proc ch {k} {
    return [expr {$::res_y - 1.25 - 0.56 * $k}]
}

# RSR and RZG
end_vss [ea rsr1]
end_join [eb rsr1] [ea rsr2]
end_track [eb rsr2] [ch 5]
end_track [ea rzg] [ch 1]
end_track [eb rzg] [ch 0]

# RSX and RSN
end_vss [ea rsx1]
end_bridge [eb rsx1] [ea rsx2] [ch 0]
end_join [eb rsx2] [ea rsx3]
end_bridge [eb rsx3] [ea rsx4] [ch 0]
end_track [eb rsx4] [ch 5]
end_vss [ea rsn1]
end_join [eb rsn1] [ea rsn2]
end_bridge [eb rsn2] [ea rsn3] [ch 1]
end_join [eb rsn3] [ea rsn4]
end_track [eb rsn4] [ch 5]

# RS9 and RS10
end_vss [ea rs9a]
end_bridge [eb rs9a] [ea rs9b] [ch 0]
end_track [eb rs9b] [ch 5]
end_vss [ea rs10a]
end_join [eb rs10a] [ea rs10b]
end_track [eb rs10b] [ch 4]

# RS11 group: vdd ends on the top track, s ends on the four below, the
# lowest for the leftmost PMOS, so no drop to the row crosses a track.
foreach name {rs11 rs6 rs8 rs12} net {s11 s6 s8 s12} k {4 3 2 1} {
    end_track [ea $name] [ch 0]
    end_track [eb $name] [ch $k]
    set s_end($net) [eb $name]
    set s_track($net) [ch $k]
}

# ----------------------------------------------------------------------------
# Load ends
# ----------------------------------------------------------------------------
# Near ends: out1 vdd | out2 vdd. Far ends: RL1 on a metal2 track, RL2 on
# local interconnect.

set out1_x [fx rla1 6]
set out2_x [fx rlb2 6]
set core_x [expr {($out1_x + $out2_x) / 2.0}]
set load_vdd [list [fx rlb1 0] [fx rla2 0]]
foreach x [list $out1_x $out2_x] {
    mcon $x $head_y
    stack $x $head_y
}
set far_y [expr {$res_y + 33.94 - 1.08}]
foreach x [list [fx rla1 0] [fx rla2 6]] {
    mcon $x $far_y
    via1 $x $far_y
}
hwire metal2 $far_y [fx rla1 0] [fx rla2 6]
end_join [fx rlb1 6] [fx rlb2 0] $far_y

# ----------------------------------------------------------------------------
# Matched sinks MSR, MSN and MSX
# ----------------------------------------------------------------------------
# One row under the channel, all W 4 L 8 fingers in the same orientation,
# with MSN and MSX side by side. The gates join along the top bars as nsk.

set ff_top  -5.2        ;# ring centre line at the top of the row
set ff_y    [expr {$ff_top - 2.785}]
mos msr nfet_01v8 24.44 $ff_y 4 8 2
mos msn nfet_01v8 38.59 $ff_y 4 8
mos msx nfet_01v8 48.59 $ff_y 4 8
set nsk_y [bar msx 1]

# nsk: the gates, the drain of MSR and the track west
set nsk_x 5.6
hwire metal1 $nsk_y $nsk_x [gx msx 0]
rect metal1 [expr {[sx msr 1] - 0.115}] [expr {$ff_y + 1.9}] [expr {[sx msr 1] + 0.115}] $nsk_y
via1 $nsk_x $nsk_y
vwire metal2 $nsk_x $nsk_y [ch 4]

# sources to ssr, ssn and ssx on the lowest track
drop msr 0 [ch 5] 0.8
drop msr 2 [ch 5] 0.8
hwire metal2 [ch 5] [eb rsr2] [sx msr 2]
drop msn 0 [ch 5] 0.8
hwire metal2 [ch 5] [sx msn 0] [eb rsn4]
drop msx 0 [ch 5] 0.8
hwire metal2 [ch 5] [eb rsx4] [sx msx 0]

# n8 east on metal1 under the row, inj west on metal2 below it
set n8_y   -11.31
set inj_y  -12.0
drop msn 1 $n8_y -0.8
via1 [sx msn 1] $n8_y h
drop msx 1 $inj_y -0.8

# ----------------------------------------------------------------------------
# Servo capacitor MCS
# ----------------------------------------------------------------------------
# W 20 L 20, three gates in one row. Every strip is vss through a metal1
# strap to the ring, and the gates join on their top bars as servo.

set mcs_x [expr {($left_x + $band_r) / 2.0 - 0.1}]
mos mcs nfet_01v8_lvt $mcs_x [expr {-12.6 - 10.785}] 20 20 3
set servo_y [bar mcs 1]
hwire metal1 [ry mcs] [ring_l mcs] [ring_r mcs]
mcon [ring_l mcs] [ry mcs]
mcon [ring_r mcs] [ry mcs]

# vss: the resistor rings and the sinks' rings down to the MCS ring,
# the sinks' rings joined on local interconnect
set x [expr {$left_x + 2.5}]
mcon $x $ringb_y
mcon $x [ring_t mcs]
vwire metal1 $x $ringb_y [ring_t mcs]
foreach {a b} {msr msn msn msx} {
    hwire locali $ff_y [ring_r $a] [ring_l $b]
}
set x [ring_l msr]
mcon $x $ff_y
mcon $x [ring_t mcs]
vwire metal1 $x $ff_y [ring_t mcs]

# ----------------------------------------------------------------------------
# Cx array
# ----------------------------------------------------------------------------
# Four units of 29.7 um in two columns. The generator clips a unit to
# 30 um unless wmax and lmax are raised with it. The bottom plates are
# filled into one metal3 plate on vdd, and the top plates' stubs rise over
# the resistor row and join on metal4 as inj.

set mim_x 32.86
set mim_y -2.4
place cx cap_mim_m3_1 $mim_x $mim_y {w 29.7 l 29.7 nx 2 ny 2 wmax 29.7 lmax 29.7}
set plate_l [expr {$mim_x - 32.66}]
set plate_r [expr {$mim_x + 32.66}]
rect metal3 $plate_l [expr {$mim_y - 31.2}] $plate_r [expr {$mim_y + 31.2}]
set inj4_y 30.1
foreach dx {-17.36 15.9} {
    rect metal4 [expr {$mim_x + $dx - 0.26}] [expr {$mim_y + 31.0}] \
        [expr {$mim_x + $dx + 0.26}] [expr {$inj4_y + 0.3}]
}

# ----------------------------------------------------------------------------
# PMOS row, under the load's near ends
# ----------------------------------------------------------------------------
# M15 M11 | M6 MEN1 M8 | M12 M16, with the out1 and out2 columns between
# M11 and M6 and between M8 and M12, a micron clear of each ring. Matched
# devices see the same neighbours. Sources are on the left, and the gates
# take out1 and out2 at the top and pbias at the bottom.

set pmos_top  -4.15
set pmos_y    [expr {$pmos_top - 1.83}]
set pmos_list {
    m15  pfet_01v8_lvt -15.59 2 4
    m11  pfet_01v8_lvt -10.99 2 2
    m6   pfet_01v8_lvt  -5.39 2 2
    men1 pfet_01v8       0.0  2 0.5
    m8   pfet_01v8_lvt   5.39 2 2
    m12  pfet_01v8_lvt  10.99 2 2
    m16  pfet_01v8_lvt  15.59 2 4
}
foreach {name device dx w l} $pmos_list {
    mos $name $device [expr {$core_x + $dx}] $pmos_y $w $l
}
rect nwell [expr {[ring_l m15] - 0.27}] [expr {[ring_b m15] - 0.27}] \
    [expr {[ring_r m16] + 0.27}] [expr {[ring_t m15] + 0.27}]

# vdd rail on the rings' tops, fed from the top track, which also takes
# the load's vdd ends
hwire metal1 $pmos_top [ring_l m15] [ring_r m16]
foreach {name device dx w l} $pmos_list {
    mcon [dv $name x] $pmos_top h
}
foreach name {m15 m16} {
    tie $name 0
}
tie men1 1
foreach x $load_vdd {
    end_track $x [ch 0]
}
set vdd_drop [expr {[ring_l m15] + 0.6}]
set x [expr {[ring_r m16] - 0.6}]
hwire metal2 [ch 0] [ea rs11] $x
foreach x [list $vdd_drop $x] {
    via1 $x [ch 0]
    vwire metal1 $x [ch 0] $pmos_top
}

# out1 and out2 on metal3 from the load's ends down to the pair
foreach net {out1 out2} gates {{m11 m6} {m8 m12}} {
    set x [set ${net}_x]
    foreach g $gates {
        set gy [bar $g 1]
        stack [gx $g 0] $gy h
        hwire metal3 $gy [gx $g 0] $x
    }
}

# sources to the RS11 group
foreach name {m11 m6 m8 m12} net {s11 s6 s8 s12} {
    set x [drop $name 0 $s_track($net) 0.5]
    hwire metal2 $s_track($net) $s_end($net) $x
}

# en to MEN1's gate on metal3, up over the load
set en_top 33.0
stack $core_x [bar men1 1] h
vwire metal3 $core_x [bar men1 1] $en_top

# ----------------------------------------------------------------------------
# NMOS row, M10 and M9 under M6 and M8
# ----------------------------------------------------------------------------
# Between the rows run pbias, pg, servo and ns on metal1, and the drains come
# down on metal2. The gates of M10 and M9 join on metal1 along their top
# bars, which continues west as n8 to MSN.

# verticals east of the sinks and beside MCS
set link_x(pg)    54.5
set link_x(pbias) 55.2
set link_x(s9)    61.7
set link_x(s10)   62.4
set link_x(servo) 65.4

set rows(pbias) -8.5
set rows(pg)    -9.06
set rows(servo) -9.62
set rows(ns)    -10.18
set nmos_y      [expr {-10.8 - 2.785}]
set nmos_list {
    m13 -11.99 2 4
    m10  -5.39 4 2
    m9    5.39 4 2
    m14  11.99 2 4
}
foreach {name dx w l} $nmos_list {
    mos $name nfet_01v8 [expr {$core_x + $dx}] $nmos_y $w $l
}
foreach name {m13 m14} {
    tie $name 0
}
# vss rail along the bottoms of the rings, west to the MCS ring
set nrail_y [ring_b m10]
hwire metal1 $nrail_y [ring_r mcs] [ring_r m14]
mcon [ring_r mcs] $nrail_y
foreach name {m13 m14} {
    vwire metal1 [dv $name x] [ring_b $name] $nrail_y
    mcon [dv $name x] [ring_b $name] h
}
foreach name {m10 m9} {
    mcon [dv $name x] $nrail_y h
}

# pbias: the bottom bars of M15 and M16
foreach name {m15 m16} {
    vwire metal1 [gx $name 0] [bar $name -1] $rows(pbias)
}
hwire metal1 $rows(pbias) $link_x(pbias) [gx m16 0]

# servo: M15, M16 and M14 drains
foreach name {m15 m16} {
    land $name 1 $rows(servo) -0.5
}
land m14 1 $rows(servo) 0.5
hwire metal1 $rows(servo) $link_x(servo) [sx m16 1]

# pg: M6 and MEN1 drains, M10 drain
land m6 1 $rows(pg) -0.5
vwire metal2 [sx m6 1] $rows(pg) [expr {$nmos_y + 1.5}]
via1 [sx m6 1] [expr {$nmos_y + 1.5}]
land men1 0 $rows(pg) -0.5
hwire metal1 $rows(pg) $link_x(pg) [sx men1 0]

# ns: M11 and M12 drains, M13 drain and the gates of M13 and M14
foreach name {m11 m12} {
    land $name 1 $rows(ns) -0.5
}
land m13 1 $rows(ns) 0.5
foreach name {m13 m14} {
    via1 [gx $name 0] [bar $name 1] h
    vwire metal2 [gx $name 0] [bar $name 1] $rows(ns)
    via1 [gx $name 0] $rows(ns) h
}
hwire metal1 $rows(ns) [gx m13 0] [sx m12 1]

# n8: M8 drain down to M9 drain and the gate line
set n8_x [drop m8 1 [expr {$nmos_y - 1.5}] -0.5]
via1 $n8_x [expr {$nmos_y + 1.5}]
via1 $n8_x [expr {$nmos_y - 1.5}]
hwire metal1 $n8_y [sx msn 1] $n8_x
via1 $n8_x $n8_y h

# ----------------------------------------------------------------------------
# Core strip: links between the channel, the rows and MCS
# ----------------------------------------------------------------------------
# pbias and pg drop from their tracks east of the sinks, s9 and s10 run
# down past MCS to their tracks under the NMOS row, and servo joins the MCS
# gate line.

foreach net {pbias pg} k {2 3} {
    set x $link_x($net)
    via1 $x [ch $k]
    vwire metal2 $x [ch $k] $rows($net)
    via1 $x $rows($net) h
}

set rows(s10) [expr {$nmos_y - 3.3}]
set rows(s9)  [expr {$nmos_y - 3.86}]
foreach net {s9 s10} k {5 4} name {rs9b rs10b} {
    hwire metal2 [ch $k] [eb $name] $link_x($net)
    vwire metal2 $link_x($net) [ch $k] $rows($net)
}
foreach name {m10 m9} net {s10 s9} {
    set x [drop $name 0 $rows($net) -1.5]
    hwire metal2 $rows($net) $link_x($net) $x
}

# the MCS gate line, from the servo spine of the west column
hwire metal1 $servo_y -1.5 $link_x(servo)
via1 $link_x(servo) $servo_y
vwire metal2 $link_x(servo) $servo_y $rows(servo)
via1 $link_x(servo) $rows(servo) h

# ----------------------------------------------------------------------------
# Input pair, AABB over BBAA
# ----------------------------------------------------------------------------
# Row 1 holds D A A B B D and row 0 holds D B B A A D, with A = M1, B = M2
# and D a dummy, a common centroid in both axes. Like fingers share a
# drain, so both rows end on a source strip, and the dummies' gates are
# tied to it too.

set pair_w   5
set pair_l   4
set pair_nf  6
set pair_y   [expr {$rows(s9) - 0.56 - 8.0}]
mos pair nfet_01v8_lvt $core_x $pair_y $pair_w $pair_l $pair_nf 2
set column(out1) $out1_x
set column(out2) $out2_x
set column(src)  $core_x
set column(fb)   [expr {$core_x - 1.0}]
set column(ref)  [expr {$core_x + 1.0}]
set ptrack(out1,1) [expr {$pair_y + 4.4}]
set ptrack(src,1)  [ry pair 1]
set ptrack(out2,1) [expr {$pair_y + 1.7}]
set ptrack(out2,0) [expr {$pair_y - 4.4}]
set ptrack(src,0)  [ry pair 0]
set ptrack(out1,0) [expr {$pair_y - 1.7}]
set strip_net(1) {src src out1 src out2 src src}
set strip_net(0) {src src out2 src out1 src src}
foreach row {1 0} {
    foreach net {out1 src out2} {
        set ends [list $column($net)]
        for {set k 0} {$k <= $pair_nf} {incr k} {
            if {[lindex $strip_net($row) $k] eq $net} {
                set x [sx pair $k]
                via1 $x $ptrack($net,$row)
                lappend ends $x
            }
        }
        hwire metal2 $ptrack($net,$row) [tcl::mathfunc::min {*}$ends] [tcl::mathfunc::max {*}$ends]
        via2 $column($net) $ptrack($net,$row)
    }
}
foreach net {out1 out2} {
    vwire metal3 $column($net) $head_y $ptrack(out2,0)
}
vwire metal3 $column(src) $ptrack(src,1) $ptrack(src,0)

set gate_net(1) {src fb fb ref ref src}
set gate_net(0) {src ref ref fb fb src}
set gtrack(fb,1)   [expr {$pair_y + 8.0}]
set gtrack(ref,1)  [expr {$pair_y + 7.2}]
set gtrack(fb,0)   [expr {$pair_y - 7.2}]
set gtrack(ref,0)  [expr {$pair_y - 8.0}]
foreach row {1 0} sign {1 -1} {
    set bar_y [bar pair $sign $row]
    for {set i 0} {$i < $pair_nf} {incr i} {
        set x   [gx pair $i]
        set net [lindex $gate_net($row) $i]
        if {$net eq "src"} {
            set outer [sx pair [expr {$i == 0 ? 0 : $pair_nf}]]
            set inward [expr {$i == 0 ? 0.46 : -0.46}]
            rect metal1 [expr {$outer - $inward / 4}] [expr {$bar_y - $sign * 0.5}] \
                [expr {$outer + $inward}] [expr {$bar_y + $sign * 0.115}]
        } else {
            via1 $x $bar_y h
            vwire metal2 $x $bar_y $gtrack($net,$row)
        }
    }
}
set inner [gx pair 1]
set inner_r [gx pair 4]
hwire metal2 $gtrack(fb,1)  $inner $column(fb)
hwire metal2 $gtrack(ref,1) $column(ref) $inner_r
hwire metal2 $gtrack(fb,0)  $column(fb) $inner_r
hwire metal2 $gtrack(ref,0) $inner $column(ref)
foreach net {fb ref} {
    via2 $column($net) $gtrack($net,1)
    via2 $column($net) $gtrack($net,0)
    vwire metal3 $column($net) $gtrack($net,1) $gtrack($net,0)
}
# pair ring to the NMOS row's vss rail
set pair_ring_l [ring_l pair]
set m5_vss_y [expr {$pair_y - 1.0}]
mcon $pair_ring_l $pair_y
vwire metal1 $pair_ring_l $m5_vss_y $nrail_y

# ----------------------------------------------------------------------------
# Tail M5, west of the pair
# ----------------------------------------------------------------------------

set tail_x [expr {$pair_ring_l - 0.085 - 0.4 - 1.8}]
mos m5 nfet_01v8 $tail_x $ptrack(src,0) 4 2
tie m5 1
via1 [sx m5 0] [dv m5 y]
hwire metal2 [dv m5 y] [sx m5 0] [sx pair 0]
mcon [ring_r m5] $m5_vss_y
hwire metal1 $m5_vss_y [ring_r m5] $pair_ring_l
set tail_bar [bar m5 -1]
via1 [gx m5 0] $tail_bar h
vwire metal2 [gx m5 0] $tail_bar [expr {$tail_bar - 1.2}]

# ----------------------------------------------------------------------------
# West column
# ----------------------------------------------------------------------------
# From the top: MLV in its own nwell on xf with the clamp MK beside it,
# MSRB MLVB MRGB in an nwell on vdd, then MRG, MCG, MOFF1, MOFF2, MEN2 and
# MCZ. Terminals reach metal3
# spines over the column on metal2. The spines stay more than 1.34 um from
# the Cx array's capacitor edge, the spacing that capm.11 asks of unrelated
# metal3.

set wx -6.0
mos mlv  pfet_01v8_lvt $wx 32.5   8    0.5 8
mos mk   pfet_01v8_lvt -11.25 31.0 2    0.5
mos msrb pfet_01v8_lvt $wx 23.9   2    6
mos mlvb pfet_01v8_lvt $wx 19.67  2    4
mos mrgb pfet_01v8_lvt $wx 15.44  2    4
mos mrg  nfet_01v8     $wx 8.88   6    8
mos mcg  nfet_01v8_lvt $wx 2.74   2    0.5
mos moff1 nfet_01v8    $wx -0.61  0.42 0.5
mos moff2 nfet_01v8    $wx -3.17  0.42 0.5
mos men2 nfet_01v8     $wx -6.02  1    0.5
mos mcz  nfet_01v8     $wx -14.66 12   7
rect nwell [expr {[ring_l msrb] - 0.27}] [expr {[ring_b mrgb] - 0.27}] \
    [expr {[ring_r msrb] + 0.27}] [expr {[ring_t msrb] + 0.27}]

foreach net {servo pg nsk pbias cg xf en_b inj} x {-1.5 -1.5 -2.2 -2.9 -3.6 -4.3 -5.0 -10.2} {
    set spine($net) $x
    set reach($net) {}
}
set spine(cz) -4.3
set reach(cz) {}

# terminal (x, y) on metal1 to the spine of net on metal2
proc tospine {net x y {along v}} {
    via1 $x $y $along
    hwire metal2 $y $x $::spine($net)
    via2 $::spine($net) $y
    lappend ::reach($net) $y
}
# a track at y arriving on metal2 from the east
proc onspine {net y} {
    via2 $::spine($net) $y
    lappend ::reach($net) $y
}

# MLV: sources and ring on xf, drains on vss, gates on inj
tie mlv 0
tie mlv 8
set xf_y  [expr {[dv mlv y] + 2.0}]
set vssw_y [expr {[dv mlv y] - 2.0}]
for {set k 0} {$k <= 8} {incr k} {
    via1 [sx mlv $k] [expr {$k % 2 ? $vssw_y : $xf_y}]
}
hwire metal2 $xf_y [sx mlv 0] [sx mlv 8]
via2 $spine(xf) $xf_y
lappend reach(xf) $xf_y
hwire metal2 $vssw_y [sx mlv 1] [expr {$left_x - $ring_gap}]
via1 [expr {$left_x - $ring_gap}] $vssw_y
mcon [expr {$left_x - $ring_gap}] $vssw_y
set gy [bar mlv -1]
hwire metal1 $gy [gx mlv 0] [gx mlv 7]
hwire metal1 $gy $spine(inj) [gx mlv 0]
stack $spine(inj) $gy
lappend reach(inj) $gy

# MK: its well is joined to that of MLV, so its ring is on xf without a
# wire. Source on inj, drain on the vss track of MLV, gate on cg.
rect nwell -10.1 28.905 -9.9 33.095
via1 [sx mk 1] $vssw_y
hwire metal2 $vssw_y [sx mk 1] [sx mlv 1]
tospine inj [sx mk 0] [expr {[dv mk y] + 0.6}]
tospine cg [gx mk 0] [bar mk 1] h

# MSRB MLVB MRGB: sources on vdd, gates on pbias
foreach name {msrb mlvb mrgb} net {nsk xf cg} {
    tie $name 0
    tospine $net [sx $name 1] [dv $name y]
    tospine pbias [gx $name 0] [bar $name 1] h
}
# vdd: the rings' left sides joined, and east to a tab of the Cx plate
set x [ring_l msrb]
foreach name {msrb mlvb mrgb} {
    hwire locali [dv $name y] $x [ring_l $name]
    mcon $x [dv $name y]
}
vwire metal1 $x [dv mrgb y] [dv msrb y]
set vdd_y [expr {([ring_b msrb] + [ring_t mlvb]) / 2.0}]
via1 $x $vdd_y h
hwire metal2 $vdd_y $x -0.9
via2 -0.9 $vdd_y
rect metal3 -1.1 [expr {$vdd_y - 0.2}] [expr {$plate_l + 0.1}] [expr {$vdd_y + 0.2}]

# MRG: drain cg, gate xf, source on vss
tie mrg 0
tospine cg [sx mrg 1] [dv mrg y]
tospine xf [gx mrg 0] [bar mrg 1] h
# MCG: drain pg, gate cg, source inj
tospine pg [sx mcg 1] [dv mcg y]
tospine inj [sx mcg 0] [expr {[dv mcg y] - 0.4}]
tospine cg [gx mcg 0] [bar mcg 1] h
# MOFF1 MOFF2 MEN2: gates on en_b, sources on vss
foreach name {moff1 moff2 men2} net {cg inj servo} {
    tie $name 0
    tospine $net [sx $name 1] [dv $name y]
    tospine en_b [gx $name 0] [bar $name 1] h
}
# MCZ: both strips on vss, gate cz
tie mcz 0
tie mcz 1
tospine cz [gx mcz 0] [bar mcz 1] h

# vss: every ring west of the NMOS devices, down to the MCS ring
set vssw_x -11.2
foreach name {mrg mcg moff1 moff2 men2 mcz} {
    mcon [ring_l $name] [dv $name y]
    hwire metal1 [dv $name y] $vssw_x [ring_l $name]
}
set y [expr {[ring_b mcz] - 0.5}]
vwire metal1 $vssw_x [dv mrg y] $y
hwire metal1 $y $vssw_x [ring_l mcs]
mcon [ring_l mcs] $y

# tracks from the east
hwire metal2 [ch 0] $spine(cg) [eb rzg]
onspine cg [ch 0]
hwire metal2 [ch 1] $spine(cz) [ea rzg]
onspine cz [ch 1]
hwire metal2 [ch 2] $spine(pbias) $link_x(pbias)
onspine pbias [ch 2]
hwire metal2 [ch 3] $spine(pg) $link_x(pg)
onspine pg [ch 3]
hwire metal2 [ch 4] $spine(nsk) $nsk_x
onspine nsk [ch 4]
hwire metal2 $inj_y $spine(inj) [sx msx 1]
onspine inj $inj_y
stack $spine(servo) $servo_y
lappend reach(servo) $servo_y

# inj up to the metal4 join of the top plates
via3 $spine(inj) $inj4_y
lappend reach(inj) $inj4_y
hwire metal4 $inj4_y $spine(inj) [expr {$mim_x + 15.9}]

foreach net [array names spine] {
    set ys $reach($net)
    vwire metal3 $spine($net) [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
}


# ----------------------------------------------------------------------------
# vdd to the Cx plate
# ----------------------------------------------------------------------------
# A metal3 tab of the plate reaches past the array to the RS11 group's
# vdd track.

set tab_x [expr {$plate_r + 1.5}]
rect metal3 [expr {$plate_r - 0.1}] [expr {[ch 0] - 0.2}] [expr {$tab_x + 0.2}] [expr {[ch 0] + 0.2}]
via2 $tab_x [ch 0]

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
# Labels sit on bare metal, clear of any cut. nbias has no device here and
# keeps a labelled stub, so that the cell has the schematic's pins.

set nb_x [expr {[ring_r m16] - 1.0}]
set nb_y [expr {$pair_y - 8.0}]
rect metal2 [expr {$nb_x - 1.0}] [expr {$nb_y - 0.13}] [expr {$nb_x + 1.0}] [expr {$nb_y + 0.13}]

foreach area $cuts {
    rect {*}$area
}

pin vdd   metal3 [expr {$tab_x - 0.8}] [ch 0] 1
pin vss   metal1 [expr {[ring_r m14] - 1.0}] $nrail_y 2
pin en    metal3 $core_x [expr {$en_top - 0.3}] 3
pin en_b  metal3 $spine(en_b) [expr {[bar moff2 1] - 1.2}] 4
pin ref   metal2 [expr {$column(ref) + 0.8}] $gtrack(ref,1) 5
pin fb    metal2 [expr {$column(fb) - 0.8}] $gtrack(fb,1) 6
pin pbias metal3 $spine(pbias) 10.0 7
pin nbias metal2 $nb_x $nb_y 8
pin pg    metal3 $spine(pg) 0.0 9
pin servo metal3 $spine(servo) -9.0 10
pin tail  metal2 [gx m5 0] [expr {$tail_bar - 1.0}] 11

cellname delete (UNNAMED)
writeall force
gds write loden_ea
quit -noprompt
