v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDET}
C {lab_pin.sym} -400 -400 2 0 {name=l1 sig_type=std_logic lab=VDET}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=VSS}
C {lab_pin.sym} -400 -360 2 0 {name=l2 sig_type=std_logic lab=VSS}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=IN}
C {lab_pin.sym} -400 -320 2 0 {name=l3 sig_type=std_logic lab=IN}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=OUT}
C {lab_pin.sym} -400 -280 2 0 {name=l4 sig_type=std_logic lab=OUT}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=VBD}
C {lab_pin.sym} -400 -240 2 0 {name=l5 sig_type=std_logic lab=VBD}
T {input filter against the LO} -60 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=2e-06 l=7.445e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l6 sig_type=std_logic lab=IN}
C {lab_pin.sym} 0 30 0 0 {name=l7 sig_type=std_logic lab=f1}
T {1 k, the only load of the REF pad; 10 GHz with C1; 2 um wide for matching} -60 50 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=C1 model=cap_cmim w=3.266e-06 l=3.266e-06 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l8 sig_type=std_logic lab=f1}
C {lab_pin.sym} 300 30 0 0 {name=l9 sig_type=std_logic lab=VSS}
T {16 fF: 10 GHz corner with R1} 240 50 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=R2 w=2e-06 l=7.445e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l10 sig_type=std_logic lab=f1}
C {lab_pin.sym} 600 30 0 0 {name=l11 sig_type=std_logic lab=f2}
T {1 k, second LO section, as R1} 540 50 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=C2 model=cap_cmim w=1.826e-06 l=1.826e-06 m=1 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l12 sig_type=std_logic lab=f2}
C {lab_pin.sym} 900 30 0 0 {name=l13 sig_type=std_logic lab=VSS}
T {5 fF: with its cascode, stage A adds only a few fF here} 840 50 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=C3 model=cap_cmim w=1e-05 l=1e-05 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l14 sig_type=std_logic lab=f2}
C {lab_pin.sym} 1200 30 0 0 {name=l15 sig_type=std_logic lab=ab}
T {0.15 pF coupling to stage A, 3 ns with R4} 1140 50 0 0 0.15 0.15 {}
T {stage bias} -60 330 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 450 0 0 {name=R3 w=1e-06 l=3.598e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 420 0 0 {name=l16 sig_type=std_logic lab=VBD}
C {lab_pin.sym} 0 480 0 0 {name=l17 sig_type=std_logic lab=vb}
T {1 k with C4 keeps 2.4 GHz off VBD} -60 500 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 300 450 0 0 {name=C4 model=cap_cmim w=1.155e-05 l=1.155e-05 m=1 spiceprefix=X}
C {lab_pin.sym} 300 420 0 0 {name=l18 sig_type=std_logic lab=vb}
C {lab_pin.sym} 300 480 0 0 {name=l19 sig_type=std_logic lab=VSS}
T {0.2 pF: small, so VBD still comes up within 10 ns} 240 500 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 600 450 0 0 {name=R4 w=5e-07 l=3.865e-05 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 420 0 0 {name=l20 sig_type=std_logic lab=vb}
C {lab_pin.sym} 600 480 0 0 {name=l21 sig_type=std_logic lab=ab}
T {20 k base feed; rppd, so its IB drop matches to 0.3%} 540 500 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 900 450 0 0 {name=R7 w=5e-07 l=3.865e-05 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 420 0 0 {name=l22 sig_type=std_logic lab=vb}
C {lab_pin.sym} 900 480 0 0 {name=l23 sig_type=std_logic lab=bb}
T {20 k base feed of stage B, as R4} 840 500 0 0 0.15 0.15 {}
T {stage A} -60 780 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 900 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 870 2 0 {name=l24 sig_type=std_logic lab=ac}
C {lab_pin.sym} -20 900 0 0 {name=l25 sig_type=std_logic lab=ab}
C {lab_pin.sym} 20 930 2 0 {name=l26 sig_type=std_logic lab=ae}
C {lab_pin.sym} 20 900 2 0 {name=l27 sig_type=std_logic lab=VSS}
T {0.2 mA; Nx=1, least junction capacitance} -60 950 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 300 900 0 0 {name=R5 w=4e-06 l=1.052e-05 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 870 0 0 {name=l28 sig_type=std_logic lab=ae}
C {lab_pin.sym} 300 930 0 0 {name=l29 sig_type=std_logic lab=VSS}
T {700 ohm, 0.14 V: the degeneration sets the gain; 4 um wide for 0.2% matching} 240 950 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 600 900 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 870 2 0 {name=l30 sig_type=std_logic lab=ao}
C {lab_pin.sym} 580 900 0 0 {name=l31 sig_type=std_logic lab=vc}
C {lab_pin.sym} 620 930 2 0 {name=l32 sig_type=std_logic lab=ac}
C {lab_pin.sym} 620 900 2 0 {name=l33 sig_type=std_logic lab=VSS}
T {cascode: Q1 sees no Miller gain, so its area spread hardly reaches f2} 540 950 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 900 900 0 0 {name=R6 w=2e-06 l=1.902e-05 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 870 0 0 {name=l34 sig_type=std_logic lab=gs}
C {lab_pin.sym} 900 930 0 0 {name=l35 sig_type=std_logic lab=ao}
T {2.5 k load: gain about 2.5 at 2.4 GHz, collector pole near 8 GHz} 840 950 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1200 900 0 0 {name=C5 model=cap_cmim w=1e-05 l=1e-05 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 870 0 0 {name=l36 sig_type=std_logic lab=ao}
C {lab_pin.sym} 1200 930 0 0 {name=l37 sig_type=std_logic lab=bb}
T {0.15 pF coupling to stage B, 3 ns with R7} 1140 950 0 0 0.15 0.15 {}
T {stage B} -60 1230 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 1350 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 1320 2 0 {name=l38 sig_type=std_logic lab=bc}
C {lab_pin.sym} -20 1350 0 0 {name=l39 sig_type=std_logic lab=bb}
C {lab_pin.sym} 20 1380 2 0 {name=l40 sig_type=std_logic lab=be}
C {lab_pin.sym} 20 1350 2 0 {name=l41 sig_type=std_logic lab=VSS}
T {0.2 mA, as Q1} -60 1400 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 300 1350 0 0 {name=R8 w=4e-06 l=1.052e-05 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 1320 0 0 {name=l42 sig_type=std_logic lab=be}
C {lab_pin.sym} 300 1380 0 0 {name=l43 sig_type=std_logic lab=VSS}
T {700 ohm, as R5} 240 1400 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 600 1350 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 1320 2 0 {name=l44 sig_type=std_logic lab=bo}
C {lab_pin.sym} 580 1350 0 0 {name=l45 sig_type=std_logic lab=vc}
C {lab_pin.sym} 620 1380 2 0 {name=l46 sig_type=std_logic lab=bc}
C {lab_pin.sym} 620 1350 2 0 {name=l47 sig_type=std_logic lab=VSS}
T {cascode, as Q7} 540 1400 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 900 1350 0 0 {name=R9 w=2e-06 l=2.288e-05 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 1320 0 0 {name=l48 sig_type=std_logic lab=gs}
C {lab_pin.sym} 900 1380 0 0 {name=l49 sig_type=std_logic lab=bo}
T {3 k load, 0.6 V drop: Q8 does not saturate on the troughs at 2.3 V and 85 C} 840 1400 0 0 0.15 0.15 {}
T {detector supply and cascode bias} -60 1680 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 1800 0 0 {name=R10 w=2e-06 l=2.816e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1770 0 0 {name=l50 sig_type=std_logic lab=VDET}
C {lab_pin.sym} 0 1830 0 0 {name=l51 sig_type=std_logic lab=gs}
T {400 ohm, 1 ns with C6: filters VDET for the stages} -60 1850 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 300 1800 0 0 {name=C6 model=cap_cmim w=4.082e-05 l=4.082e-05 m=1 spiceprefix=X}
C {lab_pin.sym} 300 1770 0 0 {name=l52 sig_type=std_logic lab=gs}
C {lab_pin.sym} 300 1830 0 0 {name=l53 sig_type=std_logic lab=VSS}
T {2.5 pF} 240 1850 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 600 1800 0 0 {name=R18 w=5e-07 l=9.314e-05 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1770 0 0 {name=l54 sig_type=std_logic lab=gs}
C {lab_pin.sym} 600 1830 0 0 {name=l55 sig_type=std_logic lab=vc}
T {vc at 0.76 of gs: Q1 and Q2 stay out of saturation at the slow corner, Q7 and Q8 under 1.4 V at 2.7 V} 540 1850 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 900 1800 0 0 {name=R19 w=5e-07 l=0.0002955 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 1770 0 0 {name=l56 sig_type=std_logic lab=vc}
C {lab_pin.sym} 900 1830 0 0 {name=l57 sig_type=std_logic lab=VSS}
T {lower leg of the vc divider, 12 uA} 840 1850 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1800 0 0 {name=C13 model=cap_cmim w=1.155e-05 l=1.155e-05 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1770 0 0 {name=l58 sig_type=std_logic lab=vc}
C {lab_pin.sym} 1200 1830 0 0 {name=l59 sig_type=std_logic lab=gs}
T {0.2 pF to gs, not to VSS: vc follows gs on the edges, so no cascode sees gs while cut off} 1140 1850 0 0 0.15 0.15 {}
T {follower} -60 2130 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 2250 0 0 {name=Q9 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 2220 2 0 {name=l60 sig_type=std_logic lab=fc}
C {lab_pin.sym} -20 2250 0 0 {name=l61 sig_type=std_logic lab=bo}
C {lab_pin.sym} 20 2280 2 0 {name=l62 sig_type=std_logic lab=fe}
C {lab_pin.sym} 20 2250 2 0 {name=l63 sig_type=std_logic lab=VSS}
T {buffers bo from the rectifier input, which would halve stage B's gain} -60 2300 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 300 2250 0 0 {name=R20 w=1e-06 l=3.842e-05 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 2220 0 0 {name=l64 sig_type=std_logic lab=fe}
C {lab_pin.sym} 300 2280 0 0 {name=l65 sig_type=std_logic lab=VSS}
T {10 k sink, 80 uA: less lets the follower slew on the falling half} 240 2300 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 600 2250 0 0 {name=R21 w=1e-06 l=4.809e-05 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 2220 0 0 {name=l66 sig_type=std_logic lab=gs}
C {lab_pin.sym} 600 2280 0 0 {name=l67 sig_type=std_logic lab=fc}
T {12.5 k: fc about 1.3 V, Q9 under 1.4 V at 2.7 V} 540 2300 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 900 2250 0 0 {name=C14 model=cap_cmim w=2.582e-05 l=2.582e-05 m=1 spiceprefix=X}
C {lab_pin.sym} 900 2220 0 0 {name=l68 sig_type=std_logic lab=fc}
C {lab_pin.sym} 900 2280 0 0 {name=l69 sig_type=std_logic lab=VSS}
T {1 pF to VSS: fc lags gs, so Q9 stays under 1.4 V while bo dips at power-up} 840 2300 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1200 2250 0 0 {name=R11 w=2e-06 l=5.015e-07 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 2220 0 0 {name=l70 sig_type=std_logic lab=fe}
C {lab_pin.sym} 1200 2280 0 0 {name=l71 sig_type=std_logic lab=bx}
T {100 ohm, isolates the rectifier input from C7} 1140 2300 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 2450 0 0 {name=C7 model=cap_cmim w=1.414e-05 l=1.414e-05 m=1 spiceprefix=X}
C {lab_pin.sym} 0 2420 0 0 {name=l72 sig_type=std_logic lab=bx}
C {lab_pin.sym} 0 2480 0 0 {name=l73 sig_type=std_logic lab=rb}
T {0.3 pF coupling to the rectifier base} -60 2500 0 0 0.15 0.15 {}
T {rectifier bias} -60 2780 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 0 2900 0 0 {name=R17 w=4e-06 l=0.0001455 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2870 0 0 {name=l74 sig_type=std_logic lab=VBD}
C {lab_pin.sym} 0 2930 0 0 {name=l75 sig_type=std_logic lab=vr}
T {50 k from VBD; 4 um wide, since its ratio to R13 sets OUT} -60 2950 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 300 2900 0 0 {name=C15 model=cap_cmim w=8.165e-06 l=8.165e-06 m=1 spiceprefix=X}
C {lab_pin.sym} 300 2870 0 0 {name=l76 sig_type=std_logic lab=vr}
C {lab_pin.sym} 300 2930 0 0 {name=l77 sig_type=std_logic lab=VSS}
T {0.1 pF, about 5 ns with R17 and R13: keeps the rb signal off VBD} 240 2950 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 600 2900 0 0 {name=R13 w=2e-06 l=0.0004034 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 2870 0 0 {name=l78 sig_type=std_logic lab=vr}
C {lab_pin.sym} 600 2930 0 0 {name=l79 sig_type=std_logic lab=VSS}
T {280 k: vr at 0.85 VBD, 3 uA from VBD; 2 um wide for 0.2% matching} 540 2950 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 900 2900 0 0 {name=R12 w=5e-07 l=6.656e-06 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 2870 0 0 {name=l80 sig_type=std_logic lab=vr}
C {lab_pin.sym} 900 2930 0 0 {name=l81 sig_type=std_logic lab=rb}
T {20 k: keeps the resistor capacitance of R13 and R17 off rb} 840 2950 0 0 0.15 0.15 {}
T {rectifier} -60 3230 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 3350 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 3320 2 0 {name=l82 sig_type=std_logic lab=rc}
C {lab_pin.sym} -20 3350 0 0 {name=l83 sig_type=std_logic lab=rb}
C {lab_pin.sym} 20 3380 2 0 {name=l84 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 20 3350 2 0 {name=l85 sig_type=std_logic lab=VSS}
T {rectifier 1 of 4: separate instances average the area mismatch} -60 3400 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 300 3350 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 3320 2 0 {name=l86 sig_type=std_logic lab=rc}
C {lab_pin.sym} 280 3350 0 0 {name=l87 sig_type=std_logic lab=rb}
C {lab_pin.sym} 320 3380 2 0 {name=l88 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 320 3350 2 0 {name=l89 sig_type=std_logic lab=VSS}
T {rectifier 2 of 4} 240 3400 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 600 3350 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 3320 2 0 {name=l90 sig_type=std_logic lab=rc}
C {lab_pin.sym} 580 3350 0 0 {name=l91 sig_type=std_logic lab=rb}
C {lab_pin.sym} 620 3380 2 0 {name=l92 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 620 3350 2 0 {name=l93 sig_type=std_logic lab=VSS}
T {rectifier 3 of 4} 540 3400 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 900 3350 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 920 3320 2 0 {name=l94 sig_type=std_logic lab=rc}
C {lab_pin.sym} 880 3350 0 0 {name=l95 sig_type=std_logic lab=rb}
C {lab_pin.sym} 920 3380 2 0 {name=l96 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 920 3350 2 0 {name=l97 sig_type=std_logic lab=VSS}
T {rectifier 4 of 4} 840 3400 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1200 3350 0 0 {name=R14 w=5e-07 l=0.0001126 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 3320 0 0 {name=l98 sig_type=std_logic lab=VDET}
C {lab_pin.sym} 1200 3380 0 0 {name=l99 sig_type=std_logic lab=rc}
T {58 k: rectifier collector at VDET / 2, VCE under 1.35 V} 1140 3400 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 3550 0 0 {name=R15 w=5e-07 l=0.0001126 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 3520 0 0 {name=l100 sig_type=std_logic lab=rc}
C {lab_pin.sym} 0 3580 0 0 {name=l101 sig_type=std_logic lab=VSS}
T {58 k, as R14} -60 3600 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 300 3550 0 0 {name=C8 model=cap_cmim w=2.582e-05 l=2.582e-05 m=1 spiceprefix=X}
C {lab_pin.sym} 300 3520 0 0 {name=l102 sig_type=std_logic lab=rc}
C {lab_pin.sym} 300 3580 0 0 {name=l103 sig_type=std_logic lab=VSS}
T {1 pF: supplies the charge of OUT at power-up without saturating the rectifier} 240 3600 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 600 3550 0 0 {name=C9 model=cap_cmim w=4.472e-05 l=4.472e-05 m=1 spiceprefix=X}
C {lab_pin.sym} 600 3520 0 0 {name=l104 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 600 3580 0 0 {name=l105 sig_type=std_logic lab=VSS}
T {3 pF hold: 2 mV ripple at 17 uA} 540 3600 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 900 3550 0 0 {name=R16 w=1e-06 l=5.777e-05 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 3520 0 0 {name=l106 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 900 3580 0 0 {name=l107 sig_type=std_logic lab=VSS}
T {15 k sink; a resistor, as an HBT sink would saturate at OUT} 840 3600 0 0 0.15 0.15 {}
T {wire loads} -60 3880 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 4000 0 0 {name=C10 model=cap_cmim w=1.732e-06 l=1.732e-06 m=1 spiceprefix=X}
C {lab_pin.sym} 0 3970 0 0 {name=l108 sig_type=std_logic lab=IN}
C {lab_pin.sym} 0 4030 0 0 {name=l109 sig_type=std_logic lab=VSS}
T {estimated wire load of IN} -60 4050 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 300 4000 0 0 {name=C11 model=cap_cmim w=1.317e-06 l=1.317e-06 m=1 spiceprefix=X}
C {lab_pin.sym} 300 3970 0 0 {name=l110 sig_type=std_logic lab=bo}
C {lab_pin.sym} 300 4030 0 0 {name=l111 sig_type=std_logic lab=VSS}
T {estimated wire load of bo} 240 4050 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 600 4000 0 0 {name=C12 model=cap_cmim w=2.449e-06 l=2.449e-06 m=1 spiceprefix=X}
C {lab_pin.sym} 600 3970 0 0 {name=l112 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 600 4030 0 0 {name=l113 sig_type=std_logic lab=VSS}
T {estimated wire load of OUT} 540 4050 0 0 0.15 0.15 {}
