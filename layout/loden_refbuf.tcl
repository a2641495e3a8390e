# ----------------------------------------------------------------------------
# loden_refbuf.tcl  Magic layout of the reference noise filter
# ----------------------------------------------------------------------------
# The kit's generated devices are placed by their centres and wired by
# explicit coordinates in um. Run from the project's root by make layout.

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# C_nr fills the west: eleven rows of MOS capacitor under twelve MIM units,
# with only ref and vss over it. East of it, from the bottom: the vref well
# (R_nr, MSW, MSC) beside the regulation comparator, local bias and NOR;
# the lower half of the window comparator (pair, then mirror); the upper
# half (mirror, then pair), its mirror image about the vdd ring side that
# the two mirrors share; and ref_c's capacitor MC12 to MC14 at the top. Metal3
# spines along the east edge carry the nets shared between rows.

set cnr_x   52.285      ;# centre of the MOS capacitor rows
set vw_y    7.0         ;# vref well row
set nr_y    3.6         ;# NMOS row of the comparator, bias and NOR
set pr_y    14.3        ;# PMOS row over it
set mir_x   150.5       ;# centre of both mirrors and pairs
set l_ytop  32.255      ;# top of the lower pair's fingers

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
set wire_width(psubdiff) 0.17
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

# the metal3 pad is long enough for metal3's minimum area on its own
proc via3 {x y} {
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.31}] [expr {$x + 0.2}] [expr {$y + 0.31}]
    rect metal4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    square_cut via3 $x $y 0.16
}

# metal1 up to metal3 at one point
proc stack {x y {along v}} {
    via1 $x $y $along
    via2 $x $y
}

# local interconnect up to metal2 at one point
proc lift {x y {along v}} {
    mcon $x $y $along
    via1 $x $y $along
}

proc port_label {name layer x y index} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    label $name c $layer
    port make $index
}

proc net_label {name layer x y} {
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    label $name c $layer
}

# ----------------------------------------------------------------------------
# Placing devices
# ----------------------------------------------------------------------------

# A generated device with its bounding box centred on (x, y). Each device
# is generated far away first, because the generator drops a cell drawn on
# an exact copy of itself.
set placed 0
proc place {name device x y params} {
    set away [expr {-60000 - 4000 * [incr ::placed]}]
    box values $away $away $away $away
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$params
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move e [expr {[grid $x] - ($x1 + $x2) / 2}]
    move n [expr {[grid $y] - ($y1 + $y2) / 2}]
    select clear
}

# Transistors, placed by the centre of their diffusion. Offsets measured
# on the generator's cells: strips 0.29 um wide between gates, gate pads
# 0.275 um (nfet) or 0.32 um (pfet) outside the diffusion, and the guard
# ring 0.57 um beyond the outer strips.
set sd_width  0.29
set ring_side 0.57
set top_pads  {topc 1 botc 0}
set bot_pads  {topc 0 botc 1}

proc mos {name device x y w l {nf 1} {extra {}}} {
    set p [string match pfet* $device]
    set params [dict merge [dict create w $w l $l nf $nf guard 1] $extra]
    place $name $device $x $y $params
    lassign [measure $name] dy rb rt
    select cell $name
    if {$dy > 0} {
        move s $dy
    } elseif {$dy < 0} {
        move n [expr {-$dy}]
    }
    select clear
    set ::dev($name) [dict create x $x y $y w $w l $l nf $nf \
        bar [expr {$p ? 0.32 : 0.275}] rb [expr {$rb / 200.0}] rt [expr {$rt / 200.0}]]
}

# Offsets in internal units, measured once for each generated cell: the
# diffusion's centre over the cell's centre, and the guard ring's lower
# and upper centre lines from the diffusion's centre. Gate pads on one
# side only move the diffusion off the centre of the cell and of its ring.
proc measure {name} {
    set master [instance list celldef $name]
    if {![info exists ::measured($master)]} {
        load $master
        select top cell
        lassign [box values] x1 y1 x2 y2
        select area ndiffc,pdiffc
        lassign [select bbox] a b c d
        set dc [expr {($b + $d) / 2}]
        select clear
        select top cell
        select area nsubdiffcont,psubdiffcont
        set ring [select bbox]
        select clear
        load loden_refbuf
        set rb 0
        set rt 0
        if {[llength $ring] == 4} {
            lassign $ring a b c d
            set rb [expr {$b + 17 - $dc}]
            set rt [expr {$d - 17 - $dc}]
        }
        set ::measured($master) [list [expr {$dc - ($y1 + $y2) / 2}] $rb $rt]
    }
    return $::measured($master)
}

proc dv {name key} {
    return [dict get $::dev($name) $key]
}

