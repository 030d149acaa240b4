# tusmix_core layout, drawn in Magic batch mode from the project root
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/tusmix_core.tcl

set out build/layout
file mkdir $out
set kit $::env(PDK_ROOT)/ihp-sg13g2

# Device cells
# The kit's GDS holds npn13G2 with Nx=1 only, and Magic's own npn13G2, rppd and
# cmim come out wrong for the DRC deck. We take the other sizes from the kit's
# KLayout PCells, read back with 'gds readonly true' so that their layers stay.
set python python3
if {[info exists ::env(PYTHON_EXE)]} { set python $::env(PYTHON_EXE) }
set pcells {
import os, sys
root = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [root, root + "/pycell4klayout-api/source/python"]
import pya
import sg13g2_pycell_lib

layout = pya.Layout()
for name, kind, params in [
        ("npn13G2_nx2", "npn13G2", {"Nx": 2}),
        ("rsil_40", "rsil", {"w": "0.5u", "l": "40u"}),
        ("rsil_146", "rsil", {"w": "1u", "l": "146u"}),
        ("rppd_4", "rppd", {"w": "0.5u", "l": "4u"}),
        ("rppd_3p4", "rppd", {"w": "2u", "l": "3.4u"}),
        ("rppd_1p73", "rppd", {"w": "1u", "l": "1.73u"}),
        ("cmim_18", "cmim", {"w": "18u", "l": "18u"}),
        ("cmim_8p2", "cmim", {"w": "8.2u", "l": "8.2u"}),
        ("cmim_6p3", "cmim", {"w": "6.3u", "l": "6.3u"}),
        ("cmim_3p46", "cmim", {"w": "3.46u", "l": "3.46u"})]:
    made = layout.create_cell(kind, "SG13_dev", params)
    layout.create_cell(name).copy_tree(made)
layout.cleanup()
layout.write(sys.argv[1])
}
set env(PYTHONPYCACHEPREFIX) [file normalize $out/pycache]
exec $python - $out/devices.gds << $pcells >@ stdout 2>@ stderr

drc off
random seed 1
gds readonly true
gds read $kit/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
gds read $out/devices.gds
load tusmix_core -quiet
select top cell

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc place {cell x y {turn 0}} {
    box values $x $y $x $y
    if {$turn} {
        getcell $cell $turn child 0 0 parent $x $y
    } else {
        getcell $cell child 0 0 parent $x $y
    }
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

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name FreeSans 0.4 0 0 0 c $layer
}

# Inner nets are labelled too, so that the extracted netlist keeps the
# schematic's names for the nets and HBTs that the benches probe.
proc tag {name layer x y} {
    box values $x $y $x $y
    label $name FreeSans 0.4 0 0 0 c $layer
}

# Dummy HBT: base, first emitter and collector shorted on Metal1, base taken down to VSS
proc dummy {cell c ybase ycoll yvss} {
    if {$cell eq "npn13G2_nx2"} {
        rect metal1 [expr {$c - 1.275}] $ybase [expr {$c - 0.575}] $ycoll
    } else {
        rect metal1 [expr {$c - 0.35}] $ybase [expr {$c + 0.35}] $ycoll
    }
    rect metal1 [expr {$c - 0.5}] $yvss [expr {$c + 0.5}] [expr {$ybase + 0.24}]
}

# VSS rails, spines and substrate ties
rect metal1 0.5 0.3 151.5 1.1
rect metal1 0.5 80.4 151.5 81.2
rect metal1 0.5 0.3 1.5 81.2
rect metal1 98.6 0.3 99.6 81.2
rect metal1 150.5 0.3 151.5 81.2
rect metal1 99.6 55.5 150.5 56.1
for {set x 2.5} {$x < 150} {set x [expr {$x + 6}]} {
    place ptap1 $x 0.31
    place ptap1 $x 80.41
}
foreach x {106 114 122 130 138} {
    place ptap1 $x 55.41
}

# RF stage: Q1A..Q1D with a dummy at each end, facing the bias block below
set yq 11.0
foreach c {25 35 45 55 65 75} {
    place npn13G2_nx2 [expr {$c - 0.925}] $yq
}
foreach c {25 75} {
    dummy npn13G2_nx2 $c [expr {$yq - 1.26}] [expr {$yq + 1.46}] 0.3
}

