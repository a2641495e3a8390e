# ----------------------------------------------------------------------------
# loden_bias.tcl  Magic layout of the bias reference
# ----------------------------------------------------------------------------

set cell    loden_bias
set out_dir build/layout/$cell

# ----------------------------------------------------------------------------
# Device sizes
# ----------------------------------------------------------------------------
# Widths and lengths are those of cells/loden_bias.sch in um. The gate is
# contacted on one side only, so the drains and sources leave the other way.

set unit_n    {w 1    l 4}
set unit_p    {w 2    l 4}
set injector  {w 0.42 l 4}
set pull_up   {w 0.42 l 15}
set switch_n  {w 0.42 l 0.5}
set inverter  {w 0.84 l 0.5}
set hold_p    {w 0.42 l 0.5}
set rb_length 86

set gate_up   {nf 1 guard 0 topc 1 botc 0}
set gate_down {nf 1 guard 0 topc 0 botc 1}

# ----------------------------------------------------------------------------
# Floor plan
# ----------------------------------------------------------------------------
# Rows from the bottom: R_B turned on its side, the NMOS row and the PMOS
# row. Horizontal metal2 tracks run below, between and above the rows, one
# for each net, and metal3 spines join the tracks of the nets that cross
# rows. Values are in um.

# A ring side is a 0.17 um contact with 0.12 um of diffusion either side.
set ring_width  0.41
set cell_gap    0.6

set nmos_x      1.5
set pmos_x      2.0
set rb_y        1.6
set nmos_y      7.0
set pmos_y      12.6
set nwell_y     8.8
set spine_x     55.5    ;# right of the NMOS row
set spine_pitch 1.0
set spine_nets  {pbias nbias en kick}

set tracks {
    below  {rb 3.0 vss 3.7 pbias 4.4 nbias 5.1 kick 5.8 en 6.5}
    middle {nbias 9.3 kick 10.0 en_b 10.7 pbias 11.4 en 12.1}
    above  {pbias 16.6 nbias 17.3 en 18.0 kick 18.7}
}
set vdd_rail_y  19.6

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------
# Coordinates are in um and land on the 5 nm grid (200 internal units).

proc grid {value} {
    return [expr {int(round($value * 200.0))}]
}