# x of strip k and of gate i, both counted from the west
proc sx {name k} {
    return [expr {[dv $name x] + ($k - [dv $name nf] / 2.0) * ([dv $name l] + $::sd_width)}]
}
proc gx {name i} {
    return [expr {[dv $name x] + ($i - ([dv $name nf] - 1) / 2.0) * ([dv $name l] + $::sd_width)}]
}
# gate pad line and diffusion edge above (1) or below (-1)
proc bar {name side} {
    return [expr {[dv $name y] + $side * ([dv $name w] / 2.0 + [dv $name bar])}]
}
proc edge {name side} {
    return [expr {[dv $name y] + $side * [dv $name w] / 2.0}]
}
# guard ring centre lines
proc ring_l {name} {return [expr {[sx $name 0] - $::ring_side}]}
proc ring_r {name} {return [expr {[sx $name [dv $name nf]] + $::ring_side}]}
proc ring_t {name} {return [expr {[dv $name y] + [dv $name rt]}]}
proc ring_b {name} {return [expr {[dv $name y] + [dv $name rb]}]}

# Strip k to the device's own ring on local interconnect: sideways for an
# outer strip, up or down for an inner one, on the side without gate pads
proc tie {name k {toward {}}} {
    set x [sx $name $k]
    set y [dv $name y]
    set h [expr {min(0.25, [dv $name w] / 2.0)}]
    if {$toward eq "up"} {
        rect locali [expr {$x - 0.085}] $y [expr {$x + 0.085}] [ring_t $name]
    } elseif {$toward eq "down"} {
        rect locali [expr {$x - 0.085}] [ring_b $name] [expr {$x + 0.085}] $y
    } elseif {$k == 0} {
        rect locali [ring_l $name] [expr {$y - $h}] $x [expr {$y + $h}]
    } else {
        rect locali $x [expr {$y - $h}] [ring_r $name] [expr {$y + $h}]
    }
}

# Gate pads of the listed gates joined on metal1 along one pad line
proc gate_line {name side gates} {
    set y [bar $name $side]
    set l [dv $name l]
    set x1 [expr {[gx $name [lindex $gates 0]] - $l / 2.0}]
    set x2 [expr {[gx $name [lindex $gates end]] + $l / 2.0}]
    rect metal1 $x1 [expr {$y - 0.115}] $x2 [expr {$y + 0.115}]
}

# Strip k joined on metal1 to the pad line on that side
proc strip_to_line {name k side} {
    set x [sx $name $k]
    set y [bar $name $side]
    rect metal1 [expr {$x - 0.115}] [edge $name $side] [expr {$x + 0.115}] $y
    hwire metal1 $y [expr {$x - 0.2}] [expr {$x + 0.2}]
}

# p-tap ring on the centre lines x1 y1 x2 y2, 0.17 um wide, with contacts
# along each side and local interconnect all round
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

# p-tap line from x1 to x2 at y, across a ring
proc tapline {x1 x2 y} {
    foreach layer {psubdiff locali} {
        hwire $layer $y $x1 $x2
    }
    cut psubdiffcont [expr {$x1 + 0.4}] [expr {$y - 0.085}] [expr {$x2 - 0.4}] [expr {$y + 0.085}]
}

# ----------------------------------------------------------------------------
# Wiring helpers
# ----------------------------------------------------------------------------
# Nets shared between rows rise on metal3 spines east of all devices. A
# metal2 track meets a spine through a via, and reach() keeps the heights
# each spine must span. A terminal reaches a track by a metal1 stub from a
# gate pad, or by a metal3 riser from a strip where it crosses other tracks.

set spine_x0    197.0
set spine_pitch 0.8
set k 0
foreach net {vss vdd vref ref_c byp_b nb yu yl} {
    set spine($net) [expr {$spine_x0 + $k * $spine_pitch}]
    set reach($net) {}
    incr k
}
set east_edge [expr {$spine_x0 + $k * $spine_pitch + 0.2}]

proc onspine {net y} {
    via2 $::spine($net) $y
    lappend ::reach($net) $y
}

proc track {y x1 x2} {
    hwire metal2 $y $x1 $x2
}

# gate pad of gate i on side (1 above, -1 below) to a track
proc gate_stub {name i side y} {
    set x [gx $name $i]
    rect metal1 [expr {$x - 0.115}] [bar $name $side] [expr {$x + 0.115}] $y
    via1 $x $y h
    return $x
}

# strip k by a metal3 riser to a track
proc riser {name k y} {
    set x [sx $name $k]
    set y0 [dv $name y]
    stack $x $y0
    vwire metal3 $x $y0 $y
    via2 $x $y
    return $x
}

# strip k by metal2 straight to a track
proc drop {name k y} {
    set x [sx $name $k]
    set y0 [dv $name y]
    via1 $x $y0
    vwire metal2 $x $y0 $y
    return $x
}

# gate pad line of a pair row's finger by metal2 straight to a track
proc line_to {name side y} {
    set x [gx $name 0]
    set yb [bar $name $side]
    via1 $x $yb h
    vwire metal2 $x $yb $y
    return $x
}

# a guard ring down to the vss rail on metal1
proc to_rail {name x} {
    set y [ring_b $name]
    mcon $x $y
    rect metal1 [expr {$x - 0.115}] $::rail_y [expr {$x + 0.115}] $y
}

# ----------------------------------------------------------------------------
# Top cell
# ----------------------------------------------------------------------------
# The folder is emptied first, because Magic would otherwise load and add
# to an earlier top cell.

set out_dir build/layout/loden_refbuf
file delete -force $out_dir
file mkdir $out_dir
cd $out_dir
load loden_refbuf
units internal
snap internal