# RFB bus under the row, fed from the middle
rect metal2 34.5 6.75 65.5 7.05
foreach c {35 45 55 65} {
    rect metal1 [expr {$c - 0.2}] 6.6 [expr {$c + 0.2}] [expr {$yq - 1.02}]
    stack 1 2 $c 6.9
}
pin RFB metal2 49.85 0 50.15 7.05

# RB1 from VBRF
place rppd_4 41.75 2.2
rect metal1 41.6 1.3 42.4 2.07
stack 1 2 42.0 1.675 0.25
pin VBRF metal2 41.7 0 42.3 1.95
rect metal1 41.6 6.33 42.4 7.2
stack 1 2 42.0 6.9
rect metal2 41.7 6.6 42.3 7.2

# C1 bus above the row, up to the emitter of Q2
rect metal3 34.7 15.25 65.3 15.55
foreach c {35 45 55 65} {
    rect metal1 [expr {$c - 0.25}] [expr {$yq + 1.02}] [expr {$c + 0.25}] 15.7
    stack 1 3 $c 15.4
}
rect metal3 49.85 15.25 50.15 22.3
stack 2 3 50.0 22.0
tag C1 metal3 42.0 15.4

# Emitters out to the bypass capacitors: A and B on the left, C and D mirrored
foreach {c side xcap net} {35 -1 19.5 E1A  45 -1 39.5 E1B  55 1 60.5 E1C  65 1 80.5 E1D} {
    set inner [expr {$c + $side * 1.85}]
    set outer [expr {$c + $side * 3.2}]
    set edge [expr {$c + $side * 2.6}]
    rect metal2 [expr {min($inner, $outer)}] [expr {$yq - 0.785}] [expr {max($inner, $outer)}] [expr {$yq + 0.77}]
    rect metal2 [expr {min($edge, $outer)}] [expr {$yq - 0.785}] [expr {max($edge, $outer)}] 16.9
    rect metal2 [expr {min($xcap - 0.3, $outer)}] 16.3 [expr {max($xcap + 0.3, $outer)}] 16.9
    stack 2 6 $xcap 16.6
    rect metal6 [expr {$xcap - 0.82}] 15.78 [expr {$xcap + 0.82}] 19.5
    tag $net metal2 [expr {($xcap + $outer) / 2}] 16.6
}

# Bypass capacitors CEA..CED in the order of their HBTs, bottom plates on VSS
foreach x {3.6 23.4 58.6 78.4} {
    place cmim_18 $x 18.3
}
rect metal5 22.2 25.0 22.8 30.0
rect metal5 77.2 25.0 77.8 30.0
rect metal5 42.0 33.0 58.0 36.0
rect metal5 0.6 25.0 3.0 27.0
stack 1 5 1.0 26.0
rect metal5 97.0 25.0 99.5 27.0
stack 1 5 99.1 26.0

# Emitter resistors REA..RED above their capacitors, tops on VSS
foreach c {12.6 32.4 67.6 87.4} {
    rect metal6 [expr {$c - 0.82}] 35.5 [expr {$c + 0.82}] 38.62
    stack 1 6 $c 37.8
    rect metal1 [expr {$c - 0.5}] 37.4 [expr {$c + 0.5}] 39.43
    place rsil_40 [expr {$c - 0.5}] 39.5
    rect metal1 [expr {$c - 0.5}] 79.57 [expr {$c + 0.5}] 80.4
}

# LO stage: Q2 between the capacitors, base fed from CLO, CSH and RB2
place npn13G2_nx2 49.075 22.0
rect metal1 51.9 20.74 53.6 20.98
rect metal1 53.0 20.74 53.6 47.3
tag B2 metal1 53.3 30.0
place cmim_8p2 45.9 49.0
place cmim_6p3 56.6 50.0
rect metal5 53.7 46.4 61.0 47.4
rect metal5 53.7 46.4 54.7 48.4
stack 5 6 60.0 46.9
rect metal6 59.18 46.08 60.82 51.0
rect metal1 53.0 46.5 56.98 47.3
stack 1 5 54.15 46.9
place rppd_4 56.5 41.2
rect metal1 56.52 45.33 56.98 47.3
pin LO metal6 49.18 55.0 50.82 86.0

