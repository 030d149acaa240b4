# tusmix_bias layout, drawn in Magic batch mode from the project root
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/tusmix_bias.tcl

set out build/layout
file mkdir $out
set kit $::env(PDK_ROOT)/ihp-sg13g2

# Feed resistor lengths in um, and the number of straight pieces each is drawn in
set ra_length 430
set rb_length 320
set rm_length 1480
set ra_pieces 4
set rb_pieces 5
set rm_pieces 10

proc piece {length count} {
    return [format %.2f [expr {double($length) / $count}]]
}
set ra_piece [piece $ra_length $ra_pieces]
set rb_piece [piece $rb_length $rb_pieces]
set rm_piece [piece $rm_length $rm_pieces]

# Device cells
# Nx=1 HBTs come from the kit's GDS, everything else from the kit's KLayout
# PCells, read back with 'gds readonly true' so that their layers stay.
# Cells named with _h are turned by 90 degrees, with their lower left corner
# of the body at the origin, so that they lie along x.
set devices [list \
    npn13G2_nx2 npn13G2 "Nx=2" 0 \
    rsil_40 rsil "w=0.5u l=40u" 0 \
    rsil_ra_h rsil "w=1u l=${ra_piece}u" 1 \
    rsil_rb_h rsil "w=1u l=${rb_piece}u" 1 \
    rsil_rm_h rsil "w=1u l=${rm_piece}u" 1 \
    rppd_unit rppd "w=0.5u l=19.44u" 0 \
    rppd_reb rppd "w=2u l=1.3u" 0 \
    rppd_rcf rppd "w=0.5u l=8.6u" 0 \
    rppd_rec rppd "w=0.5u l=1.57u" 0 \
    rppd_rci rppd "w=1u l=1.8u" 0 \
    rppd_rff rppd "w=0.5u l=20.3u" 0 \
    rppd_ref rppd "w=0.5u l=11.6u" 0 \
    rppd_rfi rppd "w=0.5u l=4u" 0 \
    rppd_rdf rppd "w=0.5u l=28.3u" 0 \
    rppd_redt rppd "w=0.5u l=3.66u" 0 \
    pmos_2_h pmos "w=2u l=0.13u ng=1" 1 \
    pmos_4_h pmos "w=4u l=0.13u ng=1" 1 \
    pmos_8_h pmos "w=8u l=0.13u ng=1" 1 \
    pmos_16_h pmos "w=16u l=0.13u ng=1" 1 \
    pmos_32_h pmos "w=32u l=0.13u ng=1" 1 \
    pmos_0p3 pmos "w=0.3u l=0.13u ng=1" 0 \
    nmos_0p15 nmos "w=0.15u l=0.13u ng=1" 0 \
    pmoshv_2 pmosHV "w=2u l=0.45u ng=1" 0 \
    ntap_1 ntap1 "w=1u l=1u" 0 \
    cmim_20 cmim "w=20u l=20u" 0 \
    cmim_10 cmim "w=10u l=10u" 0 \
    cmim_25 cmim "w=25u l=25u" 0]