# ----------------------------------------------------------------------------
# C_nr: MOS capacitor rows
# ----------------------------------------------------------------------------
# MC1 to MC11, 1100 um of gate width at L 10, are eleven rows of ten
# 10 um fingers, 104.6 x 123 um, so that three columns of four MIM units
# fit over them. Rows face in pairs, their gate pads joined on one metal1
# band; a p-tap line runs between pairs, as no diffusion may lie more than
# 15 um from a tap. Every strip rises on a metal2 stripe (vss), which meets
# the taps and, between the MIM rows, the MIM bottom plate.

set mc_rows     11
set mc_gap_band 1.09    ;# diffusion gap under facing pads
set mc_gap_tap  1.2     ;# diffusion gap round a tap line
set mc_ring_b   0.265
set rail_y      $mc_ring_b
set y [expr {$mc_ring_b + $mc_gap_tap / 2 + 5.0}]
set bands {}
set taps {}
for {set r 0} {$r < $mc_rows} {incr r} {
    set up [expr {$r % 2 == 0}]
    mos mc$r nfet_01v8 $cnr_x $y 10 10 10 [dict create guard 0 topc $up botc [expr {!$up}]]
    if {$up} {
        lappend bands [bar mc$r 1]
        set y [expr {$y + 10.0 + $mc_gap_band}]
    } else {
        lappend taps [expr {$y + 5.0 + $mc_gap_tap / 2}]
        set y [expr {$y + 10.0 + $mc_gap_tap}]
    }
}
set mc_ring_t [expr {[bar mc[expr {$mc_rows - 1}] 1] + 0.51}]   ;# as the generator's rings
set mc_ring_l [ring_l mc0]
set mc_ring_r [ring_r mc0]
tapring $mc_ring_l $mc_ring_b $mc_ring_r $mc_ring_t
foreach y $taps {
    tapline $mc_ring_l $mc_ring_r $y
}

# bands
set band_l [expr {[gx mc0 0] - 5.0}]
set band_r [expr {[gx mc0 9] + 5.0}]
foreach y [lrange $bands 0 end-1] {
    rect metal1 $band_l [expr {$y - 0.115}] $band_r [expr {$y + $mc_gap_band - 0.435}]
}
set y [lindex $bands end]
rect metal1 $band_l [expr {$y - 0.115}] $band_r [expr {$y + 0.115}]
set band_y {}
foreach y [lrange $bands 0 end-1] {
    lappend band_y [expr {$y + ($mc_gap_band - 0.55) / 2}]
}
lappend band_y [lindex $bands end]

# ref spine over the last gate, east of the MIM units, down to the ref
# track under the rows
set ref_x [gx mc0 9]
set ref_y 2.6
foreach y $band_y {
    via1 $ref_x $y
}
vwire metal2 $ref_x $ref_y [lindex $band_y end]

# vss stripes; the last one stops over the ref track
for {set k 0} {$k <= 10} {incr k} {
    set x [sx mc0 $k]
    for {set r 0} {$r < $mc_rows} {incr r} {
        via1 $x [dv mc$r y]
    }
    set stops [concat $taps $mc_ring_t]
    if {$k < 10} {
        lappend stops $mc_ring_b
    }
    vwire metal2 $x [expr {$k < 10 ? $mc_ring_b : [dv mc0 y]}] $mc_ring_t
    foreach y $stops {
        lift $x $y h
    }
}

# ----------------------------------------------------------------------------
# C_nr: MIM units
# ----------------------------------------------------------------------------
# Three columns of four. Each unit brings its bottom plate up to metal4 on
# its east side, which sets the column pitch. The bottom plates are filled
# into one metal3 plate on vss; each column's top plates are strapped on
# metal4, and the columns join on a metal4 bus along the top that comes
# down to the ref spine. The capacitor's centre is 0.73 um west of the
# generated cell's.

set mim_x0  15.4
set mim_y0  15.38
set mim_px  31.9
set mim_py  30.84
set n 0
for {set i 0} {$i < 3} {incr i} {
    for {set j 0} {$j < 4} {incr j} {
        set x [expr {$mim_x0 + $i * $mim_px}]
        set y [expr {$mim_y0 + $j * $mim_py}]
        place cm[incr n] cap_mim_m3_1 [expr {$x + 0.73}] $y {w 30 l 30}
    }
}
rect metal3 [expr {$mim_x0 - 15.2}] [expr {$mim_y0 - 15.2}] \
    [expr {$mim_x0 + 2 * $mim_px + 16.66}] [expr {$mim_y0 + 3 * $mim_py + 15.2}]