# CSH bottom plate to VSS
rect metal5 63.5 52.0 66.0 53.0
stack 1 5 65.5 52.5
rect metal1 65.2 52.2 65.8 81.2

# VCAS from the bottom edge to RB2
pin VCAS metal4 47.2 0 47.8 40.6
rect metal4 47.2 40.0 57.05 40.6
stack 1 4 56.75 40.3
rect metal1 56.45 40.0 57.05 41.07

# IF node: Q2 collector to the bleeder, CIF and RL
rect metal1 49.4 [expr {22.0 + 1.02}] 50.6 25.4
stack 1 2 50.0 25.1
rect metal2 44.15 24.95 50.3 25.25
rect metal2 44.15 24.95 44.45 63.45
stack 2 3 44.3 63.3
rect metal3 44.15 63.15 146.35 63.45
stack 2 3 146.2 63.3
rect metal2 146.05 63.15 146.35 75.85
rect metal2 140.5 75.55 150.45 75.85
rect metal2 150.15 75.55 150.45 83.7
stack 1 2 150.3 83.4
pin IFN metal1 149.0 83.02 151.5 83.98

# Load resistor RL along the top edge
place rsil_146 3.0 84.0 90
pin VLOAD metal1 0.5 83.02 2.93 83.98

# CIF, bottom plate to VSS
place cmim_3p46 140.0 50.0
rect metal6 141.76 51.0 143.40 59.32
stack 2 6 142.58 58.5
rect metal3 142.28 58.2 142.88 63.6
rect metal5 143.8 51.8 151.4 52.8
stack 1 5 151.0 52.3

# Bleeder: QBA..QBC with a dummy at each end, emitter resistors below
set yb 70.0
foreach c {108 116 124 132 140} {
    place npn13G2 $c $yb
}
foreach c {108 140} {
    dummy npn13G2 $c [expr {$yb - 1.26}] [expr {$yb + 1.25}] 55.5
}
rect metal1 115.025 [expr {$yb - 1.26}] 132.975 [expr {$yb - 1.02}]
tag BB metal1 120.0 [expr {$yb - 1.14}]
foreach {c net} {116 EBA 124 EBB 132 EBC} {
    rect metal2 [expr {$c + 0.925}] [expr {$yb - 0.785}] [expr {$c + 2.4}] [expr {$yb + 0.77}]
    rect metal2 [expr {$c + 1.8}] 60.55 [expr {$c + 2.4}] [expr {$yb + 0.77}]
    place rppd_3p4 [expr {$c + 0.5}] 57.0
    rect metal1 [expr {$c + 0.52}] 60.53 [expr {$c + 2.48}] 61.1
    stack 1 2 [expr {$c + 2.1}] 60.8 0.25
    tag $net metal2 [expr {$c + 2.1}] 64.0
    rect metal1 [expr {$c + 0.52}] 55.8 [expr {$c + 2.48}] 56.87
    rect metal1 [expr {$c - 0.4}] [expr {$yb + 1.01}] [expr {$c + 0.4}] 76.0
    stack 1 2 $c 75.7
}

# RBC from the bleeder collectors to the IF node
rect metal2 115.5 75.4 137.8 76.0
tag CB metal2 128.0 75.7
place rppd_1p73 138.0 78.3 90
rect metal1 137.2 75.4 137.87 78.28
stack 1 2 137.5 75.7
rect metal1 139.86 75.4 140.53 78.28
stack 1 2 140.23 75.7

# RBB from VBBL to the bleeder bases
place rppd_4 102.75 62.0
pin VBBL metal3 102.7 0 103.3 61.9
stack 1 3 103.0 61.6
rect metal1 102.7 61.3 103.3 61.87
rect metal1 102.7 66.13 103.3 67.1
stack 1 3 103.0 66.8
rect metal3 102.7 66.5 115.6 67.1
stack 1 3 115.3 66.8
rect metal1 115.0 66.5 115.6 [expr {$yb - 1.02}]

pin VSS metal1 4.0 0.3 6.0 1.1

select top cell
gds write $out/tusmix_core.gds
quit -noprompt
