# tusmix_bias layout, drawn in Magic batch mode from the project root
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/tusmix_bias.tcl

set out build/layout
file mkdir $out
set kit $::env(PDK_ROOT)/ihp-sg13g2

# Resistor lengths in um, and the number of straight pieces each is drawn in
set rb_length 240
set rsu_length 73.5
set rnm_length 25.7
set rb_pieces 6
set rsu_pieces 4
set rnm_pieces 1

proc piece {length count} {
    return [format %.2f [expr {double($length) / $count}]]
}
set rb_piece [piece $rb_length $rb_pieces]
set rsu_piece [piece $rsu_length $rsu_pieces]
set rnm_piece [piece $rnm_length $rnm_pieces]

# Device cells
# Nx=1 HBTs come from the kit's GDS, everything else from the kit's KLayout
# PCells, read back with 'gds readonly true' so that their layers stay.
set devices [list \
    npn13G2_nx2 npn13G2 "Nx=2" \
    npn13G2_nx8 npn13G2 "Nx=8" \
    rsil_40 rsil "w=0.5u l=40u" \
    rsil_rb rsil "w=1u l=${rb_piece}u" \
    rhigh_rsu rhigh "w=0.5u l=${rsu_piece}u" \
    rhigh_rnm rhigh "w=0.5u l=${rnm_piece}u" \
    rppd_unit rppd "w=0.5u l=19.44u" \
    rppd_rp rppd "w=1u l=4.05u" \
    rppd_reb rppd "w=2u l=1.3u" \
    rppd_rcf rppd "w=0.5u l=8.6u" \
    rppd_rec rppd "w=0.5u l=1.57u" \
    rppd_rci rppd "w=1u l=1.8u" \
    rppd_rff rppd "w=0.5u l=20.3u" \
    rppd_ref rppd "w=0.5u l=11.6u" \
    rppd_rfi rppd "w=0.5u l=4u" \
    rppd_rdf rppd "w=0.5u l=28.3u" \
    rppd_redt rppd "w=0.5u l=3.66u" \
    rppd_rkg rppd "w=0.5u l=9.6u" \
    pmos_switch0 pmos "w=2u l=0.13u ng=1" \
    pmos_switch1 pmos "w=4u l=0.13u ng=1" \
    pmos_switch2 pmos "w=8u l=0.13u ng=2" \
    pmos_switch3 pmos "w=16u l=0.13u ng=4" \
    pmos_switch4 pmos "w=32u l=0.13u ng=8" \
    pmos_0p3 pmos "w=0.3u l=0.13u ng=1" \
    nmos_0p15 nmos "w=0.15u l=0.13u ng=1" \
    pmoshv_2 pmosHV "w=2u l=0.45u ng=1" \
    pmoshv_kick pmosHV "w=1u l=0.9u ng=1" \
    pmoshv_10 pmosHV "w=10u l=0.7u ng=1" \
    nmoshv_2 nmosHV "w=2u l=0.45u ng=1" \
    ntap_1 ntap1 "w=1u l=1u" \
    cmim_20 cmim "w=20u l=20u" \
    cmim_10 cmim "w=10u l=10u" \
    cmim_25 cmim "w=25u l=25u"]

set python python3
if {[info exists ::env(PYTHON_EXE)]} { set python $::env(PYTHON_EXE) }
set pcells {
import os, sys
root = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [root, root + "/pycell4klayout-api/source/python"]
import pya
import sg13g2_pycell_lib

layout = pya.Layout()
dbu = layout.dbu
words = sys.argv[2].split("|")
for name, kind, values in zip(*[iter(words)] * 3):
    params = dict(item.split("=") for item in values.split())
    if kind == "npn13G2":
        params = {"Nx": int(params["Nx"])}
    made = layout.create_cell(kind, "SG13_dev", params)
    cell = layout.create_cell(name)
    cell.copy_tree(made)

    def box(layer, x1, y1, x2, y2):
        index = layout.layer(layer, 0)
        cell.shapes(index).insert(pya.Box(round(x1 / dbu), round(y1 / dbu), round(x2 / dbu), round(y2 / dbu)))

    # gate contact above the channel, inside the well and the thick oxide
    if name == "pmoshv_2":
        box(5, 0.34, 2.0, 0.79, 2.9)
        box(5, 0.265, 2.9, 0.865, 3.5)
        box(6, 0.485, 3.12, 0.645, 3.28)
        box(8, 0.265, 2.9, 0.865, 3.5)
        box(44, -0.62, 2.0, 1.75, 4.0)
        box(31, -0.62, 2.0, 1.75, 4.0)
    if name == "pmoshv_kick":
        box(5, 0.34, 1.0, 1.24, 2.5)
        box(6, 0.71, 2.12, 0.87, 2.28)
        box(8, 0.49, 1.9, 1.09, 2.5)
        box(44, -0.62, 1.0, 2.2, 3.0)
        box(31, -0.62, 1.0, 2.2, 3.0)
    if name == "nmoshv_2":
        box(5, 0.34, 2.0, 0.79, 2.9)
        box(5, 0.265, 2.9, 0.865, 3.5)
        box(6, 0.485, 3.12, 0.645, 3.28)
        box(8, 0.265, 2.9, 0.865, 3.5)
        box(44, -0.27, 2.0, 1.4, 4.0)
    # The mirror's finger spans its whole 3 um pitch in the well and the thick
    # oxide, so that the fingers of a row merge into one region of each.
    if name == "pmoshv_10":
        box(5, 0.34, 10.0, 1.04, 11.4)
        box(6, 0.61, 10.92, 0.77, 11.08)
        box(8, 0.39, 10.7, 0.99, 11.3)
        box(44, -0.66, -0.62, 2.34, 12.0)
        box(31, -0.66, -0.62, 2.34, 12.0)
layout.cleanup()
layout.write(sys.argv[1])
}
set env(PYTHONPYCACHEPREFIX) [file normalize $out/pycache]
exec $python - $out/bias_devices.gds [join $devices |] << $pcells >@ stdout 2>@ stderr

drc off
random seed 1
gds readonly true
gds read $kit/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
gds read $out/bias_devices.gds
load tusmix_bias -quiet
select top cell

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc place {cell x y} {
    box values $x $y $x $y
    getcell $cell child 0 0 parent $x $y
}