set top_j  [expr {$mim_y0 + 3 * $mim_py}]
set bus_y1 [expr {$top_j + 15.59}]
set bus_y2 [expr {$top_j + 16.09}]
for {set i 0} {$i < 3} {incr i} {
    set x [expr {$mim_x0 + $i * $mim_px}]
    for {set j 0} {$j < 3} {incr j} {
        set y [expr {$mim_y0 + $j * $mim_py}]
        rect metal4 [expr {$x - 13}] [expr {$y + 14.7}] [expr {$x + 13}] [expr {$y + $mim_py - 14.7}]
    }
    rect metal4 [expr {$x - 13}] [expr {$top_j + 14.7}] [expr {$x + 13}] $bus_y2
}
rect metal4 [expr {$mim_x0 - 13}] $bus_y1 [expr {$ref_x + 0.3}] $bus_y2
set y [lindex $band_y end]
via2 $ref_x $y
via3 $ref_x $y
rect metal4 [expr {$ref_x - 0.3}] $y [expr {$ref_x + 0.3}] $bus_y2

# vss stripes to the plate between the MIM rows
for {set j 0} {$j < 3} {incr j} {
    set y [expr {$mim_y0 + ($j + 0.5) * $mim_py}]
    for {set k 0} {$k <= 9} {incr k} {
        via2 [sx mc0 $k] $y
    }
}

# ----------------------------------------------------------------------------
# vss rail
# ----------------------------------------------------------------------------
# The ring's lower side carries the vss rail east to its spine.

hwire metal1 $rail_y $mc_ring_l $spine(vss)
stack $spine(vss) $rail_y h
lappend reach(vss) $rail_y
set ref_reach [list $ref_x]

# ----------------------------------------------------------------------------
# vref well: R_nr, MSW and MSC
# ----------------------------------------------------------------------------
# MR1..MR4 are one row of four gates on the shared strips vref mid ref mid2
# ref_c, the pads of each pair of gates joined to the strip between them.
# The three rings share one well and carry vref. The tracks above take
# vref, ref_c and byp_b east, shared with the lower pair's row.

mos msw pfet_01v8_lvt 109.0 $vw_y 4 0.35 1 $top_pads
mos mr  pfet_01v8     120.4 $vw_y 0.42 4 4 $top_pads
mos msc pfet_01v8_lvt 131.8 $vw_y 0.42 0.35 1 $top_pads
rect nwell [expr {[ring_l msw] - 0.265}] [expr {[ring_b msw] - 0.265}] \
    [expr {[ring_r msc] + 0.265}] [expr {[ring_t msw] + 0.265}]

set out_refc 18.45
set out_byp  19.15
set out_vref 19.85

# rings, and the sources on vref
hwire locali $vw_y [ring_r msw] [ring_l mr]
hwire locali $vw_y [ring_r mr] [ring_l msc]
tie msw 1
tie mr 0
# mid and mid2
gate_line mr 1 {0 1}
gate_line mr 1 {2 3}
strip_to_line mr 1 1
strip_to_line mr 3 1
# ref: down to the ref track
foreach {name k} {msw 0 mr 2 msc 1} {
    lappend ref_reach [drop $name $k $ref_y]
}
# ref_c: MR's last strip to MSC's first, and up to the track
rect metal1 [sx mr 4] [expr {$vw_y - 0.115}] [sx msc 0] [expr {$vw_y + 0.115}]
set x [riser mr 4 $out_refc]
set out_reach(ref_c) [list $x]
# byp_b: both gates up to the track
set out_reach(byp_b) {}
foreach name {msw msc} {
    lappend out_reach(byp_b) [gate_stub $name 0 1 $out_byp]
}
# vref: from MR's ring
set x [expr {[gx mr 1] + 1.0}]
mcon $x [ring_t mr] h
rect metal1 [expr {$x - 0.115}] [ring_t mr] [expr {$x + 0.115}] $out_vref
via1 $x $out_vref h
set out_reach(vref) [list $x]

# ----------------------------------------------------------------------------
# Regulation comparator, local bias and NOR
# ----------------------------------------------------------------------------
# NMOS row (MRA/MRB, MRT, MRK, MBN, MN1..MN4) under the PMOS row (MRD, MRO,
# MRC, MBP, MP1..MP4), gate pads facing a channel of tracks between them.
# Devices that share a terminal stand one over the other: MRD over MRA's
# drain, MRO over MRB's, MBP over MBN, each MPi over MNi. The MP stack is
# linked strip to strip on metal1.

mos mrab nfet_01v8 138.36  $nr_y 4 2 2
mos mrt  nfet_01v8 146.535 $nr_y 1 8 1 $top_pads
mos mrk  nfet_01v8 156.565 $nr_y 1 8 1 $top_pads
mos mbn  nfet_01v8 164.595 $nr_y 1 4 1 $top_pads
mos mrd  pfet_01v8 137.215 $pr_y 1 2 1 $bot_pads
mos mro  pfet_01v8 142.94  $pr_y 1 2 2 $bot_pads
mos mrc  pfet_01v8 148.115 $pr_y 1 2 1 $bot_pads
mos mbp  pfet_01v8_lvt 164.595 $pr_y 2 4 1 $bot_pads
set nor_x {168.7 170.88 173.06 175.24}
foreach i {1 2 3 4} x $nor_x {
    mos mn$i nfet_01v8 $x $nr_y 0.42 0.15 1 $top_pads
    mos mp$i pfet_01v8 $x $pr_y 0.84 0.15 1 $bot_pads
}
rect nwell [expr {[ring_l mrd] - 0.265}] [expr {[ring_b mbp] - 0.265}] \
    [expr {[ring_r mp4] + 0.265}] [expr {[ring_t mbp] + 0.265}]

