# ----------------------------------------------------------------------------
# loden_ea.tcl  Magic layout of the error amplifier
# ----------------------------------------------------------------------------
# The kit's generated devices are placed by their centres and wired by
# explicit coordinates in um. Run from the project's root by make layout.

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# One row of resistors runs along the top, all with their ends at the
# bottom on one line (res_y): from the left the RSR/RZG group, the RSX/RSN
# group, the RS9/RS10 group, the RS6 group and the load bank. Under the left
# three groups lie a channel of metal2 tracks and the servo capacitor, with
# the four MIM capacitors above them all, so that part is wired on metal1
# and metal2 only. Under the load bank's ends come the PMOS row, the NMOS
# row and the input pair, with out1 and out2 on metal3 columns (out_x).
# The feed-forward devices stand in two columns east of the load.

set res_y       0.0     ;# bottom of every resistor body
set left_x      0.0     ;# left edge of the RSR/RZG group's poly

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------
# Coordinates are in um and snap to the 5 nm grid. Contact cuts are kept
# back and painted after all metal, because metal painted over a cut
# replaces it (design note 14).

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
proc tapring {x1 y1 x2 y2 {kind p}} {
    set diff [expr {$kind eq "p" ? "psubdiff" : "nsubdiff"}]
    set cont [expr {$kind eq "p" ? "psubdiffcont" : "nsubdiffcont"}]
    set h 0.085
    foreach layer [list $diff locali] {
        rect $layer [expr {$x1 - $h}] [expr {$y1 - $h}] [expr {$x2 + $h}] [expr {$y1 + $h}]
        rect $layer [expr {$x1 - $h}] [expr {$y2 - $h}] [expr {$x2 + $h}] [expr {$y2 + $h}]
        rect $layer [expr {$x1 - $h}] [expr {$y1 - $h}] [expr {$x1 + $h}] [expr {$y2 + $h}]
        rect $layer [expr {$x2 - $h}] [expr {$y1 - $h}] [expr {$x2 + $h}] [expr {$y2 + $h}]
    }
    set e 0.4
    cut $cont [expr {$x1 + $e}] [expr {$y1 - $h}] [expr {$x2 - $e}] [expr {$y1 + $h}]
    cut $cont [expr {$x1 + $e}] [expr {$y2 - $h}] [expr {$x2 - $e}] [expr {$y2 + $h}]
    cut $cont [expr {$x1 - $h}] [expr {$y1 + $e}] [expr {$x1 + $h}] [expr {$y2 - $e}]
    cut $cont [expr {$x2 - $h}] [expr {$y1 + $e}] [expr {$x2 + $h}] [expr {$y2 - $e}]
}

# ----------------------------------------------------------------------------
# Placing devices
# ----------------------------------------------------------------------------

# A generated device with its bounding box centred on (x, y), or with its
# lower left corner there when corner is set; flip mirrors it in x.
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

proc mos {name device x y w l {nf 1} {m 1} {extra {}}} {
    set p [string match pfet* $device]
    place $name $device $x $y [concat [list w $w l $l nf $nf m $m guard 1] $extra]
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

# Source strip k tied to the device's own ring on local interconnect,
# towards the nearer side ring
proc tie {name k {r 0}} {
    set x [sx $name $k]
    set y [ry $name $r]
    if {$k == 0} {
        rect locali [expr {[ring_l $name] - 0.085}] [expr {$y - 0.25}] [expr {$x + 0.085}] [expr {$y + 0.25}]
    } else {
        rect locali [expr {$x - 0.085}] [expr {$y - 0.25}] [expr {[ring_r $name] + 0.085}] [expr {$y + 0.25}]
    }
}

# Ring to metal1 at (x, y) on one of its sides
proc ring_mcon {x y {along v}} {
    mcon $x $y $along
}

# ----------------------------------------------------------------------------
# Top cell
# ----------------------------------------------------------------------------
# The folder is emptied first, because Magic would otherwise load and add
# to an earlier top cell (design note 14).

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
# and n*f + 1.20 - 0.21*(n - 1) um for res_high_po_0p69 (measured by
# extraction of single units), so the finger lengths below give the
# schematic's lengths to 0.01 um (checked by extracting the drawn row).
# Units of one resistor in series add end contacts; LVS compares the summed
# lengths, and their resistance is not yet compensated.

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
    set ::grp($gname) [list $x0 $x1 $top]
    tapring [expr {$x0 - $::ring_gap}] [expr {$::res_y - $::ring_gap}] \
        [expr {$x1 + $::ring_gap}] [expr {$top + $::ring_gap}]
    return $x1
}