proc um {value} {
    return [expr {$value / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1]i [grid $y1]i [grid $x2]i [grid $y2]i
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Contact cuts are kept back and painted after all metal, because metal
# painted over a cut replaces it.
set cuts {}

proc cut {layer x y half} {
    global cuts
    lappend cuts [list $layer [expr {$x - $half}] [expr {$y - $half}] \
                              [expr {$x + $half}] [expr {$y + $half}]]
}

proc via1 {x y} {
    square metal1 $x $y 0.16
    square metal2 $x $y 0.16
    cut via1 $x $y 0.13
}

proc via2 {x y} {
    square metal2 $x $y 0.185
    square metal3 $x $y 0.2
    cut via2 $x $y 0.14
}

# One kit device with its lower left corner at x y; returns its right edge
proc place {name device x y params} {
    box values [grid $x]i [grid $y]i [grid $x]i [grid $y]i
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$params
    return [lindex [bounds $name] 2]
}

proc bounds {name} {
    select cell $name
    set corners [box values]
    select clear
    return [lmap value $corners {um $value}]
}

# Metal1 of one terminal of a placed device, in the top cell. The side is
# left, right or gate for a transistor and left or right for R_B, which is
# placed turned by 90 degrees. The generated cells carry no labels, so the
# metal is found by its place in the device.
proc pin {name side} {
    global cell
    set outer [bounds $name]
    set master [instance list celldef $name]
    set turned [expr {[instance list orient $name] == 90}]
    set length [dict get [cellname list property $master parameters] l]
    set half [grid [expr {$length / 2.0}]]
    load $master
    select top cell
    lassign [box values] x1 y1 x2 y2
    switch $side/$turned {
        left/0  {box values ${x1}i ${y1}i -${half}i ${y2}i}
        right/0 {box values ${half}i ${y1}i ${x2}i ${y2}i}
        gate/0  {box values -${half}i ${y1}i ${half}i ${y2}i}
        left/1  {box values ${x1}i ${y1}i ${x2}i 0i}
        right/1 {box values ${x1}i 0i ${x2}i ${y2}i}
    }
    select area metal1
    lassign [select bbox] a b c d
    select clear
    load $cell
    lassign $outer px py
    if {$turned} {
        # Magic turns (x, y) into (y, -x)
        set dx [expr {[grid $px] - $y1}]
        set dy [expr {[grid $py] + $x2}]
        return [lmap value [list [expr {$b + $dx}] [expr {$dy - $c}] \
                                 [expr {$d + $dx}] [expr {$dy - $a}]] {um $value}]
    }
    set dx [expr {[grid $px] - $x1}]
    set dy [expr {[grid $py] - $y1}]
    return [lmap value [list [expr {$a + $dx}] [expr {$b + $dy}] \
                             [expr {$c + $dx}] [expr {$d + $dy}]] {um $value}]
}

proc midpoint {area} {
    lassign $area x1 y1 x2 y2
    return [expr {round(($x1 + $x2) * 100.0) / 200.0}]
}

# ----------------------------------------------------------------------------
# Wiring helpers
# ----------------------------------------------------------------------------
# A terminal reaches its net's track by a metal1 stub and a via. Every
# track spans the stubs that reach it, and the spine of its net if any.

proc track_y {channel net} {
    global tracks
    return [dict get $tracks $channel $net]
}

proc stub {channel net x from} {
    global reach
    set y [track_y $channel $net]
    if {$from > $y} {
        rect metal1 [expr {$x - 0.115}] [expr {$y - 0.16}] [expr {$x + 0.115}] $from
    } else {
        rect metal1 [expr {$x - 0.115}] $from [expr {$x + 0.115}] [expr {$y + 0.16}]
    }
    via1 $x $y
    lappend reach($channel,$net) $x
}

# Diffusion terminal down (NMOS) or up (PMOS) to a track
proc drop {name side net} {
    set area [pin $name $side]
    stub below $net [midpoint $area] [expr {[lindex $area 1] + 0.1}]
}

proc lift {name side net} {
    set area [pin $name $side]
    stub above $net [midpoint $area] [expr {[lindex $area 3] - 0.1}]
}

# Gate contacts joined by a metal1 bar, then taken to the middle track
proc gates {net names {from {}}} {
    set first [pin [lindex $names 0] gate]
    set last  [pin [lindex $names end] gate]
    lassign $first x1 y1
    lassign $last - - x2 y2
    rect metal1 $x1 $y1 $x2 $y2
    if {$from eq {}} {
        set from [lindex $names 0]
    }
    set area [pin $from gate]
    if {[track_y middle $net] > $y2} {
        stub middle $net [midpoint $area] [expr {$y2 - 0.1}]
    } else {
        stub middle $net [midpoint $area] [expr {$y1 + 0.1}]
    }
}

# Every terminal of a dummy on one metal1 plate, down to vss
proc dummy {name} {
    lassign [pin $name left] x1 - - y2
    lassign [pin $name right] - - x2
    lassign [pin $name gate] - y1
    rect metal1 $x1 $y1 $x2 $y2
    stub below vss [midpoint [list $x1 0 $x2 0]] [expr {$y1 + 0.1}]
}

# Diffusion, contact and local interconnect strips round a box; metal1 too
# where the ring carries a supply
proc ring {diffusion contact x1 y1 x2 y2 {metal {}}} {
    global ring_width cuts
    set w $ring_width
    set c1 0.12
    set c2 [expr {$w - 0.12}]
    foreach layer [list $diffusion locali {*}$metal] {
        rect $layer $x1 $y1 $x2 [expr {$y1 + $w}]
        rect $layer $x1 [expr {$y2 - $w}] $x2 $y2
        rect $layer $x1 $y1 [expr {$x1 + $w}] $y2
        rect $layer [expr {$x2 - $w}] $y1 $x2 $y2
    }
    set layers [list $contact]
    if {$metal ne {}} {
        lappend layers mcon
    }
    foreach layer $layers {
        lappend cuts [list $layer [expr {$x1 + $c1}] [expr {$y1 + $c1}] [expr {$x2 - $c1}] [expr {$y1 + $c2}]]
        lappend cuts [list $layer [expr {$x1 + $c1}] [expr {$y2 - $c2}] [expr {$x2 - $c1}] [expr {$y2 - $c1}]]
        lappend cuts [list $layer [expr {$x1 + $c1}] [expr {$y1 + 0.6}] [expr {$x1 + $c2}] [expr {$y2 - 0.6}]]
        lappend cuts [list $layer [expr {$x2 - $c2}] [expr {$y1 + 0.6}] [expr {$x2 - $c1}] [expr {$y2 - 0.6}]]
    }
}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
# M1 sits among the four M2 units with a dummy at each end. M3 and M4 share
# one orientation. The pull-up stack abuts in one row, drain to source.

load $cell
catch {cellname delete (UNNAMED)}

set x $nmos_x
foreach {name device size gate} {
    dl  nfet_01v8 unit_n   gate_down
    m2a nfet_01v8 unit_n   gate_up
    m2b nfet_01v8 unit_n   gate_up
    m1  nfet_01v8 unit_n   gate_up
    m2c nfet_01v8 unit_n   gate_up
    m2d nfet_01v8 unit_n   gate_up
    dr  nfet_01v8 unit_n   gate_down
    ms  nfet_01v8 unit_n   gate_up
    mi  nfet_01v8 injector gate_up
    mko nfet_01v8 switch_n gate_up
    men nfet_01v8 switch_n gate_up
    mno nfet_01v8 switch_n gate_up
} {
    set x [expr {[place $name $device $x $nmos_y [concat [set $size] [set $gate]]] + $cell_gap}]
}

set x $pmos_x
foreach {name device size} {
    m3   pfet_01v8_lvt unit_p
    m4   pfet_01v8_lvt unit_p
    mpo  pfet_01v8     hold_p
    mep  pfet_01v8     inverter
    mpu1 pfet_01v8_lvt pull_up
    mpu2 pfet_01v8_lvt pull_up
    mpu3 pfet_01v8_lvt pull_up
    mpu4 pfet_01v8_lvt pull_up
    mpu5 pfet_01v8_lvt pull_up
    mpu6 pfet_01v8_lvt pull_up
} {
    set x [expr {[place $name $device $x $pmos_y [concat [set $size] $gate_down]] + $cell_gap}]
}
set pmos_end $x

place rb res_high_po_0p35 0 0 [list l $rb_length guard 0]
select cell rb
rotate 90
select cell rb
move to [grid $nmos_x]i [grid $rb_y]i
select clear

# ----------------------------------------------------------------------------
# Wells and rings
# ----------------------------------------------------------------------------
# The PMOS row sits in one nwell inside an n-tap ring of local interconnect,
# whose top side carries metal1 as the vdd rail. The p-tap ring round the
# whole block carries metal1 and is vss, the only ground.

set nring [list 0.9 [expr {$nwell_y + 0.18}] [expr {$pmos_end + $ring_width}] \
               [expr {$vdd_rail_y + $ring_width / 2}]]
lassign $nring nx1 ny1 nx2 ny2
rect nwell [expr {$nx1 - 0.18}] $nwell_y [expr {$nx2 + 0.18}] [expr {$ny2 + 0.18}]
ring nsubdiff nsubdiffcont {*}$nring
rect metal1 $nx1 [expr {$ny2 - $ring_width}] $nx2 $ny2
lappend cuts [list mcon [expr {$nx1 + 0.12}] [expr {$ny2 - $ring_width + 0.12}] \
                        [expr {$nx2 - 0.12}] [expr {$ny2 - 0.12}]]

set width  [expr {$nx2 + 0.18 + 0.5 + $ring_width}]
set height [expr {$ny2 + 0.18 + 0.5 + $ring_width}]
ring psubdiff psubdiffcont 0 0 $width $height metal1

# ----------------------------------------------------------------------------
# NMOS row
# ----------------------------------------------------------------------------

dummy dl
dummy dr
foreach name {m2a m2b m2c m2d} {
    drop $name left  rb
    drop $name right pbias
}
foreach {name net} {m1 nbias ms kick mi pbias mko kick men en mno nbias} {
    drop $name left  vss
    drop $name right $net
}
gates nbias {m2a m2b m1 m2c m2d} m1
gates nbias ms
gates kick  mi
gates en_b  {mko men mno} men

# R_B from the M2 sources to the ring
set rb_end [pin rb left]
stub below rb [midpoint $rb_end] [expr {[lindex $rb_end 1] + 0.05}]
set vss_end [pin rb right]
set x [midpoint $vss_end]
rect metal1 [expr {$x - 0.115}] 0.2 [expr {$x + 0.115}] [expr {[lindex $vss_end 3] - 0.05}]

via1 [expr {$ring_width / 2}] [track_y below vss]
lappend reach(below,vss) [expr {$ring_width / 2}]

# ----------------------------------------------------------------------------
# PMOS row
# ----------------------------------------------------------------------------

foreach {name net} {m3 pbias m4 nbias mpo pbias mep en mpu6 kick} {
    lift $name right $net
}
foreach {name side} {m3 left m4 left mpo left mep left mpu1 left} {
    set area [pin $name $side]
    set x [midpoint $area]
    rect metal1 [expr {$x - 0.115}] [expr {[lindex $area 3] - 0.1}] [expr {$x + 0.115}] $vdd_rail_y
}
foreach {upper lower} {mpu1 mpu2 mpu2 mpu3 mpu3 mpu4 mpu4 mpu5 mpu5 mpu6} {
    lassign [pin $upper right] x1 y1
    lassign [pin $lower left] - - x2 y2
    rect metal1 $x1 $y1 $x2 $y2
}
gates pbias {m3 m4}
gates en    mpo
gates en_b  {mep mpu1 mpu2 mpu3 mpu4 mpu5 mpu6} mep

# ----------------------------------------------------------------------------
# Spines and tracks
# ----------------------------------------------------------------------------

set x $spine_x
foreach net $spine_nets {
    set low  [track_y below $net]
    set high [track_y above $net]
    rect metal3 [expr {$x - 0.2}] [expr {$low - 0.2}] [expr {$x + 0.2}] [expr {$high + 0.2}]
    foreach channel {below middle above} {
        if {[dict exists $tracks $channel $net]} {
            via2 $x [track_y $channel $net]
            lappend reach($channel,$net) $x
        }
    }
    set spine($net) $x
    set x [expr {$x + $spine_pitch}]
}

foreach key [array names reach] {
    lassign [split $key ,] channel net
    set y [track_y $channel $net]
    set places [lsort -real $reach($key)]
    rect metal2 [expr {[lindex $places 0] - 0.185}] [expr {$y - 0.15}] \
                [expr {[lindex $places end] + 0.185}] [expr {$y + 0.15}]
}

foreach area $cuts {
    rect {*}$area
}

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
# Each label sits on bare metal, clear of any cut.

proc port_label {name layer x y index} {
    box values [grid $x]i [grid $y]i [grid $x]i [grid $y]i
    label $name c $layer
    port make $index
}

set en_b_x [lindex [lsort -real $reach(middle,en_b)] 0]
set vdd_x  [midpoint [pin m3 left]]
port_label vdd   metal1 $vdd_x [expr {$vdd_rail_y - 0.8}] 1
port_label vss   metal1 [midpoint [pin rb right]] 1.0 2
port_label en_b  metal2 [expr {$en_b_x + 1.0}] [track_y middle en_b] 3
port_label pbias metal3 $spine(pbias) [expr {[track_y middle pbias] + 0.35}] 4
port_label nbias metal3 $spine(nbias) [expr {[track_y middle nbias] + 0.35}] 5

# ----------------------------------------------------------------------------
# Views
# ----------------------------------------------------------------------------

select top cell
file mkdir $out_dir
cd $out_dir
save $cell
writeall force
gds write $cell
quit -noprompt