set ch_y [dict create fb 6.9 nb 7.5 dr 8.1 xr 8.7 yr 9.3 byp_b 9.9 \
    yu 10.5 yl 11.1 en_b 11.7 pbias 12.3]
proc ch {net} {return [dict get $::ch_y $net]}

# sources and rings
foreach name {mrt mrk mbn mn1 mn2 mn3 mn4} {
    tie $name 1
}
foreach name {mrd mro mrc mbp} {
    tie $name 1 up
}
tie mp1 0
foreach name {mrab mrt mrk mbn mn1 mn2 mn3 mn4} {
    to_rail $name [expr {[ring_l $name] + 0.4}]
}
set pvdd_y 16.4
foreach name {mrd mro mrc mbp mp1 mp2 mp3 mp4} {
    set x [expr {[ring_l $name] + 0.4}]
    mcon $x [ring_t $name]
    rect metal1 [expr {$x - 0.115}] [ring_t $name] [expr {$x + 0.115}] $pvdd_y
}
hwire metal1 $pvdd_y [expr {[ring_l mrd] + 0.4}] $spine(vdd)
stack $spine(vdd) $pvdd_y h
lappend reach(vdd) $pvdd_y

# MP stack: p1 p2 p3
foreach {a b} {mp1 mp2 mp2 mp3 mp3 mp4} {
    hwire metal1 $pr_y [sx $a 1] [sx $b 0]
}

# sr: MRA/MRB's source to MRT's drain
via1 [sx mrab 1] $nr_y
via1 [sx mrt 0] $nr_y
track $nr_y [sx mrab 1] [sx mrt 0]

# ref to MRB's lower pad, fb from MRA's upper pad
set x [gx mrab 1]
set y [bar mrab -1]
via1 $x $y h
vwire metal2 $x $y $ref_y
lappend ref_reach $x
track $ref_y [tcl::mathfunc::min {*}$ref_reach] [tcl::mathfunc::max {*}$ref_reach]
gate_stub mrab 0 1 [ch fb]
track [ch fb] [gx mrab 0] $east_edge

# dr: MRA's drain, MRD's drain and gate, MRO's gates
set x [sx mrab 0]
stack $x $nr_y
stack $x $pr_y
vwire metal3 $x $nr_y $pr_y
via2 $x [ch dr]
gate_stub mrd 0 -1 [ch dr]
gate_line mro -1 {0 1}
set x [sx mro 1]
rect metal1 [expr {$x - 0.115}] [bar mro -1] [expr {$x + 0.115}] [ch dr]
via1 $x [ch dr] h
track [ch dr] [sx mrab 0] $x

# xr: MRB's drain, MRO's drains, MRC's gate
set y [expr {$nr_y + 1.2}]
set x [sx mrab 2]
stack $x $y
stack $x $pr_y
vwire metal3 $x $y $pr_y
via2 $x [ch xr]
riser mro 2 [ch xr]
set x [gate_stub mrc 0 -1 [ch xr]]
track [ch xr] [sx mrab 2] $x

# yr: MRK's and MRC's drains, MN3's and MP3's gates
set x1 [riser mrk 0 [ch yr]]
set x2 [riser mrc 0 [ch yr]]
track [ch yr] [tcl::mathfunc::min $x1 $x2] [lindex $nor_x 2]

# nb: MRT's, MRK's and MBN's gates, MBN's and MBP's drains
foreach name {mrt mrk mbn} {
    gate_stub $name 0 1 [ch nb]
}
set x [sx mbn 0]
stack $x $nr_y
stack $x $pr_y
vwire metal3 $x $nr_y $pr_y
via2 $x [ch nb]
track [ch nb] [gx mrt 0] $spine(nb)
onspine nb [ch nb]

# pbias to MBP's gate
gate_stub mbp 0 -1 [ch pbias]
track [ch pbias] [gx mbp 0] $east_edge

# NOR: the gates of MNi and MPi on one stub, the drains on byp_b
foreach i {1 2 3 4} net {yu yl yr en_b} x $nor_x {
    rect metal1 [expr {$x - 0.115}] [bar mn$i 1] [expr {$x + 0.115}] [bar mp$i -1]
    via1 $x [ch $net] h
}
track [ch yu] [lindex $nor_x 0] $spine(yu)
onspine yu [ch yu]
track [ch yl] [lindex $nor_x 1] $spine(yl)
onspine yl [ch yl]
track [ch en_b] [lindex $nor_x 3] $east_edge
foreach i {1 2 3 4} {
    set x [sx mn$i 0]
    stack $x $nr_y
    vwire metal3 $x $nr_y [ch byp_b]
    via2 $x [ch byp_b]
}
set x [sx mp4 1]
stack $x $pr_y
vwire metal3 $x $pr_y [ch byp_b]
rect metal3 [expr {[sx mn4 0] - 0.17}] $nr_y [expr {$x + 0.17}] $pr_y
track [ch byp_b] [sx mn1 0] $spine(byp_b)
onspine byp_b [ch byp_b]