# centre x of finger i (0 at the left) of a unit
proc fx {name i} {
    lassign $::unit($name) x n f flip kind
    return [expr {$x + $::rwidth($kind) / 2.0 + $i * $::pitch($kind)}]
}
# bottom ends: a is the left finger, b the right one (for an even unit)
proc ea {name} {return [fx $name 0]}
proc eb {name} {return [fx $name [expr {[lindex $::unit($name) 1] - 1}]]}

set head_y  [expr {$res_y + 1.08}]
set ringb_y [expr {$res_y - $ring_gap}]

# bottom end tied to the ring below on local interconnect
proc end_vss {x} {
    rect locali [expr {$x - 0.085}] [expr {$::ringb_y - 0.085}] [expr {$x + 0.085}] [expr {$::res_y + 0.6}]
}
# two neighbouring bottom ends joined on local interconnect
proc end_join {x1 x2 {y {}}} {
    if {$y eq {}} {set y $::head_y}
    rect locali [expr {min($x1, $x2)}] [expr {$y - 0.3}] [expr {max($x1, $x2)}] [expr {$y + 0.3}]
}
# bottom end down to a metal2 track on metal1
proc end_track {x track} {
    mcon $x $::head_y
    rect metal1 [expr {$x - 0.115}] [expr {$track - 0.16}] [expr {$x + 0.115}] [expr {$::head_y + 0.3}]
    via1 $x $track
    lappend ::reach($track) $x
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
set g3_edge [expr {$x + $ring_gap + 0.085}]
# A gap for the metal3 columns that carry the left channel's nets down
set column_x0 [expr {$g3_edge + 0.7}]
set column_pitch 0.8
# RS11 RS6 RS8 RS12 of 70 um, two fingers each, in the order of their PMOS
set x [group g4 0p35 [expr {$column_x0 + 6 * $column_pitch + 1.2}] {
    - 1 37.02 0   rs11 2 37.02 0   rs6 2 37.02 0   rs8 2 37.02 0   rs12 2 37.02 0   - 1 37.02 0
}]
# Load: RL1 (A) and RL2 (B) as two units of 200 um each, ABBA. A unit of
# seven fingers ends at the bottom on one side and at the top on the
# other, so the units join at the far end and the near ends carry only
# out1, out2 and vdd.
set rl_x0 [expr {$x + 2 * $ring_gap}]
set x [group rl 0p69 $rl_x0 {
    - 1 33.94 0   rla1 7 28.58 1   rlb1 7 28.58 0   rlb2 7 28.58 1   rla2 7 28.58 0   - 1 33.94 0
}]
set right_res [expr {$x + $ring_gap + 0.085}]

# ----------------------------------------------------------------------------
# Resistor ends
# ----------------------------------------------------------------------------
# Channel tracks on metal2 under the row, from the top: the cross joins of
# RSX and RS9, the cross join of RSN, then ssr cz cg ssx ssn s10 s9, which
# go down the metal3 columns in the gap after the RS9/RS10 group.

proc ch {k} {
    return [expr {$::res_y - 1.25 - 0.56 * $k}]
}
set column_nets {ssr cz cg ssx ssn s10 s9}
foreach net $column_nets k {2 3 4 5 6 7 8} j {0 1 2 3 4 5 6} {
    set track($net) [ch $k]
    set column($net) [expr {$column_x0 + $j * $column_pitch}]
}

foreach name $dummy_list {
    lassign $unit($name) ux n f flip kind
    set x [expr {$ux + $rwidth($kind) / 2.0}]
    end_vss $x
    rect locali [expr {$x - 0.085}] [expr {$res_y + $f - 0.6}] [expr {$x + 0.085}] \
        [expr {$res_y + $f + $ring_gap + 0.085}]
}

# RSR and RZG
end_vss [ea rsr1]
end_join [eb rsr1] [ea rsr2]
end_track [eb rsr2] $track(ssr)
end_track [ea rzg] $track(cz)
end_track [eb rzg] $track(cg)

# RSX and RSN
end_vss [ea rsx1]
end_track [eb rsx1] [ch 0]
end_track [ea rsx2] [ch 0]
hwire metal2 [ch 0] [eb rsx1] [ea rsx2]
end_join [eb rsx2] [ea rsx3]
end_track [eb rsx3] [ch 0]
end_track [ea rsx4] [ch 0]
hwire metal2 [ch 0] [eb rsx3] [ea rsx4]
end_track [eb rsx4] $track(ssx)
end_vss [ea rsn1]
end_join [eb rsn1] [ea rsn2]
end_track [eb rsn2] [ch 1]
end_track [ea rsn3] [ch 1]
hwire metal2 [ch 1] [eb rsn2] [ea rsn3]
end_join [eb rsn3] [ea rsn4]
end_track [eb rsn4] $track(ssn)

# RS9 and RS10
end_vss [ea rs9a]
end_track [eb rs9a] [ch 0]
end_track [ea rs9b] [ch 0]
hwire metal2 [ch 0] [eb rs9a] [ea rs9b]
end_track [eb rs9b] $track(s9)
end_vss [ea rs10a]
end_join [eb rs10a] [ea rs10b]
end_track [eb rs10b] $track(s10)

# the seven nets to their columns
foreach net $column_nets end [list [eb rsr2] [ea rzg] [eb rzg] [eb rsx4] [eb rsn4] [eb rs10b] [eb rs9b]] {
    hwire metal2 $track($net) $end $column($net)
    via2 $column($net) $track($net)
}

# RS6 group: left ends on vdd, right ends down to the s tracks above the
# PMOS row, which share the channel's heights right of the columns.
set vdd_top 38.3
set c1(pbias) [ch 0]
foreach net {s11 s6 s8 s12} k {1 2 3 4} {
    set c1($net) [ch $k]
}
foreach name {rs11 rs6 rs8 rs12} net {s11 s6 s8 s12} {
    mcon [ea $name] $head_y
    stack [ea $name] $head_y
    vwire metal3 [ea $name] $head_y $vdd_top
    end_track [eb $name] $c1($net)
    set s_end($net) [eb $name]
}

# Load: bottom ends out1 vdd | out2 vdd; far ends RL1 on a metal2 track,
# RL2 on local interconnect.
set out1_x [fx rla1 6]
set out2_x [fx rlb2 6]
set core_x [expr {($out1_x + $out2_x) / 2.0}]
foreach x [list [fx rlb1 0] [fx rla2 0]] {
    mcon $x $head_y
    stack $x $head_y
    vwire metal3 $x $head_y $vdd_top
}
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
# Servo capacitor MCS
# ----------------------------------------------------------------------------
# W 10 L 20, three gates in each of two rows, under the channel. Every
# strip is vss through a metal1 strap along its row to the ring; the gates
# join at their bars and take servo on the upper row's top bars.

set mcs_x [expr {($left_x + $g3_edge) / 2.0}]
set mcs_top [expr {[ch 8] - 0.55}]
mos mcs nfet_01v8_lvt $mcs_x [expr {$mcs_top - 11.595}] 10 20 3 2
foreach r {0 1} {
    hwire metal1 [ry mcs $r] [expr {[ring_l mcs]}] [expr {[ring_r mcs]}]
    mcon [ring_l mcs] [ry mcs $r]
    mcon [ring_r mcs] [ry mcs $r]
}
set mid_y [expr {([bar mcs 1 0] + [bar mcs -1 1]) / 2.0}]
for {set i 0} {$i < 3} {incr i} {
    set x [gx mcs $i]
    rect metal1 [expr {$x - 1.0}] [expr {[bar mcs 1 0] - 0.115}] [expr {$x + 1.0}] [expr {[bar mcs -1 1] + 0.115}]
}
hwire metal1 [bar mcs 1 1] [gx mcs 0] [gx mcs 2]


# ----------------------------------------------------------------------------
# PMOS row, under the load's near ends
# ----------------------------------------------------------------------------
# M15 M11 | M6 MEN1 M8 | M12 M16, with the out1 and out2 columns between
# M11 and M6 and between M8 and M12, a micron clear of each ring. Matched
# devices see the same neighbours. Sources on the left; the gates are
# contacted at the top, towards the load.

set pmos_y [expr {[ch 4] - 0.56 - 1.32}]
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
# vdd rail on the rings' tops, up to the vdd risers of the load
set prail_y [ring_t m15]
hwire metal1 $prail_y [ring_l m15] [ring_r m16]
foreach {name device dx w l} $pmos_list {
    mcon [dv $name x] $prail_y
}
foreach name {m15 m16} {
    tie $name 0
}
tie men1 [dv men1 nf]

# out1 and out2 on metal3 from the load's ends down to the pair
foreach net {out1 out2} gates {{m11 m6} {m8 m12}} {
    set x [set ${net}_x]
    foreach g $gates {
        set gxx [gx $g 0]
        set gy [bar $g 1]
        stack $gxx $gy h
        hwire metal3 $gy $gxx $x
    }
}

# sources to the RS6 group on the s tracks, pbias on its track
foreach name {m11 m6 m8 m12} net {s11 s6 s8 s12} {
    set x [sx $name 0]
    via1 $x [expr {$pmos_y + 0.5}]
    vwire metal2 $x [expr {$pmos_y + 0.5}] $c1($net)
    via1 $x $c1($net)
    hwire metal2 $c1($net) $s_end($net) $x
}
# M15's gate would cross the s tracks, so it reaches pbias over the load
# on metal3 and metal4
set x [gx m16 0]
via1 $x [bar m16 1] h
vwire metal2 $x [bar m16 1] $c1(pbias)
set pb4_y 20.0
set x [gx m15 0]
stack $x [bar m15 1] h
vwire metal3 $x [bar m15 1] $pb4_y
via3 $x $pb4_y

# en to MEN1's gate on metal3, up over the load
set en_y 35.6
stack $core_x [bar men1 1] h
vwire metal3 $core_x [bar men1 1] $en_y

# ----------------------------------------------------------------------------
# NMOS row, M10 and M9 under M6 and M8
# ----------------------------------------------------------------------------
# Between the rows run pg, servo and ns on metal1; the drains come down on
# metal2. The gates of M10 and M9 join on metal1 along their top bars.

set c2(pg)    [expr {$pmos_y - 2.0}]
set c2(servo) [expr {$pmos_y - 2.6}]
set c2(ns)    [expr {$pmos_y - 3.2}]
set nmos_y    [expr {$pmos_y - 3.8 - 2.275}]
set nmos_list {
    m13 -11.99 2 4
    m10  -5.39 4 2
    m9    5.39 4 2
    m14  11.99 2 4
}
foreach {name dx w l} $nmos_list {
    mos $name nfet_01v8 [expr {$core_x + $dx}] $nmos_y $w $l
}
tie m13 0
tie m14 0
# vss rail along the bottoms of the rings
set nrail_y [ring_b m10]
set vss_x [expr {$column_x0 + 7 * $column_pitch - 0.1}]
hwire metal1 $nrail_y $vss_x [ring_r m14]
foreach name {m13 m14} {
    vwire metal1 [dv $name x] [ring_b $name] $nrail_y
    mcon [dv $name x] [ring_b $name]
}
foreach name {m10 m9} {
    mcon [dv $name x] $nrail_y
}

# pg: M6 and M10 drains, MEN1 drain, east to MCG
set x [sx m6 1]
via1 $x [expr {$pmos_y - 0.5}]
vwire metal2 $x [expr {$pmos_y - 0.5}] [expr {$nmos_y + 1.5}]
via1 $x [expr {$nmos_y + 1.5}]
via1 $x $c2(pg)
set x [sx men1 0]
via1 $x [expr {$pmos_y - 0.5}]
vwire metal2 $x [expr {$pmos_y - 0.5}] $c2(pg)
via1 $x $c2(pg)
# n8: M8 drain, M9 drain and the two gates
set x [sx m8 1]
set n8_x $x
via1 $x [expr {$pmos_y - 0.5}]
vwire metal2 $x [expr {$pmos_y - 0.5}] [expr {$nmos_y - 1.5}]
via1 $x [expr {$nmos_y + 1.5}]
via1 $x [expr {$nmos_y - 1.5}]
set gate_y [bar m9 1]
hwire metal1 $gate_y [gx m10 0] $x
via1 $x $gate_y h
# ns: M11 and M13 drains, M12 drain, M13 and M14 gates
set x [sx m11 1]
via1 $x [expr {$pmos_y - 0.5}]
vwire metal2 $x [expr {$pmos_y - 0.5}] [expr {[dv m13 y] + 0.5}]
via1 $x [expr {[dv m13 y] + 0.5}]
via1 $x $c2(ns)
set x [sx m12 1]
via1 $x [expr {$pmos_y - 0.5}]
vwire metal2 $x [expr {$pmos_y - 0.5}] $c2(ns)
via1 $x $c2(ns)
foreach name {m13 m14} {
    vwire metal1 [gx $name 0] [bar $name 1] $c2(ns)
}
hwire metal1 $c2(ns) [gx m13 0] [sx m12 1]
# servo: M15, M16 and M14 drains
foreach name {m15 m16} {
    set x [sx $name 1]
    via1 $x [expr {$pmos_y - 0.5}]
    vwire metal2 $x [expr {$pmos_y - 0.5}] $c2(servo)
    via1 $x $c2(servo)
}
set x [sx m14 1]
via1 $x [expr {[dv m14 y] + 0.5}]
vwire metal2 $x [expr {[dv m14 y] + 0.5}] $c2(servo)
via1 $x $c2(servo)

# ----------------------------------------------------------------------------
# Mirror sources, s10 and s9, and n8 east
# ----------------------------------------------------------------------------
# s10 and s9 run west under the NMOS row to their columns; n8 runs east on
# the s10 height to MSN.

set c3(s10) [expr {$nmos_y - 3.3}]
set c3(s9)  [expr {$nmos_y - 3.86}]
foreach name {m10 m9} net {s10 s9} {
    set x [sx $name 0]
    via1 $x [expr {$nmos_y - 1.5}]
    vwire metal2 $x [expr {$nmos_y - 1.5}] $c3($net)
    hwire metal2 $c3($net) $column($net) $x
    via2 $column($net) $c3($net)
    vwire metal3 $column($net) $track($net) $c3($net)
}
vwire metal2 $n8_x [expr {$nmos_y - 1.5}] $c3(s10)
set n8_y $c3(s10)

# ----------------------------------------------------------------------------
# Input pair, AABB over BBAA
# ----------------------------------------------------------------------------
# Row 1 holds D A A B B D and row 0 holds D B B A A D, with A = M1, B = M2
# and D a dummy, a common centroid in both axes. Like fingers share a
# drain, so both rows end on a source strip, and the dummies' gates are
# tied to it too (design note 15).

set pair_w   5
set pair_l   4
set pair_nf  6
set pair_y   [expr {$c3(s9) - 0.56 - 8.0}]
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
mcon $pair_ring_l $pair_y
vwire metal1 $pair_ring_l $pair_y $nrail_y
hwire metal1 $nrail_y $pair_ring_l [dv m13 x]

# ----------------------------------------------------------------------------
# Tail M5, west of the pair
# ----------------------------------------------------------------------------

set tail_x [expr {$pair_ring_l - 0.085 - 0.3 - 1.98}]
mos m5 nfet_01v8 $tail_x [expr {$pair_y - 3.0}] 4 2
tie m5 [dv m5 nf]
via1 [sx m5 0] [dv m5 y]
hwire metal2 [dv m5 y] [sx m5 0] $column(src)
via2 $column(src) [dv m5 y]
vwire metal3 $column(src) $ptrack(src,0) [dv m5 y]
set tail_bar [bar m5 -1]
via1 [gx m5 0] $tail_bar h
mcon [ring_l m5] [dv m5 y]
rect metal1 [ring_l m5] [dv m5 y] [expr {$pair_ring_l}] [expr {[dv m5 y] + 0.23}]

# ----------------------------------------------------------------------------
# Feed-forward devices, east of the load
# ----------------------------------------------------------------------------
# From the west: metal3 risers (pbias ssx ssn ssr cz), column A (the pbias
# PMOS, the matched sinks MSX over MSN, MSR and MCZ), metal3 buses (inj cg
# xf nsk vss), column B (MLV in its own nwell on xf, MRG, MCG, MOFF1,
# MOFF2, MEN2). Terminals reach a bus or riser on metal2.

set east_x [expr {$right_res + 0.5}]
foreach net {pbias ssx ssn ssr cz} j {0 1 2 3 4} {
    set rx($net) [expr {$east_x + 0.3 + 0.8 * $j}]
}
set xa [expr {$east_x + 9.0}]
foreach net {inj cg xf nsk vss} j {0 1 2 3 4} {
    set rx($net) [expr {$east_x + 14.6 + 0.8 * $j}]
}
set xb [expr {$east_x + 21.6}]
foreach net {n8 pg servo} j {0 1 2} {
    set rx($net) [expr {$east_x - 0.2 - 0.8 * $j}]
}

# terminal (x, y) on metal1 to the riser or bus of net on metal2
proc tobus {net x y {along v}} {
    via1 $x $y $along
    hwire metal2 $y $x $::rx($net)
    via2 $::rx($net) $y
    lappend ::bus_y($net) $y
}

# column A
mos msrb pfet_01v8_lvt $xa 31.0 2 6
mos mrgb pfet_01v8_lvt $xa 26.8 2 4
mos mlvb pfet_01v8_lvt $xa 22.6 2 8
mos msx  nfet_01v8     $xa 14.0 4 8
mos msn  nfet_01v8     $xa  7.6 4 8
mos msr  nfet_01v8     $xa -3.0 4 8 1 2
mos mcz  nfet_01v8     $xa -17.6 12 7
rect nwell [expr {[ring_l mlvb] - 0.27}] [expr {[ring_b mlvb] - 0.27}] \
    [expr {[ring_r mlvb] + 0.27}] [expr {[ring_t msrb] + 0.27}]
foreach name {msrb mrgb mlvb} net {nsk cg xf} {
    tie $name 0
    tobus $net [sx $name 1] [expr {[dv $name y] - 0.5}]
    set gy [bar $name 1]
    via1 [gx $name 0] $gy h
    hwire metal2 $gy $rx(pbias) [gx $name 0]
    via2 $rx(pbias) $gy
    lappend bus_y(pbias) $gy
    mcon [ring_l $name] [dv $name y]
}
# vdd: the rings' west sides joined, up to the vdd rail
set x [ring_l mlvb]
vwire metal1 $x [dv mlvb y] [ring_t msrb]
foreach name {msrb mrgb} {
    hwire metal1 [dv $name y] $x [ring_l $name]
}
via1 $x [ring_t msrb] h
via2 $x [ring_t msrb]
vwire metal3 $x [ring_t msrb] $vdd_top

foreach name {msx msn} net {inj n8} src {ssx ssn} {
    tobus $net [sx $name 1] [expr {[dv $name y] + 1.5}]
    via1 [sx $name 0] [expr {[dv $name y] - 1.0}]
    hwire metal2 [expr {[dv $name y] - 1.0}] $rx($src) [sx $name 0]
    via2 $rx($src) [expr {[dv $name y] - 1.0}]
    lappend bus_y($src) [expr {[dv $name y] - 1.0}]
    set gy [bar $name 1]
    tobus nsk [gx $name 0] $gy h
}
foreach r {0 1} {
    via1 [sx msr 0] [expr {[ry msr $r] - 1.0}]
    hwire metal2 [expr {[ry msr $r] - 1.0}] $rx(ssr) [sx msr 0]
    via2 $rx(ssr) [expr {[ry msr $r] - 1.0}]
    lappend bus_y(ssr) [expr {[ry msr $r] - 1.0}]
    tobus nsk [sx msr 1] [expr {[ry msr $r] + 1.0}]
    tobus nsk [gx msr 0] [bar msr 1 $r] h
}
tie mcz 0
tie mcz 1
set gy [bar mcz 1]
via1 [gx mcz 0] $gy h
hwire metal2 $gy $rx(cz) [gx mcz 0]
via2 $rx(cz) $gy
lappend bus_y(cz) $gy
foreach name {msx msn msr mcz} {
    mcon [ring_r $name] [dv $name y]
    via1 [ring_r $name] [dv $name y]
    hwire metal2 [dv $name y] [ring_r $name] $rx(vss)
    via2 $rx(vss) [dv $name y]
    lappend bus_y(vss) [dv $name y]
}

# column B
mos mlv  pfet_01v8_lvt $xb 28.0 8 0.5 4
mos mrg  nfet_01v8     $xb 19.0 4 4
mos mcg  nfet_01v8_lvt $xb 12.5 2 0.5
mos moff1 nfet_01v8    $xb  8.6 0.42 0.5
mos moff2 nfet_01v8    $xb  5.8 0.42 0.5
mos men2 nfet_01v8     $xb  2.4 1 0.5
tie mlv 0
tie mlv 4
tobus xf [sx mlv 2] [expr {[dv mlv y] - 2.0}]
foreach k {1 3} {
    via1 [sx mlv $k] [expr {[dv mlv y] + 2.0}]
}
hwire metal2 [expr {[dv mlv y] + 2.0}] [sx mlv 1] [sx mlv 3]
tobus vss [sx mlv 1] [expr {[dv mlv y] + 2.0}]
set gy [bar mlv 1]
for {set i 0} {$i < 4} {incr i} {
    via1 [gx mlv $i] $gy h
}
hwire metal2 $gy [gx mlv 0] [gx mlv 3]
tobus inj [gx mlv 0] $gy h

tie mrg 0
tobus cg [sx mrg 1] [expr {[dv mrg y] + 1.0}]
tobus xf [gx mrg 0] [bar mrg 1] h
tobus inj [sx mcg 0] [dv mcg y]
tobus cg [gx mcg 0] [bar mcg -1] h
foreach name {moff1 moff2 men2} {
    tie $name 0
    mcon [ring_l $name] [dv $name y]
}
tobus cg  [sx moff1 1] [dv moff1 y]
tobus inj [sx moff2 1] [dv moff2 y]
foreach name {mcg mrg} {
    mcon [ring_r $name] [dv $name y]
}
# en_b on the gates of MOFF1, MOFF2 and MEN2, east of them
set enb_x [expr {$xb + 1.8}]
foreach name {moff1 moff2 men2} {
    set gy [bar $name 1]
    via1 [gx $name 0] $gy h
    hwire metal2 $gy [gx $name 0] $enb_x
}
vwire metal2 $enb_x [bar men2 1] [bar moff1 1]
# the NMOS rings of column B to the vss bus
set x [ring_r mcg]
vwire metal1 $x [dv men2 y] [dv mrg y]
foreach name {moff1 moff2 men2} {
    hwire metal1 [dv $name y] [ring_r $name] $x
}
tobus vss [ring_l men2] [dv men2 y]

# pg, servo and n8 from the core on risers west of column A; pg and servo
# cross column A on metal4
proc up4 {x y} {
    via1 $x $y
    via2 $x $y
    via3 $x $y
}
set py [expr {[dv mcg y] + 0.6}]
up4 [sx mcg 1] $py
via3 $rx(pg) $py
hwire metal4 $py $rx(pg) [sx mcg 1]
hwire metal1 $c2(pg) [sx m6 1] $rx(pg)
stack $rx(pg) $c2(pg)
vwire metal3 $rx(pg) $c2(pg) $py

set sy [expr {[dv men2 y] + 0.2}]
up4 [sx men2 1] $sy
via3 $rx(servo) $sy
hwire metal4 $sy $rx(servo) [sx men2 1]
stack $rx(servo) $c2(servo)
vwire metal3 $rx(servo) $c2(servo) $sy

set ny [expr {[dv msn y] + 1.5}]
stack $rx(n8) $n8_y
hwire metal2 $n8_y $n8_x $rx(n8)
vwire metal3 $rx(n8) $n8_y $ny

# pbias from the track above the PMOS row to its riser
hwire metal4 $pb4_y [gx m15 0] $rx(pbias)
via3 $rx(pbias) $pb4_y
hwire metal2 $c1(pbias) [gx m16 0] $rx(pbias)
via2 $rx(pbias) $c1(pbias)
lappend bus_y(pbias) $c1(pbias)

# ----------------------------------------------------------------------------
# Top edge: inj and the column nets east on metal4, vdd on metal3
# ----------------------------------------------------------------------------
# The MIM array's origin lies 0.6 um up and right of its box centre. Its
# top plates' metal4 stubs join above the array and run east as inj.

set mim_ox [expr {$column_x0 - 0.17 - 0.3 - 31.66}]
set mim_oy 3.0
place cx cap_mim_m3_1 [expr {$mim_ox - 0.6}] [expr {$mim_oy - 0.6}] {w 29.2 l 29.2 nx 2 ny 2}
rect metal3 [expr {$mim_ox - 31.66}] [expr {$mim_oy - 30.2}] [expr {$mim_ox + 31.66}] [expr {$mim_oy + 30.2}]
set inj_y [expr {$mim_oy + 31.45}]
foreach dx {-17.12 15.14} {
    rect metal4 [expr {$mim_ox + $dx}] [expr {$mim_oy + 30.5}] [expr {$mim_ox + $dx + 0.52}] [expr {$inj_y + 0.3}]
}
hwire metal4 $inj_y [expr {$mim_ox - 17.12 + 0.3}] $rx(inj)
via3 $rx(inj) $inj_y
lappend bus_y(inj) $inj_y
# vdd: the east bottom-plate strip to the RS11 vdd riser on metal4
set x [ea rs11]
rect metal4 [expr {$mim_ox + 31.14}] [expr {$mim_oy - 0.3}] $x [expr {$mim_oy + 0.3}]
via3 $x $mim_oy

foreach net {ssr cz cg ssx ssn} j {0 1 2 3 4} {
    set y [expr {$inj_y + 0.9 * ($j + 1)}]
    vwire metal3 $column($net) $track($net) $y
    via3 $column($net) $y
    hwire metal4 $y $column($net) $rx($net)
    via3 $rx($net) $y
    lappend bus_y($net) $y
}
set top_y [expr {$inj_y + 0.9 * 5}]

# risers and buses of the east side
foreach net [array names bus_y] {
    set ys $bus_y($net)
    vwire metal3 $rx($net) [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
}

# vdd rail, the PMOS row's rail up to it
set east_end [expr {[ring_r mlv] + 0.6}]
hwire metal3 $vdd_top [expr {$column_x0 + 5.6}] $east_end
set x [expr {[ring_l m15] + 0.4}]
stack $x $prail_y h
vwire metal3 $x $prail_y $vdd_top

# ----------------------------------------------------------------------------
# vss
# ----------------------------------------------------------------------------
# The left resistor rings meet the MCS ring on metal1 at the west edge; the
# MCS ring, the RS6 and load rings and the pair ring meet the NMOS row's
# rail; the rail reaches the east vss bus under MSR.

mcon -0.2 $ringb_y
mcon -0.2 [ring_t mcs]
vwire metal1 -0.2 $ringb_y [ring_t mcs]
hwire metal1 $nrail_y [ring_r mcs] $vss_x
mcon [ring_r mcs] $nrail_y
via1 $vss_x $nrail_y
via1 $vss_x $ringb_y
mcon $vss_x $ringb_y
vwire metal2 $vss_x $nrail_y $ringb_y
set x [expr {[ring_r m14] + 0.6}]
set y [expr {[dv msr y] - 6.0}]
vwire metal1 $x $nrail_y $y
hwire metal1 $y $x $rx(vss)
stack $rx(vss) $y
lappend bus_y(vss) $y
vwire metal3 $rx(vss) $y [tcl::mathfunc::max {*}$bus_y(vss)]

# servo from the MCS gates to the servo track and the riser
set sx_join [expr {$column_x0 + 5.1}]
hwire metal1 [bar mcs 1 1] [gx mcs 2] $sx_join
vwire metal1 $sx_join [bar mcs 1 1] $c2(servo)
hwire metal1 $c2(servo) $sx_join $rx(servo)

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
# Labels sit on bare metal, clear of any cut. nbias has no device here and
# keeps a labelled stub, so that the cell has the schematic's pins.

set nb_y -8.0
rect metal2 [expr {$xb - 1.0}] [expr {$nb_y - 0.13}] [expr {$xb + 1.0}] [expr {$nb_y + 0.13}]
vwire metal2 [gx m5 0] $tail_bar [expr {$tail_bar - 1.2}]

foreach area $cuts {
    rect {*}$area
}

pin vdd   metal3 [expr {$east_end - 1.0}] $vdd_top 1
pin vss   metal1 [expr {$vss_x + 2.0}] $nrail_y 2
pin en    metal3 $core_x [expr {$en_y - 0.3}] 3
pin en_b  metal2 $enb_x [expr {([bar men2 1] + [bar moff2 1]) / 2.0}] 4
pin ref   metal2 [expr {$column(ref) + 0.8}] $gtrack(ref,1) 5
pin fb    metal2 [expr {$column(fb) - 0.8}] $gtrack(fb,1) 6
pin pbias metal3 $rx(pbias) [expr {$c1(pbias) + 2.0}] 7
pin nbias metal2 $xb $nb_y 8
pin pg    metal3 $rx(pg) [expr {$c2(pg) + 3.0}] 9
pin servo metal3 $rx(servo) [expr {$c2(servo) + 3.0}] 10
pin tail  metal2 [gx m5 0] [expr {$tail_bar - 1.0}] 11

cellname delete (UNNAMED)
writeall force
gds write loden_ea
quit -noprompt