# stack of vias from metal $low up to metal $high, centred on x y
proc stack {low high x y {half 0.3}} {
    for {set level $low} {$level < $high} {incr level} {
        if {$level == 5} {
            rect via5 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
            rect metal6 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
        } else {
            rect via$level [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        }
    }
}

# horizontal and vertical wires of width 0.6 unless given
proc hwire {layer x1 x2 y {width 0.6}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}
proc vwire {layer x y1 y2 {width 0.6}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name FreeSans 0.4 0 0 0 c $layer
}

# Inner nets are labelled too, so that the extracted netlist keeps the
# schematic's names for the nets that the benches probe.
proc tag {name layer x y} {
    box values $x $y $x $y
    label $name FreeSans 0.4 0 0 0 c $layer
}

# DAC array
# Three rows of 17 unit cells between dummy columns, each unit an Nx=1 HBT
# over its own 0.5 um rppd. Letters name the device that a unit belongs to
# (0 to 3: QD0 to QD3, A and B: QD4A and QD4B, M and N: QM0 and QM1, x: dummy).
# The lower row is the upper one turned by 180 degrees and the middle row is
# symmetric about QD0, so every device has its centroid on QD0.
set units {
    {B 3 M A N B 3 2 x M A N B 3 M A N}
    {x M A N B 3 2 1 0 1 2 3 B N A M x}
    {N A M 3 B N A M x 2 3 B N A M 3 B}
}
# collector track and emitter track of each letter; emitter track 8 is VSS
array set track {
    0 {0 0}  1 {1 1}  2 {2 2}  3 {3 3}  A {4 4}  B {4 5}  M {5 6}  N {5 7}  x {- 8}
}
set collectors {D0 D1 D2 D3 D4 NM}
set emitters {ED0 ED1 ED2 ED3 ED4A ED4B EM0 EM1}

# Bleeder row under the array: QDXA (P) and QDXB (Q) as units of the same
# kind, symmetric about the middle column, with VBBL on collector track 0
set bleeder {x x P Q P P Q P x P Q P P Q P x x}
array set bleeder_track {P {0 0}  Q {0 1}  x {- 8}}

set x0 20.0
set x1 172.0
set ydummy 66.0
set row_pitch 40.0
set rows {}
for {set r 4} {$r >= 1} {incr r -1} {
    lappend rows [expr {$ydummy + $r * $row_pitch}]
}
set ytop [lindex $rows 0]
set ybottom [lindex $rows 2]
set ybleed [lindex $rows 3]
set xvbbl 185.0
proc column {c} { return [expr {$::x0 + 12.0 + 8.0 * $c}] }
proc ctrack {yh k} { return [expr {$yh + 2.2 + 0.9 * $k}] }
proc etrack {yh j} { return [expr {$yh - 2.8 - 0.9 * $j}] }

# Metal4 spines beside the array: collectors on both sides, emitters and VSS on the left
proc lspine {i} { return [expr {$::x0 - 1.0 - 0.9 * $i}] }
proc rspine {k} { return [expr {$::x1 + 1.0 + 0.9 * $k}] }
set xvss [lspine 14]

# VSS rail with substrate ties, joined to the spine and the left edge
proc rail {y} {
    rect metal1 0.2 [expr {$y - 0.4}] $::x1 [expr {$y + 0.4}]
    stack 1 4 $::xvss $y
    for {set c -1} {$c <= 17} {incr c} {
        place ptap1 [expr {[column $c] - 3.4}] [expr {$y - 0.39}]
    }
}

foreach yh $rows pattern [linsert $units end $bleeder] {
    set ry [expr {$yh - 31.1}]
    for {set c -1} {$c <= 17} {incr c} {
        set cx [column $c]
        set letter x
        if {$c >= 0 && $c <= 16} { set letter [lindex $pattern $c] }
        if {$yh == $ybleed} {
            lassign $bleeder_track($letter) k j
        } else {
            lassign $track($letter) k j
        }
        place npn13G2 $cx $yh
        place rppd_unit [expr {$cx + 0.25}] $ry

        # emitter down to the top of its resistor, and onto its track
        rect metal1 [expr {$cx + 0.2}] [expr {$ry + 19.57}] [expr {$cx + 0.8}] [expr {$ry + 20.5}]
        stack 1 2 [expr {$cx + 0.5}] [expr {$ry + 20.2}] 0.25
        rect metal2 [expr {$cx + 0.2}] [expr {$ry + 19.95}] [expr {$cx + 0.8}] [expr {$yh - 0.5}]
        stack 2 3 [expr {$cx + 0.5}] [etrack $yh $j]
        rect metal1 [expr {$cx + 0.27}] [expr {$ry - 1.0}] [expr {$cx + 0.73}] [expr {$ry - 0.13}]

        if {$letter eq "x"} {
            rect metal1 [expr {$cx - 0.35}] [expr {$yh - 1.26}] [expr {$cx + 0.35}] [expr {$yh + 1.25}]
        } else {
            rect metal1 [expr {$cx - 0.9}] [expr {$yh - 2.1}] [expr {$cx - 0.45}] [expr {$yh - 1.02}]
            set yc [ctrack $yh $k]
            rect metal1 [expr {$cx - 0.25}] [expr {$yh + 1.01}] [expr {$cx + 0.25}] [expr {$yc + 0.3}]
            stack 1 3 $cx $yc
        }
    }

    # base bar, tracks and their vias to the spines
    rect metal1 [expr {[lspine 5] - 0.3}] [expr {$yh - 2.1}] $x1 [expr {$yh - 1.7}]
    stack 1 4 [lspine 5] [expr {$yh - 1.9}]
    if {$yh == $ybleed} {
        # VBBL across to its spine, EDXA and EDXB within the row
        set yc [ctrack $yh 0]
        hwire metal3 [column 0] $xvbbl $yc
        stack 3 5 $xvbbl $yc
        foreach j {0 1} net {EDXA EDXB} {
            set ye [etrack $yh $j]
            hwire metal3 [column 0] [column 16] $ye
            tag $net metal3 [expr {[column 8] + 0.5}] $ye
        }
    } else {
        for {set k 0} {$k < 6} {incr k} {
            set yc [ctrack $yh $k]
            hwire metal3 [lspine $k] [rspine $k] $yc
            stack 3 4 [lspine $k] $yc
            stack 3 4 [rspine $k] $yc
        }
        for {set j 0} {$j < 8} {incr j} {
            set ye [etrack $yh $j]
            hwire metal3 [lspine [expr {6 + $j}]] [expr {$x1 - 0.3}] $ye
            stack 3 4 [lspine [expr {6 + $j}]] $ye
        }
    }
    set ye [etrack $yh 8]
    hwire metal3 $xvss [expr {$x1 - 0.3}] $ye
    stack 3 4 $xvss $ye

    # VSS track above the collector tracks. Without it they couple to the
    # resistor bodies of the row above, which the extraction gives as floating
    # nets, and those couplings of a few aF make every macro transient about
    # a third slower.
    set ys [ctrack $yh 6]
    hwire metal3 $xvss $x1 $ys
    stack 3 4 $xvss $ys
    rail [expr {$ry - 1.1}]
}

# Dummy resistors above the top row, both ends on VSS
set ry [expr {[lindex $rows 0] + $row_pitch - 31.1}]
for {set c -1} {$c <= 17} {incr c} {
    set cx [column $c]
    place rppd_unit [expr {$cx + 0.25}] $ry
    rect metal1 [expr {$cx + 0.27}] [expr {$ry - 1.0}] [expr {$cx + 0.73}] [expr {$ry - 0.13}]
    rect metal1 [expr {$cx + 0.27}] [expr {$ry + 19.57}] [expr {$cx + 0.73}] [expr {$ry + 20.5}]
}
rail [expr {$ry - 1.1}]
rail [expr {$ry + 20.6}]
set array_top [expr {$ry + 21.0}]

# Dummy HBTs below the bottom row, shorted to VSS
for {set c -1} {$c <= 17} {incr c} {
    set cx [column $c]
    place npn13G2 $cx $ydummy
    rect metal1 [expr {$cx - 0.35}] [expr {$ydummy - 4.5}] [expr {$cx + 0.35}] [expr {$ydummy + 1.25}]
}
rail [expr {$ydummy - 4.1}]

# Spines
for {set j 0} {$j < 8} {incr j} {
    vwire metal4 [lspine [expr {6 + $j}]] [etrack $ytop $j] [etrack $ybottom $j]
    tag [lindex $emitters $j] metal4 [lspine [expr {6 + $j}]] [expr {[etrack $ybottom $j] + 20.0}]
}
vwire metal4 $xvss [expr {$array_top - 0.4}] [expr {$ydummy - 4.1}]
rect metal1 0.2 [expr {$ydummy - 4.5}] 1.0 [expr {$array_top}]

# DAC switches
# MA0..MA4 on the left in a well on VBRF, MB0..MB4 on the right in a well on
# VBBL, each bank in one row with the widest switch next to its spines. The
# fingers are 4 um (2 um in MA0 and MB0), sources to a bar below, drains to a
# bar above and from there on Metal2 to the collector spines.
set bank_y 51.5
proc switch_y {k} { return [expr {45.0 + 3.0 * $k}] }
proc drain_y {k} { return [expr {$::bank_y + 6.5 + 0.9 * (4 - $k)}] }

# gate contact, with the poly pad's centre at x y
proc gate_contact {x y} {
    rect poly [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect pc [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal1 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}

# switch k with its active area's lower left corner at x, gate contact on
# the given side; returns the gate pad and the drain via
proc switch {k x side} {
    set y $::bank_y
    set fingers [lindex {1 1 2 4 8} $k]
    set height [expr {$k == 0 ? 2.0 : 4.0}]
    set width [expr {0.3 + 0.51 * $fingers}]
    place pmos_switch$k $x $y
    for {set s 0} {$s <= $fingers} {incr s} {
        set xs [expr {$x + 0.07 + 0.51 * $s}]
        if {$s % 2 == 0} {
            rect metal1 $xs [expr {$y - 0.8}] [expr {$xs + 0.16}] $y
        } else {
            rect metal1 $xs [expr {$y + $height}] [expr {$xs + 0.16}] [expr {$y + $height + 1.3}]
        }
    }
    set top [expr {$y + $height}]
    rect metal1 [expr {$x + 0.45}] [expr {$top + 0.9}] [expr {max($x + 0.85, $x + $width - 0.48)}] [expr {$top + 1.3}]
    set xd [expr {$x + 0.65}]
    stack 1 2 $xd [expr {$top + 1.1}] 0.2

    # gates joined by a poly bar above the channel
    if {$side eq "right"} {
        set xg [expr {$x + $width + 0.7}]
        rect poly [expr {$x + 0.34}] [expr {$top + 0.18}] $xg [expr {$top + 0.48}]
    } else {
        set xg [expr {$x - 0.7}]
        rect poly $xg [expr {$top + 0.18}] [expr {$x + $width - 0.34}] [expr {$top + 0.48}]
    }
    set yg [expr {$top + 0.33}]
    gate_contact $xg $yg
    stack 1 3 $xg $yg
    return [list $xg $yg $xd [expr {$top + 1.1}]]
}

# well with ties under the source bar, from x1 to x2
proc bank_well {x1 x2} {
    set y $::bank_y
    rect metal1 $x1 [expr {$y - 1.6}] $x2 [expr {$y - 0.6}]
    for {set x [expr {$x1 + 0.5}]} {$x < $x2 - 1.0} {set x [expr {$x + 5.0}]} {
        place ntap_1 $x [expr {$y - 2.4}]
    }
    rect nwell [expr {$x1 - 1.5}] [expr {$y - 3.2}] [expr {$x2 + 1.5}] [expr {$y + 6.0}]
}

for {set k 0} {$k < 5} {incr k} {
    # MAk, gate on the right, CODEk down to the bottom edge
    lassign [switch $k [expr {22.0 + 7.0 * (4 - $k)}] right] xg yg xd ydv
    set xcode($k) $xg
    vwire metal3 $xg 0.3 $yg
    set yd [drain_y $k]
    vwire metal2 $xd $ydv $yd
    hwire metal2 [lspine $k] $xd $yd
    stack 2 4 [lspine $k] $yd
    vwire metal4 [lspine $k] $yd [ctrack $ytop $k]

    # MBk, mirrored, gate on the left
    set width [expr {0.3 + 0.51 * [lindex {1 1 2 4 8} $k]}]
    lassign [switch $k [expr {170.0 - 7.0 * (4 - $k) - $width}] left] xg yg xd ydv
    set xcodeb($k) $xg
    set ycodeb($k) $yg
    vwire metal2 $xd $ydv $yd
    hwire metal2 $xd [rspine $k] $yd
    stack 2 4 [rspine $k] $yd
    vwire metal4 [rspine $k] $yd [ctrack $ytop $k]
    tag [lindex $collectors $k] metal4 [rspine $k] [expr {$yd + 10.0}]
}
tag NM metal4 [rspine 5] [ctrack $ybottom 5]
vwire metal4 [rspine 5] [ctrack $ytop 5] [ctrack $ybottom 5]
vwire metal4 [lspine 5] [ctrack $ytop 5] [expr {$ybleed - 1.9}]
bank_well 22.07 51.5
bank_well 138.7 169.93

# VBRF to the MA sources, VBBL on Metal5 to the MB sources
set ysource [expr {$bank_y - 0.8}]
hwire metal2 1.8 22.3 $ysource
stack 2 4 1.8 $ysource
stack 1 2 22.3 $ysource
stack 1 5 139.0 $ysource
hwire metal5 139.0 $xvbbl $ysource

# Code inverters MIN0..MIN4 and MIP0..MIP4 beside MB, the latter in a well on VDDL
set xn 200.0
set xp 205.0
for {set k 0} {$k < 5} {incr k} {
    set y [switch_y $k]
    set ycode [expr {40.6 + 0.9 * $k}]
    set xgate [expr {$xn - 1.0 - 0.9 * $k}]
    place nmos_0p15 $xn $y
    place pmos_0p3 $xp $y

    # CODEk from the left on Metal4, down to both gates
    stack 3 4 $xcode($k) $ycode
    hwire metal4 $xcode($k) $xgate $ycode
    stack 1 4 $xgate $ycode
    vwire metal1 $xgate $ycode [expr {$y - 1.2}]
    hwire metal1 $xgate [expr {$xp + 0.4}] [expr {$y - 1.2}]
    rect poly [expr {$xn + 0.37}] [expr {$y - 0.9}] [expr {$xn + 0.5}] [expr {$y - 0.1}]
    gate_contact [expr {$xn + 0.435}] [expr {$y - 1.2}]
    rect poly [expr {$xp + 0.34}] [expr {$y - 0.9}] [expr {$xp + 0.47}] [expr {$y - 0.1}]
    gate_contact [expr {$xp + 0.405}] [expr {$y - 1.2}]

    # CODEBk out to the gate of MBk
    rect metal1 [expr {$xn + 0.64}] [expr {$y + 0.02}] [expr {$xp + 0.23}] [expr {$y + 0.28}]
    rect metal1 [expr {$xn + 1.5}] [expr {$y - 0.6}] [expr {$xn + 2.1}] [expr {$y + 0.28}]
    stack 1 3 [expr {$xn + 1.8}] [expr {$y - 0.3}]
    vwire metal3 $xcodeb($k) $ycodeb($k) [expr {$y + 0.05}]
    hwire metal3 $xcodeb($k) [expr {$xn + 1.8}] [expr {$y + 0.05}]
    tag CODEB$k metal3 [expr {$xn - 4.0}] [expr {$y + 0.05}]

    # sources
    rect metal1 [expr {$xn - 0.15}] [expr {$y + 0.55}] [expr {$xn + 0.45}] [expr {$y + 1.15}]
    rect metal1 [expr {$xn + 0.07}] [expr {$y + 0.28}] [expr {$xn + 0.23}] [expr {$y + 0.55}]
    stack 1 2 [expr {$xn + 0.15}] [expr {$y + 0.85}]
    hwire metal2 [expr {$xn + 0.15}] [expr {$xp + 3.5}] [expr {$y + 0.85}]
    rect metal1 [expr {$xp + 0.58}] [expr {$y - 0.45}] [expr {$xp + 0.74}] $y
    rect metal1 [expr {$xp + 0.58}] [expr {$y - 0.45}] [expr {$xp + 2.1}] [expr {$y - 0.15}]
    place ntap_1 [expr {$xp + 1.3}] [expr {$y + 0.6}]
    place ptap1 [expr {$xn + 2.6}] [expr {$y + 0.46}]
    stack 1 2 [expr {$xn + 2.99}] [expr {$y + 0.85}] 0.25
}
rect nwell [expr {$xp - 0.6}] [expr {[switch_y 0] - 2.0}] [expr {$xp + 2.8}] [expr {[switch_y 4] + 2.0}]
vwire metal1 [expr {$xp + 1.8}] 0.3 [expr {[switch_y 4] + 1.0}]
vwire metal2 [expr {$xp + 3.5}] 39.5 [expr {[switch_y 4] + 0.85}]
pin VDDL metal1 [expr {$xp + 1.5}] 0 [expr {$xp + 2.1}] 1.0

# VSS across the bottom of the switches
hwire metal2 0.6 [expr {$xp + 3.5}] 39.5
stack 1 2 0.6 39.5
rect metal1 0.2 39.2 1.0 [expr {$ydummy - 4.1}]

# PTAT mirror
# MP1, MP2, MPS and MPM as 10 um fingers of one kind in one row, a dummy at
# each end (1: MP1, 2: MP2, S: MPS, M: MPM, d: dummy). Sources and the dummies
# go to the VBIAS track, drains to the track of their net, all on Metal2 across
# the fingers. MP1's drain goes straight up to the gate bar.
set mirror {d S S M S S S M S 1 M 2 S S M S S S M S S d}
array set mirror_track {d 2.0 S 4.0 M 8.0 2 6.0}
set xm 48.0
set ym 10.0
set fingers [llength $mirror]
set xlast [expr {$xm + 3.0 * ($fingers - 1)}]
for {set i 0} {$i < $fingers} {incr i} {
    set letter [lindex $mirror $i]
    set fx [expr {$xm + 3.0 * $i}]
    place pmoshv_10 $fx $ym
    rect metal1 [expr {$fx + 0.07}] [expr {$ym - 1.3}] [expr {$fx + 0.23}] $ym
    stack 1 2 [expr {$fx + 0.15}] [expr {$ym + 2.0}] 0.2
    if {$letter eq "1"} {
        rect metal1 [expr {$fx + 1.15}] [expr {$ym + 10.0}] [expr {$fx + 1.31}] [expr {$ym + 11.3}]
    } else {
        stack 1 2 [expr {$fx + 1.23}] [expr {$ym + $mirror_track($letter)}] 0.2
    }
    if {$letter eq "d"} {
        rect metal1 [expr {$fx + 0.07}] [expr {$ym + 10.0}] [expr {$fx + 0.23}] [expr {$ym + 13.8}]
        rect metal1 [expr {$fx + 0.07}] [expr {$ym + 10.7}] [expr {$fx + 0.6}] [expr {$ym + 11.3}]
    }
}
rect metal1 [expr {$xm + 3.39}] [expr {$ym + 10.7}] [expr {$xlast - 2.01}] [expr {$ym + 11.3}]
tag NG metal1 [expr {$xm + 30.0}] [expr {$ym + 11.0}]

# well ties along the bottom and the top
foreach y [list [expr {$ym - 1.9}] [expr {$ym + 13.2}]] {
    rect metal1 [expr {$xm - 0.4}] $y [expr {$xlast + 1.9}] [expr {$y + 0.6}]
    for {set x [expr {$xm + 1.0}]} {$x < $xlast} {set x [expr {$x + 6.0}]} {
        place ntap_1 $x [expr {$y - 0.2}]
    }
}
rect nwell [expr {$xm - 1.5}] [expr {$ym - 3.6}] [expr {$xlast + 3.2}] [expr {$ym + 14.8}]

# tracks: VBIAS from below, VBRF and NM out to the left on Metal4, NT and NG to the right
set xvbias [expr {$xm + 0.15}]
hwire metal2 $xvbias [expr {$xlast + 1.23}] [expr {$ym + 2.0}]
vwire metal2 $xvbias 2.5 [expr {$ym + 2.0}]
set xnt 117.0
set xng 116.0
foreach {net y x} [list VBRF 4.0 45.4 NM 8.0 46.4] {
    hwire metal2 $x [expr {$xlast - 1.77}] [expr {$ym + $y}]
    stack 2 4 $x [expr {$ym + $y}]
}
hwire metal4 1.8 45.4 [expr {$ym + 4.0}]
hwire metal4 9.5 46.4 [expr {$ym + 8.0}]
stack 4 5 9.5 [expr {$ym + 8.0}]
vwire metal5 9.5 [expr {$ym + 8.0}] 48.0
hwire metal5 9.5 [lspine 5] 48.0
stack 4 5 [lspine 5] 48.0
vwire metal4 [lspine 5] 48.0 [expr {$ybleed - 1.9}]
hwire metal2 [expr {$xm + 34.23}] $xnt [expr {$ym + 6.0}]
stack 2 4 $xnt [expr {$ym + 6.0}]
stack 1 2 [expr {$xlast - 2.31}] [expr {$ym + 11.0}] 0.2
hwire metal2 [expr {$xlast - 2.31}] $xng [expr {$ym + 11.0}]
stack 2 4 $xng [expr {$ym + 11.0}]

# PTAT pair
# QT1A..QT1D (Nx=1) and QT2A..QT2D (Nx=8) in two rows, the lower one the
# upper one mirrored, so both devices have their centroid in the middle.
# Every emitter drops on Metal2 to the track below its row, ER for QT2 and
# VSS for QT1 and the dummies. RP sits at the right end between the ER and
# VSS spines.
set xq 118.5
set rows_qt [list 27.0 {d 1 2 1 2 d} 15.0 {d 2 1 2 1 d}]
set xer 192.4
set xqvss 195.0
foreach {oy kinds} $rows_qt {
    set x $xq
    set first_emitter {}
    foreach kind $kinds {
        set o [expr {$x + 3.35}]
        if {$kind eq "2"} {
            place npn13G2_nx8 $o $oy
            set xe [expr {$o + 6.475}]
            set x [expr {$x + 19.65 + 1.3}]
        } else {
            place npn13G2 $o $oy
            set xe $o
            set x [expr {$x + 6.7 + 1.3}]
        }
        set ye [expr {$oy - ($kind eq "2" ? 3.0 : 3.9)}]
        rect metal2 [expr {$xe - 0.3}] [expr {$ye - 0.3}] [expr {$xe + 0.3}] [expr {$oy - 0.5}]
        stack 2 3 $xe $ye
        if {$kind eq "d"} {
            rect metal1 [expr {$o - 0.35}] [expr {$oy - 1.26}] [expr {$o + 0.35}] [expr {$oy + 1.25}]
            if {$first_emitter eq ""} { set first_emitter $xe }
        } else {
            rect metal1 [expr {$o - 0.9}] [expr {$oy - 2.1}] [expr {$o - 0.45}] [expr {$oy - 1.02}]
            set yc [expr {$oy + ($kind eq "2" ? 3.1 : 2.2)}]
            rect metal1 [expr {$xe - 0.25}] [expr {$oy + 1.01}] [expr {$xe + 0.25}] [expr {$yc + 0.3}]
            stack 1 3 $xe $yc
            set last($kind) $xe
            set lastbase $o
        }
    }

    # base bar, collector and emitter tracks
    rect metal1 [expr {$xnt - 0.3}] [expr {$oy - 2.1}] $lastbase [expr {$oy - 1.7}]
    stack 1 4 $xnt [expr {$oy - 1.9}]
    hwire metal3 $xnt $last(1) [expr {$oy + 2.2}]
    stack 3 4 $xnt [expr {$oy + 2.2}]
    hwire metal3 $xng $last(2) [expr {$oy + 3.1}]
    stack 3 4 $xng [expr {$oy + 3.1}]
    hwire metal3 [expr {$xq + 12.0}] $xer [expr {$oy - 3.0}]
    stack 3 4 $xer [expr {$oy - 3.0}]
    hwire metal3 $first_emitter $xqvss [expr {$oy - 3.9}]
    stack 3 4 $xqvss [expr {$oy - 3.9}]

    # VSS rail with substrate ties
    set yrail [expr {$oy - 5.0}]
    rect metal1 [expr {$xq - 1.0}] [expr {$yrail - 0.4}] [expr {$xqvss + 0.3}] [expr {$yrail + 0.4}]
    for {set x [expr {$xq + 1.0}]} {$x < $xqvss - 1.0} {set x [expr {$x + 6.0}]} {
        place ptap1 $x [expr {$yrail - 0.39}]
    }
    stack 1 4 $xqvss $yrail
}
vwire metal4 $xnt 5.5 29.2
vwire metal4 $xng 18.1 30.1
vwire metal4 $xer 12.0 24.0
vwire metal4 $xqvss 10.0 39.5
stack 2 4 $xqvss 39.5
tag NT metal4 $xnt 20.0
tag ER metal4 $xer 18.0

place rppd_rp 193.2 16.0
rect metal1 $xer 20.2 194.18 20.76
stack 1 4 $xer 20.48
rect metal1 193.22 15.44 [expr {$xqvss + 0.3}] 15.87
stack 1 4 $xqvss 15.7

# RSU from VBIAS up and down to NT
proc meander {cell length x y count} {
    for {set i 0} {$i < $count} {incr i} {
        set xi [expr {$x + 2.0 * $i}]
        place $cell $xi $y
        if {$i < $count - 1} {
            if {$i % 2 == 0} {
                rect metal1 [expr {$xi + 0.02}] [expr {$y + $length + 0.15}] [expr {$xi + 2.48}] [expr {$y + $length + 0.41}]
            } else {
                rect metal1 [expr {$xi + 0.02}] [expr {$y - 0.41}] [expr {$xi + 2.48}] [expr {$y - 0.15}]
            }
        }
    }
}
meander rhigh_rsu $rsu_piece 196.5 11.0 $rsu_pieces
stack 1 2 196.75 10.72 0.2
vwire metal2 196.75 2.5 10.72
stack 1 3 202.75 10.72
vwire metal3 202.75 10.72 17.2
hwire metal3 $last(1) 202.75 17.2

# RNM under CM, from the NM track up to the VSS line under the switches
set xnm 15.75
set ynm [expr {39.5 - 0.28 - $rnm_piece}]
meander rhigh_rnm $rnm_piece $xnm $ynm $rnm_pieces
stack 1 2 [expr {$xnm + 0.25}] 39.5 0.2
stack 1 3 [expr {$xnm + 0.25}] [expr {$ynm - 0.28}]
vwire metal3 [expr {$xnm + 0.25}] [expr {$ynm - 0.28}] [expr {$ym + 8.0}]
stack 3 4 [expr {$xnm + 0.25}] [expr {$ym + 8.0}]

# Power-down pull-downs and start-up kick
# MPDNM on the NM track left of the mirror, MPDNG and MKG above the mirror's
# gate line, MPDNT below the QT pair. BOFF runs along the bottom edge on Metal4.
set yboff 1.2
proc pulldown {x y} {
    place nmoshv_2 $x $y
    return [list [expr {$x + 0.565}] [expr {$y + 3.2}]]
}

# MPDNM, drain down onto the NM track. BOFF comes up on Metal3 between CODE1
# and CODE2, because the VBRF and NM tracks block Metal4 here.
lassign [pulldown 42.0 19.5] xg yg
rect metal1 [expr {$xg - 1.6}] [expr {$yg - 0.3}] $xg [expr {$yg + 0.3}]
stack 1 3 41.0 $yg
vwire metal3 41.0 $yboff $yg
stack 3 4 41.0 $yboff
rect metal1 42.9 18.0 43.06 19.5
stack 1 4 42.98 18.0
stack 1 2 42.15 21.0 0.2
vwire metal2 42.15 21.0 39.5 0.4
place ptap1 40.3 19.5
rect metal1 40.9 19.5 42.23 19.9

# MPDNG, drain down onto the NG track
lassign [pulldown 110.0 28.5] xg yg
rect metal1 $xg [expr {$yg - 0.3}] 112.3 [expr {$yg + 0.3}]
stack 1 4 112.0 $yg
vwire metal4 112.0 $yboff $yg
stack 1 2 110.98 29.0 0.2
vwire metal2 110.98 [expr {$ym + 11.0}] 29.0
stack 1 2 110.15 29.0 0.2
vwire metal2 110.15 29.0 39.5 0.4
place ptap1 108.3 28.5
rect metal1 108.9 28.5 110.23 28.9

# MPDNT, source up to the QT rail, drain over to the NT spine
lassign [pulldown 119.0 4.5] xg yg
rect metal1 $xg [expr {$yg - 0.3}] 121.6 [expr {$yg + 0.3}]
stack 1 4 121.3 $yg
vwire metal4 121.3 $yboff $yg
rect metal1 118.3 4.5 119.23 4.9
rect metal1 118.3 4.5 118.7 10.0
stack 1 2 119.98 5.5 0.2
hwire metal2 $xnt 119.98 5.5
stack 2 4 $xnt 5.5

hwire metal4 41.0 121.3 $yboff
pin BOFF metal4 69.7 0 70.3 1.0

# MKG in a bump of the mirror's well, source down to the gate bar, RKG to
# VSS on the right
set xk 98.0
set yk 27.0
place pmoshv_kick $xk $yk
rect nwell [expr {$xk - 0.62}] [expr {$ym + 14.0}] [expr {$xk + 2.2}] [expr {$yk + 0.5}]
stack 1 2 [expr {$xk + 0.15}] [expr {$yk + 0.5}] 0.2
vwire metal2 [expr {$xk + 0.15}] [expr {$ym + 11.0}] [expr {$yk + 0.5}]
stack 1 2 [expr {$xk + 0.15}] [expr {$ym + 11.0}] 0.2
place rppd_rkg 104.0 [expr {$yk + 0.43}]
rect metal1 [expr {$xk + 1.35}] $yk 104.48 [expr {$yk + 0.4}]
tag NK metal1 101.5 [expr {$yk + 0.2}]
set rkg_top [expr {$yk + 0.43 + 9.73}]
rect metal1 104.02 $rkg_top 104.48 39.8
stack 1 2 104.25 39.5 0.2
set xkg [expr {$xk + 0.79}]
set ykg [expr {$yk + 2.2}]
stack 1 4 $xkg $ykg

# VBIAS from the bottom edge to the mirror and RSU, and up the left edge on Metal5
pin VBIAS metal2 10.0 0 10.6 1.0
vwire metal2 10.3 0.3 2.5
hwire metal2 3.0 196.75 2.5
stack 2 5 3.0 2.5

# CM, CA and CB over the reference, bottom plates to VSS
place cmim_10 13.0 27.5
rect metal6 12.98 37.0 14.62 48.82
stack 5 6 13.8 48.0
rect metal5 17.0 38.0 19.0 39.8
stack 2 5 18.0 39.5
place cmim_20 26.0 4.0
hwire metal6 1.8 26.5 14.0 1.64
stack 4 6 1.8 14.0
rect metal5 40.0 24.0 41.0 39.8
stack 2 5 40.5 39.5
place cmim_20 134.0 8.0
hwire metal6 153.5 $xvbbl 25.0 1.64
stack 5 6 $xvbbl 25.0
rect metal5 140.0 28.0 141.0 39.8
stack 2 5 140.5 39.5

# QB beside the VBBL end of the DAC, REB below it onto the middle row's VSS rail
set xb 189.0
set yrail [expr {[lindex $rows 1] - 32.2}]
set yb [expr {$yrail + 9.0}]
place npn13G2 $xb $yb
rect metal1 [expr {$xb - 0.925}] [expr {$yb - 1.26}] [expr {$xb - 0.625}] [expr {$yb + 1.25}]
rect metal1 [expr {$xb - 0.25}] [expr {$yb + 1.01}] [expr {$xb + 0.25}] [expr {$yb + 3.0}]
hwire metal1 $xvbbl $xb [expr {$yb + 2.7}]
stack 1 5 $xvbbl [expr {$yb + 2.7}]
place rppd_reb [expr {$xb - 1.0}] [expr {$yb - 6.42}]
rect metal1 [expr {$xb - 0.5}] [expr {$yb - 4.99}] [expr {$xb + 0.5}] [expr {$yb - 4.3}]
stack 1 2 [expr {$xb}] [expr {$yb - 4.6}] 0.25
rect metal2 [expr {$xb - 0.25}] [expr {$yb - 4.85}] [expr {$xb + 0.25}] [expr {$yb - 0.5}]
tag EB metal2 $xb [expr {$yb - 3.0}]
rect metal1 [expr {$xb - 0.98}] [expr {$yrail - 0.4}] [expr {$xb + 0.98}] [expr {$yb - 6.55}]
rect metal1 $x1 [expr {$yrail - 0.4}] [expr {$xb + 0.98}] [expr {$yrail + 0.4}]
place ptap1 [expr {$xb + 2.0}] [expr {$yrail - 0.39}]
rect metal1 [expr {$xb + 0.98}] [expr {$yrail - 0.4}] [expr {$xb + 2.78}] [expr {$yrail + 0.4}]

# Q1 reference: QAA to QAD between dummies on the edge that faces the core,
# emitters straight down to REAA to READ, dummy resistors under the dummies
set yq [expr {$array_top + 50.1}]
rect metal1 0.2 [expr {$yq - 4.3}] 74.0 [expr {$yq - 3.7}]
rect metal1 0.2 [expr {$yq - 48.9}] 210.0 [expr {$yq - 48.1}]
rect metal1 0.2 $array_top 1.0 [expr {$yq - 3.7}]
for {set x 3.0} {$x < 210.0} {set x [expr {$x + 6.0}]} {
    place ptap1 $x [expr {$yq - 48.89}]
}
foreach {c role} {20.0 dummy 30.0 EAA 40.0 EAB 50.0 EAC 60.0 EAD 70.0 dummy} {
    place npn13G2_nx2 [expr {$c - 0.925}] $yq
    place rsil_40 [expr {$c - 0.5}] [expr {$yq - 47.0}]
    rect metal1 [expr {$c - 0.5}] [expr {$yq - 6.93}] [expr {$c + 0.5}] [expr {$yq - 6.0}]
    stack 1 2 $c [expr {$yq - 6.4}] 0.25
    rect metal2 [expr {$c - 0.3}] [expr {$yq - 6.65}] [expr {$c + 0.3}] [expr {$yq - 0.5}]
    rect metal1 [expr {$c - 0.48}] [expr {$yq - 48.5}] [expr {$c + 0.48}] [expr {$yq - 47.07}]
    if {$role eq "dummy"} {
        rect metal1 [expr {$c - 1.275}] [expr {$yq - 1.26}] [expr {$c - 0.575}] [expr {$yq + 1.46}]
        stack 1 2 $c [expr {$yq - 4.0}]
    } else {
        rect metal1 [expr {$c - 1.9}] [expr {$yq - 1.26}] [expr {$c - 1.6}] [expr {$yq + 1.46}]
        rect metal1 [expr {$c - 0.5}] [expr {$yq + 1.02}] [expr {$c + 0.5}] [expr {$yq + 3.0}]
        tag $role metal2 $c [expr {$yq - 3.0}]
    }
}
hwire metal1 1.8 60.5 [expr {$yq + 2.7}]
stack 1 4 1.8 [expr {$yq + 2.7}]
vwire metal4 1.8 [expr {$ym + 4.0}] [expr {$yq + 2.7}]
pin VBRF metal1 41.7 [expr {$yq + 2.4}] 42.3 [expr {$yq + 6.0}]

# VCAS, VBEF and VBDET references: feed above each diode, emitter resistor
# below, isolation resistor on the left and the fast-charge PMOS on the right
set yr [expr {$yq - 29.0}]
proc diode {x feed emitter} {
    global yr
    place npn13G2 $x $yr
    rect metal1 [expr {$x - 0.925}] [expr {$yr - 1.26}] [expr {$x - 0.625}] [expr {$yr + 1.25}]
    rect metal1 [expr {$x - 0.25}] [expr {$yr + 1.01}] [expr {$x + 0.25}] [expr {$yr + 4.9}]
    place $feed [expr {$x - 0.25}] [expr {$yr + 5.0}]
    set length [lindex {8.6 20.3 28.3} [lsearch {rppd_rcf rppd_rff rppd_rdf} $feed]]
    set top [expr {$yr + 5.0 + $length}]
    rect metal1 [expr {$x - 0.3}] [expr {$top + 0.13}] [expr {$x + 0.3}] [expr {$top + 1.0}]
    set length [lindex {1.57 11.6 3.66} [lsearch {rppd_rec rppd_ref rppd_redt} $emitter]]
    place $emitter [expr {$x + 0.25}] [expr {$yr - 4.0 - $length}]
    rect metal1 [expr {$x + 0.2}] [expr {$yr - 3.87}] [expr {$x + 0.8}] [expr {$yr - 3.2}]
    stack 1 2 [expr {$x + 0.5}] [expr {$yr - 3.5}] 0.25
    rect metal2 [expr {$x + 0.2}] [expr {$yr - 3.75}] [expr {$x + 0.8}] [expr {$yr - 0.5}]
    rect metal1 [expr {$x + 0.27}] [expr {$::yq - 48.5}] [expr {$x + 0.73}] [expr {$yr - 4.0 - $length - 0.13}]
    return [expr {$top + 0.6}]
}

proc bypass {x isolation length} {
    global yr
    place $isolation [expr {$x - 4.0}] [expr {$yr + 5.0}]
    set top [expr {$yr + 5.0 + $length}]
    rect metal1 [expr {$x - 4.0}] [expr {$yr + 4.5}] [expr {$x + 4.23}] [expr {$yr + 4.9}]
    place pmoshv_2 [expr {$x + 4.0}] [expr {$yr + 7.0}]
    rect metal1 [expr {$x + 4.07}] [expr {$yr + 4.5}] [expr {$x + 4.23}] [expr {$yr + 7.0}]
    place ntap_1 [expr {$x + 2.0}] [expr {$yr + 7.5}]
    rect metal1 [expr {$x + 2.08}] [expr {$yr + 4.5}] [expr {$x + 2.92}] [expr {$yr + 8.4}]
    rect metal1 [expr {$x + 2.92}] [expr {$yr + 7.8}] [expr {$x + 4.23}] [expr {$yr + 8.2}]
    rect nwell [expr {$x + 1.6}] [expr {$yr + 6.3}] [expr {$x + 5.9}] [expr {$yr + 11.0}]
    # drain down to a pad beside the node bar, gate contact on top
    rect metal1 [expr {$x + 4.9}] [expr {$yr + 5.0}] [expr {$x + 5.06}] [expr {$yr + 7.0}]
    rect metal1 [expr {$x + 4.9}] [expr {$yr + 4.9}] [expr {$x + 5.5}] [expr {$yr + 5.5}]
    stack 1 2 [expr {$x + 5.2}] [expr {$yr + 5.2}]
    stack 1 3 [expr {$x + 4.565}] [expr {$yr + 10.2}]
    rect metal1 [expr {$x - 4.3}] [expr {$top + 0.13}] [expr {$x - 3.7}] [expr {$top + 1.0}]
    stack 1 2 [expr {$x - 4.0}] [expr {$top + 0.6}]
    return [expr {$top + 0.6}]
}

set top_edge [expr {$yq + 6.0}]
set feedtop(C) [diode 80.0 rppd_rcf rppd_rec]
set isotop(C) [bypass 80.0 rppd_rci 1.8]
set feedtop(F) [diode 100.0 rppd_rff rppd_ref]
set isotop(F) [bypass 100.0 rppd_rfi 4.0]
set feedtop(D) [diode 115.0 rppd_rdf rppd_redt]
foreach {x name} {80.0 NC 100.0 NF 115.0 VBDET} {
    tag $name metal1 [expr {$x - 2.0}] [expr {$yr + 4.7}]
}
foreach {x name} {80.0 EC 100.0 EF 115.0 EDT} {
    tag $name metal2 [expr {$x + 0.5}] [expr {$yr - 2.0}]
}

# VBIAS along the top on Metal5 to the two feeds and RB
vwire metal5 3.0 2.5 [expr {$top_edge - 1.5}]
hwire metal5 3.0 180.0 [expr {$top_edge - 1.5}]
foreach x {80.0 100.0} key {C F} {
    stack 1 5 $x $feedtop($key)
    vwire metal5 $x $feedtop($key) [expr {$top_edge - 1.5}]
}

# VDBIAS, VBDET, VCAS and VBEF up to the top edge on Metal2, FCB along Metal3
stack 1 2 115.0 $feedtop(D)
vwire metal2 115.0 $feedtop(D) [expr {$top_edge - 0.3}]
pin VDBIAS metal2 114.7 [expr {$top_edge - 1.0}] 115.3 $top_edge
rect metal1 114.75 [expr {$yr + 4.5}] 117.3 [expr {$yr + 4.9}]
stack 1 2 117.0 [expr {$yr + 4.7}]
vwire metal2 117.0 [expr {$yr + 4.7}] [expr {$top_edge - 0.3}]
pin VBDET metal2 116.7 [expr {$top_edge - 1.0}] 117.3 $top_edge
foreach x {76.0 96.0} net {VCAS VBEF} {
    hwire metal2 $x [expr {$x + 9.2}] [expr {$yr + 5.2}]
    vwire metal2 $x [expr {$yr + 5.2}] [expr {$top_edge - 0.3}]
    pin $net metal2 [expr {$x - 0.3}] [expr {$top_edge - 1.0}] [expr {$x + 0.3}] $top_edge
}
hwire metal3 84.565 104.565 [expr {$yr + 10.2}]
vwire metal3 104.565 [expr {$yr + 10.2}] [expr {$top_edge - 0.3}]
pin FCB metal3 104.265 [expr {$top_edge - 1.0}] 104.865 $top_edge

# FCB down the right side to MKG. It goes up to Metal5 only to cross the
# CODE lines, because the VBBL feed of MB just above them is on Metal5.
set xfcb 182.0
set yfcb 35.0
hwire metal3 104.565 $xfcb [expr {$yr + 10.2}]
stack 3 4 $xfcb [expr {$yr + 10.2}]
vwire metal4 $xfcb 47.0 [expr {$yr + 10.2}]
stack 4 5 $xfcb 47.0
vwire metal5 $xfcb $yfcb 47.0
stack 4 5 $xfcb $yfcb
hwire metal4 $xkg $xfcb $yfcb
vwire metal4 $xkg $ykg $yfcb

# CC and CF, top plates over to VCAS and VBEF on TopMetal1, bottom plates to VSS
set ycap [expr {$yr - 12.0}]
place cmim_25 122.0 $ycap
place cmim_25 152.0 $ycap
stack 2 6 76.0 [expr {$yr + 10.0}]
hwire metal6 76.0 126.0 [expr {$yr + 10.0}] 1.64
stack 2 6 96.0 [expr {$yr + 19.0}]
rect metal6 159.18 [expr {$yr + 8.0}] 160.82 [expr {$yr + 19.82}]
hwire metal6 96.0 160.0 [expr {$yr + 19.0}] 1.64
foreach x {130.0 160.0} {
    rect metal5 [expr {$x - 0.5}] [expr {$yq - 48.8}] [expr {$x + 0.5}] $ycap
    stack 1 5 $x [expr {$yq - 48.5}]
}

# RB in the top right corner, from VBIAS down and up to VBBL
set yrb [expr {$yq - 46.0}]
set rb_top [expr {$yrb + $rb_piece + 0.53}]
for {set i 0} {$i < $rb_pieces} {incr i} {
    set x [expr {188.0 + 2.0 * $i}]
    place rsil_rb $x $yrb
    if {$i < $rb_pieces - 1} {
        if {$i % 2 == 0} {
            rect metal1 [expr {$x + 0.02}] [expr {$yrb - 0.33}] [expr {$x + 2.98}] [expr {$yrb - 0.07}]
        } else {
            rect metal1 [expr {$x + 0.02}] [expr {$rb_top - 0.46}] [expr {$x + 2.98}] [expr {$rb_top - 0.2}]
        }
    }
}
stack 1 3 188.5 $rb_top
vwire metal5 180.0 $rb_top [expr {$top_edge - 1.5}]
stack 3 5 180.0 $rb_top
hwire metal3 180.0 188.5 $rb_top
set x [expr {188.5 + 2.0 * ($rb_pieces - 1)}]
rect metal1 [expr {$x - 0.3}] [expr {$rb_top - 0.4}] [expr {$x + 0.3}] [expr {$rb_top + 1.5}]
hwire metal1 $xvbbl $x [expr {$rb_top + 1.5}]
stack 1 5 $xvbbl [expr {$rb_top + 1.5}]

# VBBL up to the top edge, CODE inputs and VSS
vwire metal5 $xvbbl 25.0 [expr {$top_edge - 0.3}]
pin VBBL metal5 [expr {$xvbbl - 0.3}] [expr {$top_edge - 1.0}] [expr {$xvbbl + 0.3}] $top_edge
for {set k 0} {$k < 5} {incr k} {
    pin CODE$k metal3 [expr {$xcode($k) - 0.3}] 0 [expr {$xcode($k) + 0.3}] 1.0
}
pin VSS metal1 0.2 100.0 1.0 102.0

select top cell
gds write $out/tusmix_bias.gds
quit -noprompt