# ----------------------------------------------------------------------------
# Window comparator: pair rows
# ----------------------------------------------------------------------------
# Each pair row holds, from the west: the switch MxS, the hysteresis device
# MxH, a dummy, A B B A and a dummy, one finger each, in one tap ring.
# A is W 10 (MUA, MLA) and B W 10.87 (MUB, MLB), their tops in line, so
# that A's gates join on their upper pads and B's and MxH's on their lower
# ones. Drains and sources take metal2 tracks across the fingers: d (du, dl)
# near the top, s (su, sl) in the middle, x (xu, xl) low. The tail MxT and
# the second stage's sink MxK stand east of the ring.

set pair_units {
    sw 0.5  0.42  bot 0.9
    h  6.8  0.42  bot 0.5
    d1 10   10    top 0.5
    a1 10   10    top 0.5
    b1 10   10.87 bot 0.5
    b2 10   10.87 bot 0.5
    a2 10   10    top 0.5
    d2 10   10    top 0
}

proc pair_row {tag x0 ytop} {
    global pair_units top_pads bot_pads
    set ybot [expr {$ytop - 10.87}]
    set x $x0
    foreach {unit l w side gap} $pair_units {
        set cx [expr {$x + $l / 2.0 + 0.29}]
        if {$w > 1} {
            set cy [expr {$ytop - $w / 2.0}]
        } else {
            set cy [expr {$ybot + $w / 2.0}]
        }
        set pads [expr {$side eq "top" ? $top_pads : $bot_pads}]
        mos ${tag}$unit nfet_01v8 $cx $cy $w $l 1 [dict merge $pads {guard 0}]
        set x [expr {$x + $l + 0.58 + $gap}]
    }
    set x1 [expr {$x0 - 0.425}]
    set x2 [expr {$x + 0.425}]
    set ::row($tag) [dict create x2 $x2 \
        rb [expr {$ybot - 0.785}] rt [expr {$ytop + 0.785}] \
        d [expr {$ytop - 1.5}] s [expr {$ytop - 4.5}] x [expr {$ytop - 7.5}]]
    tapring $x1 [expr {$ybot - 0.785}] $x2 [expr {$ytop + 0.785}]

    # dummies: strips and gate on one plate, up to the ring
    foreach d {d1 d2} {
        set n ${tag}$d
        rect metal1 [expr {[sx $n 0] - 0.115}] [expr {$ytop - 0.6}] \
            [expr {[sx $n 1] + 0.115}] [expr {[bar $n 1] + 0.115}]
        set xm [gx $n 0]
        rect metal1 [expr {$xm - 0.115}] [bar $n 1] [expr {$xm + 0.115}] [expr {$ytop + 0.785}]
        mcon $xm [expr {$ytop + 0.785}] h
    }
    # gate lines
    set y [bar ${tag}a1 1]
    rect metal1 [expr {[gx ${tag}a1 0] - 5}] [expr {$y - 0.115}] \
        [expr {[gx ${tag}a2 0] + 5}] [expr {$y + 0.115}]
    set y [bar ${tag}b1 -1]
    rect metal1 [expr {[gx ${tag}h 0] - 3.4}] [expr {$y - 0.115}] \
        [expr {[gx ${tag}b2 0] + 5}] [expr {$y + 0.115}]
    # switch and hysteresis device in series on hu or hl, their outer
    # strips up to the d and s tracks
    set yh [dv ${tag}h y]
    hwire metal1 $yh [sx ${tag}sw 1] [sx ${tag}h 0]
    vwire metal1 [sx ${tag}sw 0] $yh [dict get $::row($tag) d]
    vwire metal1 [sx ${tag}h 1] $yh [dict get $::row($tag) s]
    # strips to tracks
    foreach net {d s x} {
        set ends($net) {}
    }
    foreach {unit k net} {sw 0 d  h 1 s  a1 0 x  a1 1 s  b1 0 d  b1 1 s
                          b2 0 s  b2 1 d  a2 0 s  a2 1 x} {
        set x [sx ${tag}$unit $k]
        via1 $x [dict get $::row($tag) $net]
        lappend ends($net) $x
    }
    foreach net {d s x} {
        dict set ::row($tag) ${net}ends $ends($net)
    }
}

proc rowv {tag key} {
    return [dict get $::row($tag) $key]
}

proc row_add {tag key x} {
    dict lappend ::row($tag) $key $x
}

set pair_x0 [expr {$mir_x - 42.85}]
pair_row l $pair_x0 $l_ytop

# ----------------------------------------------------------------------------
# Window comparator: mirrors
# ----------------------------------------------------------------------------
# Each mirror is one row of four W 10 L 20 gates on the strips d vdd x vdd d,
# so MxD takes the outer gates and MxO the inner ones. The gate pads face
# the pair and join the d strips; the vdd strips are tied to the ring on
# the far side, which the two mirrors share and which carries vdd. MxC,
# the second stage, stands east of its mirror.

# the lower mirror's ring 0.85 um over the pair's, 0.835 um under its
# diffusion on the side of its pads
set ml_y [expr {[rowv l rt] + 0.85 + 0.835 + 5.0}]
mos ml pfet_01v8 $mir_x $ml_y 10 20 4 $bot_pads
set mu_y [expr {$ml_y + 2 * ([ring_t ml] - $ml_y)}]
mos mu pfet_01v8 $mir_x $mu_y 10 20 4 $top_pads
set vdd_y [ring_t ml]