set python python3
if {[info exists ::env(PYTHON_EXE)]} { set python $::env(PYTHON_EXE) }
set pcells {
import os, sys
root = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [root, root + "/pycell4klayout-api/source/python"]
import pya
import sg13g2_pycell_lib

layout = pya.Layout()
words = sys.argv[2].split("|")
for name, kind, values, turned in zip(*[iter(words)] * 4):
    params = dict(item.split("=") for item in values.split())
    if kind == "npn13G2":
        params = {"Nx": int(params["Nx"])}
    made = layout.create_cell(kind, "SG13_dev", params)
    cell = layout.create_cell(name)
    if turned == "1":
        length = round(float(params["w" if kind == "pmos" else "l"].rstrip("u")) * 1000)
        cell.insert(pya.CellInstArray(made.cell_index(), pya.Trans(1, False, length, 0)))
        cell.flatten(True)
    else:
        cell.copy_tree(made)
    if kind == "pmosHV":
        # gate contact above the channel, inside the well and the thick oxide
        dbu = layout.dbu
        def box(layer, x1, y1, x2, y2):
            index = layout.layer(layer, 0)
            cell.shapes(index).insert(pya.Box(round(x1 / dbu), round(y1 / dbu), round(x2 / dbu), round(y2 / dbu)))
        box(5, 0.34, 2.0, 0.79, 2.9)
        box(5, 0.265, 2.9, 0.865, 3.5)
        box(6, 0.485, 3.12, 0.645, 3.28)
        box(8, 0.265, 2.9, 0.865, 3.5)
        box(44, -0.62, 2.0, 1.75, 4.0)
        box(31, -0.62, 2.0, 1.75, 4.0)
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

set x0 20.0
set x1 172.0
set ydummy 66.0
set row_pitch 40.0
set rows [list [expr {$ydummy + 3 * $row_pitch}] [expr {$ydummy + 2 * $row_pitch}] [expr {$ydummy + $row_pitch}]]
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

foreach yh $rows pattern $units {
    set ry [expr {$yh - 31.1}]
    for {set c -1} {$c <= 17} {incr c} {
        set cx [column $c]
        set letter x
        if {$c >= 0 && $c <= 16} { set letter [lindex $pattern $c] }
        lassign $track($letter) k j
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
set ytop [lindex $rows 0]
set ybottom [lindex $rows end]
for {set j 0} {$j < 8} {incr j} {
    vwire metal4 [lspine [expr {6 + $j}]] [etrack $ytop $j] [etrack $ybottom $j]
    tag [lindex $emitters $j] metal4 [lspine [expr {6 + $j}]] [expr {[etrack $ybottom $j] + 20.0}]
}
vwire metal4 $xvss [expr {$array_top - 0.4}] [expr {$ydummy - 4.1}]
rect metal1 0.2 [expr {$ydummy - 4.5}] 1.0 [expr {$array_top}]

# DAC switches
# MA0..MA4 on the left in a well on VBRF, MB0..MB4 on the right in a well on
# VBBL, one above the other, drains reached from the collector spines on Metal2.
set left_bank 37.0
set right_bank 160.0
proc switch_y {k} { return [expr {45.0 + 3.0 * $k}] }

# gate contact, with the poly pad's centre at x y
proc gate_contact {x y} {
    rect poly [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect pc [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal1 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}

for {set k 0} {$k < 5} {incr k} {
    set width [expr {2 << $k}]
    set y [switch_y $k]

    # MAk: source bottom, drain top, gate at the left end
    set xa [expr {$left_bank - $width}]
    place pmos_${width}_h $xa $y
    rect metal1 $xa [expr {$y - 0.6}] [expr {$left_bank + 1.1}] [expr {$y + 0.23}]
    rect metal1 $xa [expr {$y + 0.58}] $left_bank [expr {$y + 1.9}]
    rect poly [expr {$xa - 0.5}] [expr {$y + 0.34}] $xa [expr {$y + 0.47}]
    gate_contact [expr {$xa - 0.8}] [expr {$y + 0.4}]
    stack 1 3 [expr {$xa - 0.8}] [expr {$y + 0.4}]
    vwire metal3 [expr {$xa - 0.8}] 0.3 [expr {$y + 0.4}]
    set yd [expr {$y + 1.6}]
    hwire metal2 [lspine $k] [expr {$left_bank - 1.0}] $yd
    stack 2 4 [lspine $k] $yd
    stack 1 2 [expr {$left_bank - 1.0}] $yd
    vwire metal4 [lspine $k] $yd [ctrack $ytop $k]

    # MBk: source bottom, drain top, gate at the right end
    set xb [expr {$right_bank + $width}]
    place pmos_${width}_h $right_bank $y
    rect metal1 [expr {$right_bank - 1.1}] [expr {$y - 0.6}] $xb [expr {$y + 0.23}]
    rect metal1 $right_bank [expr {$y + 0.58}] $xb [expr {$y + 1.9}]
    rect poly $xb [expr {$y + 0.34}] [expr {$xb + 0.5}] [expr {$y + 0.47}]
    gate_contact [expr {$xb + 0.8}] [expr {$y + 0.4}]
    stack 1 3 [expr {$xb + 0.8}] [expr {$y + 0.4}]
    hwire metal2 [expr {$right_bank + 1.0}] [rspine $k] $yd
    stack 1 2 [expr {$right_bank + 1.0}] $yd
    stack 2 4 [rspine $k] $yd
    vwire metal4 [rspine $k] $yd [ctrack $ytop $k]
    tag [lindex $collectors $k] metal4 [rspine $k] [expr {$yd + 10.0}]
}
tag NM metal4 [rspine 5] [ctrack $ybottom 5]
vwire metal4 [rspine 5] [ctrack $ytop 5] [ctrack $ybottom 5]
vwire metal4 [lspine 5] [ctrack $ytop 5] [expr {$ybottom - 1.9}]

# source bars, wells and well ties
set ylow [expr {[switch_y 0] - 0.6}]
set yhigh [expr {[switch_y 4] + 0.23}]
rect metal1 [expr {$left_bank + 0.5}] $ylow [expr {$left_bank + 1.1}] $yhigh
rect metal1 [expr {$right_bank - 1.1}] $ylow [expr {$right_bank - 0.5}] $yhigh
# ties under the first switch of each bank, within the latch-up distance of every source
rect metal1 5.0 43.4 [expr {$left_bank + 1.1}] 44.0
rect metal1 [expr {$right_bank - 1.1}] 43.4 190.0 44.0
rect metal1 [expr {$left_bank + 0.5}] 42.2 [expr {$left_bank + 1.1}] $ylow
foreach x {6.0 14.0 22.0 30.0} {
    place ntap_1 $x 42.6
}
foreach x {164.0 172.0 180.0 188.0} {
    place ntap_1 $x 42.6
}
rect nwell 2.0 41.4 [expr {$left_bank + 3.0}] [expr {$yhigh + 1.8}]
rect nwell [expr {$right_bank - 3.0}] 41.4 [expr {$right_bank + 35.2}] [expr {$yhigh + 1.8}]
for {set k 0} {$k < 5} {incr k} {
    set y [expr {[switch_y $k] - 0.3}]
    place ntap_1 [expr {$left_bank + 1.6}] $y
    rect metal1 [expr {$left_bank + 0.5}] [expr {$y + 0.2}] [expr {$left_bank + 2.0}] [expr {$y + 0.8}]
    place ntap_1 [expr {$right_bank - 2.6}] $y
    rect metal1 [expr {$right_bank - 2.0}] [expr {$y + 0.2}] [expr {$right_bank - 0.5}] [expr {$y + 0.8}]
}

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
    stack 3 4 [expr {$left_bank - (2 << $k) - 0.8}] $ycode
    hwire metal4 [expr {$left_bank - (2 << $k) - 0.8}] $xgate $ycode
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
    hwire metal3 [expr {$right_bank + (2 << $k) + 0.8}] [expr {$xn + 1.8}] [expr {$y + 0.05}]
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

# Feed resistors RA, RB and RM, each in straight pieces joined end to end
set xr 12.0
set s 0
foreach {name count cell length} [list RA $ra_pieces rsil_ra_h $ra_piece RB $rb_pieces rsil_rb_h $rb_piece \
        RM $rm_pieces rsil_rm_h $rm_piece] {
    set first [expr {2.0 + 2.0 * $s}]
    for {set i 0} {$i < $count} {incr i} {
        set y [expr {2.0 + 2.0 * $s}]
        place $cell $xr $y
        if {$i < $count - 1} {
            if {$i % 2 == 0} {
                rect metal1 [expr {$xr + $length + 0.07}] [expr {$y + 0.02}] [expr {$xr + $length + 0.33}] [expr {$y + 2.98}]
            } else {
                rect metal1 [expr {$xr - 0.33}] [expr {$y + 0.02}] [expr {$xr - 0.07}] [expr {$y + 2.98}]
            }
        }
        incr s
    }
    rect metal1 [expr {$xr - 2.0}] [expr {$first + 0.2}] [expr {$xr - 0.07}] [expr {$first + 0.8}]
    stack 1 2 [expr {$xr - 1.7}] [expr {$first + 0.5}]
    set last($name) $y
}

# VBIAS to the three feeds, and up the left edge on Metal5
vwire metal2 [expr {$xr - 1.7}] 0.3 [expr {2.0 + 2.0 * ($ra_pieces + $rb_pieces) + 0.5}]
pin VBIAS metal2 [expr {$xr - 2.0}] 0 [expr {$xr - 1.4}] 1.0
hwire metal2 3.0 [expr {$xr - 1.7}] 2.5
stack 2 5 3.0 2.5

# VBRF from the end of RA up the left edge on Metal4, and to the MA sources
set y [expr {$last(RA) + 0.5}]
rect metal1 1.5 [expr {$y - 0.3}] [expr {$xr - 0.07}] [expr {$y + 0.3}]
stack 1 4 1.8 $y
hwire metal2 1.8 [expr {$left_bank + 0.8}] 42.5
stack 2 4 1.8 42.5
stack 1 2 [expr {$left_bank + 0.8}] 42.5

# VBBL from the end of RB up the right side on Metal5, and to the MB sources
set xvbbl 185.0
set y [expr {$last(RB) + 0.5}]
rect metal1 [expr {$xr + $rb_piece + 0.07}] [expr {$y - 0.3}] [expr {$xvbbl + 0.3}] [expr {$y + 0.3}]
stack 1 5 $xvbbl $y
rect metal1 [expr {$right_bank - 1.1}] $yhigh [expr {$right_bank - 0.5}] 59.6
stack 1 5 [expr {$right_bank - 0.8}] 59.3
hwire metal5 [expr {$right_bank - 0.8}] $xvbbl 59.3

# NM from the end of RM to the left NM spine
set y [expr {$last(RM) + 0.5}]
rect metal1 9.2 [expr {$y - 0.3}] [expr {$xr - 0.07}] [expr {$y + 0.3}]
stack 1 5 9.5 $y
vwire metal5 9.5 $y 48.0
hwire metal5 9.5 [lspine 5] 48.0
stack 4 5 [lspine 5] 48.0
vwire metal4 [lspine 5] 48.0 [expr {$ybottom - 1.9}]

# CM, CA and CB over the feed resistors, bottom plates to VSS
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
vwire metal4 1.8 [expr {$last(RA) + 0.5}] [expr {$yq + 2.7}]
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

# VBIAS along the top on Metal5 to the two feeds
vwire metal5 3.0 2.5 [expr {$top_edge - 1.5}]
hwire metal5 3.0 100.0 [expr {$top_edge - 1.5}]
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

# VBBL up to the top edge, CODE inputs and VSS
vwire metal5 $xvbbl [expr {$last(RB) + 0.5}] [expr {$top_edge - 0.3}]
pin VBBL metal5 [expr {$xvbbl - 0.3}] [expr {$top_edge - 1.0}] [expr {$xvbbl + 0.3}] $top_edge
for {set k 0} {$k < 5} {incr k} {
    set x [expr {$left_bank - (2 << $k) - 0.8}]
    pin CODE$k metal3 [expr {$x - 0.3}] 0 [expr {$x + 0.3}] 1.0
}
pin VSS metal1 0.2 100.0 1.0 102.0

select top cell
gds write $out/tusmix_bias.gds
quit -noprompt