set u_ytop [expr {[ring_t mu] + 0.265 + 2.2 + 0.785 + 10.87}]
pair_row u $pair_x0 $u_ytop

foreach {m side toward} {ml -1 up mu 1 down} {
    gate_line $m $side {0 1 2 3}
    strip_to_line $m 0 $side
    strip_to_line $m 4 $side
    tie $m 1 $toward
    tie $m 3 $toward
}
rect nwell [expr {[ring_l ml] - 0.265}] [expr {[ring_b ml] - 0.265}] \
    [expr {[ring_r ml] + 3.2}] [expr {[ring_t mu] + 0.265}]

# vdd on the shared ring side
hwire metal1 $vdd_y [ring_l ml] $spine(vdd)
for {set x [expr {[ring_l ml] + 1.0}]} {$x < [ring_r ml]} {set x [expr {$x + 4.0}]} {
    mcon $x $vdd_y h
}
stack $spine(vdd) $vdd_y h
lappend reach(vdd) $vdd_y

# x and d from each mirror to its pair on metal3; x also runs east on
# metal2 over the mirror to MxC's gate
foreach {tag m side} {l ml -1 u mu 1} {
    set yx [expr {[dv $m y] + 3.0 * $side}]
    set x [sx $m 2]
    stack $x $yx
    vwire metal3 $x $yx [rowv $tag x]
    via2 $x [rowv $tag x]
    row_add $tag xends $x
    set xd [gx $m 2]
    set yd [bar $m $side]
    stack $xd $yd h
    vwire metal3 $xd $yd [rowv $tag d]
    via2 $xd [rowv $tag d]
    row_add $tag dends $xd

    set c ${tag}c
    set cy [expr {$yx - 0.82 * $side}]
    mos $c pfet_01v8 [expr {[ring_r $m] + 1.76}] $cy 1 1
    hwire locali $cy [ring_r $m] [ring_l $c]
    tie $c 1
    via1 [gx $c 0] $yx h
    track $yx $x [gx $c 0]
    via1 [sx $c 0] $cy
    track $cy [sx $c 0] $spine(y$tag)
    onspine y$tag $cy
}

# ----------------------------------------------------------------------------
# Window comparator: tails and second-stage sinks
# ----------------------------------------------------------------------------
# Their rings join the pair's on local interconnect, and the tail's ring
# takes the group to the vss spine.

foreach tag {l u} {
    set ts [rowv $tag s]
    set xt [expr {[rowv $tag x2] + 0.6 + 4.715}]
    mos ${tag}t nfet_01v8 $xt $ts 1 8
    mos ${tag}k nfet_01v8 $xt [expr {$ts - 3.3}] 1 8
    foreach n [list ${tag}t ${tag}k] {
        tie $n 1
        hwire locali [dv $n y] [rowv $tag x2] [ring_l $n]
        set y [bar $n 1]
        via1 [gx $n 0] $y h
        track $y [gx $n 0] $spine(nb)
        onspine nb $y
    }
    via1 [sx ${tag}t 0] $ts
    row_add $tag sends [sx ${tag}t 0]
    set n ${tag}k
    via1 [sx $n 0] [dv $n y]
    track [dv $n y] [sx $n 0] $spine(y$tag)
    onspine y$tag [dv $n y]
    set n ${tag}t
    lift [ring_r $n] $ts
    track $ts [ring_r $n] $spine(vss)
    onspine vss $ts
}

foreach tag {l u} {
    foreach net {d s x} {
        set e [rowv $tag ${net}ends]
        track [rowv $tag $net] [tcl::mathfunc::min {*}$e] [tcl::mathfunc::max {*}$e]
    }
}

# ----------------------------------------------------------------------------
# Window comparator: gate lines to their tracks
# ----------------------------------------------------------------------------
# Lower pair: A (MLA) on ref_c in the inner channel; B and MLH on vref and
# MLS on byp_b in the outer channel, shared with the vref well. Upper pair:
# A (MUA) on vref in the outer channel; B and MUH on ref_c and MUS on byp_b
# in the inner channel. The track nearer a ring is the one whose drop lies
# west of the other's start.

set in_l_refc  [expr {[rowv l rt] + 0.75}]
set in_u_refc  [expr {[rowv u rb] - 0.75}]
set in_u_byp   [expr {[rowv u rb] - 1.45}]
set out_u_vref [expr {[rowv u rt] + 0.75}]

set x [line_to la1 1 $in_l_refc]
track $in_l_refc $x $spine(ref_c)
onspine ref_c $in_l_refc
lappend out_reach(vref) [line_to lb1 -1 $out_vref]
lappend out_reach(byp_b) [line_to lsw -1 $out_byp]

set x [line_to ua1 1 $out_u_vref]
track $out_u_vref $x $spine(vref)
onspine vref $out_u_vref
set x [line_to ub1 -1 $in_u_refc]
track $in_u_refc $x $spine(ref_c)
onspine ref_c $in_u_refc
set x [line_to usw -1 $in_u_byp]
track $in_u_byp $x $spine(byp_b)
onspine byp_b $in_u_byp

foreach {net y} [list vref $out_vref ref_c $out_refc byp_b $out_byp] {
    track $y [tcl::mathfunc::min {*}$out_reach($net)] $spine($net)
    onspine $net $y
}

# ----------------------------------------------------------------------------
# ref_c's capacitor: MC12 to MC14
# ----------------------------------------------------------------------------
# Their 220 um of gate at L 10 are three rows of 8, 7 and 7 fingers of
# 10 um, drawn like C_nr's rows with their west ends in line: the lower
# two face on one band, a tap line runs under the third. The bands join
# on metal2 and leave east to the ref_c spine, the ring to the vss spine.

set cr_x1  108.0        ;# west end of the diffusion
set cr_rt  $mc_ring_t   ;# ring's top, in line with C_nr's
set cr_rows {8 1 0  7 0 1  7 1 0}
set y [expr {$cr_rt - 0.51 - 0.275 - 5.0 - 2 * 10.0 - $mc_gap_band - $mc_gap_tap}]
set cr_bands {}
set r 0
foreach {nf top bot} $cr_rows {
    set x [expr {$cr_x1 + ($nf * 10.29 + 0.29) / 2.0}]
    mos cr$r nfet_01v8 $x $y 10 10 $nf [dict create guard 0 topc $top botc $bot]
    if {$r == 0} {
        lappend cr_bands [bar cr0 1]
        set y [expr {$y + 10.0 + $mc_gap_band}]
    } elseif {$r == 1} {
        set cr_tap [expr {$y + 5.0 + $mc_gap_tap / 2}]
        set y [expr {$y + 10.0 + $mc_gap_tap}]
    } else {
        lappend cr_bands [bar cr2 1]
    }
    incr r
}
set cr_rb [expr {[dv cr0 y] - 5.0 - $mc_gap_tap / 2}]
set cr_rl [expr {[sx cr0 0] - $ring_side}]
set cr_rr [expr {[sx cr0 8] + $ring_side}]
tapring $cr_rl $cr_rb $cr_rr $cr_rt
tapline $cr_rl $cr_rr $cr_tap

set x1 [expr {[gx cr0 0] - 5.0}]
set x2 [expr {[gx cr0 7] + 5.0}]
set y [lindex $cr_bands 0]
rect metal1 $x1 [expr {$y - 0.115}] $x2 [expr {$y + $mc_gap_band - 0.435}]
set y0 [expr {$y + ($mc_gap_band - 0.55) / 2}]
set y1 [lindex $cr_bands 1]
rect metal1 $x1 [expr {$y1 - 0.115}] [expr {[gx cr2 6] + 5.0}] [expr {$y1 + 0.115}]
set x [gx cr0 0]
via1 $x $y0
via1 $x $y1
vwire metal2 $x $y0 $y1
# out east on the lower band
set x [expr {$cr_rr + 1.0}]
rect metal1 $x2 [expr {$y0 - 0.115}] [expr {$x + 0.16}] [expr {$y0 + 0.115}]
via1 $x $y0 h
track $y0 $x $spine(ref_c)
onspine ref_c $y0

# vss stripes
for {set k 0} {$k <= 8} {incr k} {
    set x [sx cr0 $k]
    foreach r {0 1 2} {
        if {$k <= [dv cr$r nf]} {
            via1 $x [dv cr$r y]
        }
    }
    set stops [list $cr_rb $cr_tap]
    if {$k <= 7} {
        lappend stops $cr_rt
    }
    vwire metal2 $x $cr_rb [lindex $stops end]
    foreach y $stops {
        lift $x $y h
    }
}
set y [expr {[dv cr0 y] - 2.0}]
lift $cr_rr $y
track $y $cr_rr $spine(vss)
onspine vss $y

# ----------------------------------------------------------------------------
# Spines
# ----------------------------------------------------------------------------

foreach net [array names spine] {
    set ys $reach($net)
    vwire metal3 $spine($net) [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
}

foreach area $cuts {
    rect {*}$area
}

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
# Labels sit on bare metal, clear of any cut. byp_b is labelled too, as
# the testbenches probe it.

port_label vdd   metal3 $spine(vdd) [expr {$vdd_y - 1.0}] 1
port_label vss   metal3 $spine(vss) [expr {$rail_y + 1.0}] 2
port_label en_b  metal2 [expr {$east_edge - 0.3}] [ch en_b] 3
port_label pbias metal2 [expr {$east_edge - 0.3}] [ch pbias] 4
port_label vref  metal3 $spine(vref) [expr {$out_vref + 1.0}] 5
port_label fb    metal2 [expr {$east_edge - 0.3}] [ch fb] 6
port_label ref   metal2 [expr {$mc_ring_r + 1.5}] $ref_y 7
net_label  byp_b metal3 $spine(byp_b) [expr {$out_byp + 1.0}]

# ----------------------------------------------------------------------------
# Views
# ----------------------------------------------------------------------------

cellname delete (UNNAMED)
writeall force
gds write loden_refbuf
quit -noprompt
