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
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=1e-06 l=3.598e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l6 sig_type=std_logic lab=IN}
C {lab_pin.sym} 0 30 0 0 {name=l7 sig_type=std_logic lab=f1}
T {1 k is the only load of the REF pad; 10 GHz with C1} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=C1 model=cap_cmim w=3.161e-06 l=3.161e-06 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l8 sig_type=std_logic lab=f1}
C {lab_pin.sym} 200 30 0 0 {name=l9 sig_type=std_logic lab=VSS}
T {16 fF: 10 GHz corner with R1} 140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=R2 w=1e-06 l=3.598e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l10 sig_type=std_logic lab=f1}
C {lab_pin.sym} 400 30 0 0 {name=l11 sig_type=std_logic lab=f2}
T {1 k, second LO section} 340 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C2 model=cap_cmim w=1.722e-06 l=1.722e-06 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l12 sig_type=std_logic lab=f2}
C {lab_pin.sym} 600 30 0 0 {name=l13 sig_type=std_logic lab=VSS}
T {5 fF: the stage A input adds about 15 fF here} 540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=C3 model=cap_cmim w=9.894e-06 l=9.894e-06 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l14 sig_type=std_logic lab=f2}
C {lab_pin.sym} 800 30 0 0 {name=l15 sig_type=std_logic lab=ab}
T {0.15 pF: 50 MHz high-pass with R4, charged in 3 ns} 740 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 0 0 0 {name=R3 w=1e-06 l=3.598e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -30 0 0 {name=l16 sig_type=std_logic lab=VBD}
C {lab_pin.sym} 1000 30 0 0 {name=l17 sig_type=std_logic lab=vb}
T {1 k with C4 keeps 2.4 GHz off VBD} 940 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=C4 model=cap_cmim w=1.144e-05 l=1.144e-05 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l18 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1200 30 0 0 {name=l19 sig_type=std_logic lab=VSS}
T {0.2 pF: small, so VBD still comes up within 10 ns} 1140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1400 0 0 0 {name=R4 w=5e-07 l=6.1e-06 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -30 0 0 {name=l20 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1400 30 0 0 {name=l21 sig_type=std_logic lab=ab}
T {20 k: light load on the input, 3 ns with C3} 1340 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 400 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 370 2 0 {name=l22 sig_type=std_logic lab=ac}
C {lab_pin.sym} -20 400 0 0 {name=l23 sig_type=std_logic lab=ab}
C {lab_pin.sym} 20 430 2 0 {name=l24 sig_type=std_logic lab=ae}
C {lab_pin.sym} 20 400 2 0 {name=l25 sig_type=std_logic lab=VSS}
T {stage A at 0.21 mA; Nx=1 for the least Miller and collector capacitance} -60 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 400 0 0 {name=R5 w=1e-06 l=2.438e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 370 0 0 {name=l26 sig_type=std_logic lab=ae}
C {lab_pin.sym} 200 430 0 0 {name=l27 sig_type=std_logic lab=VSS}
T {700 ohm: 0.15 V at 0.21 mA, the degeneration sets the gain} 140 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 400 0 0 {name=R6 w=1e-06 l=2.314e-05 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 370 0 0 {name=l28 sig_type=std_logic lab=gs}
C {lab_pin.sym} 400 430 0 0 {name=l29 sig_type=std_logic lab=ac}
T {6.05 k: gain about 7 at low frequency, 1.5 V drop with R10} 340 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 400 0 0 {name=C5 model=cap_cmim w=9.894e-06 l=9.894e-06 m=1 spiceprefix=X}
C {lab_pin.sym} 600 370 0 0 {name=l30 sig_type=std_logic lab=ac}
C {lab_pin.sym} 600 430 0 0 {name=l31 sig_type=std_logic lab=bb}
T {0.15 pF coupling, 3 ns with R7} 540 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 800 400 0 0 {name=R7 w=5e-07 l=6.1e-06 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 370 0 0 {name=l32 sig_type=std_logic lab=vb}
C {lab_pin.sym} 800 430 0 0 {name=l33 sig_type=std_logic lab=bb}
T {20 k base feed, as R4} 740 450 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1000 400 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 370 2 0 {name=l34 sig_type=std_logic lab=bc}
C {lab_pin.sym} 980 400 0 0 {name=l35 sig_type=std_logic lab=bb}
C {lab_pin.sym} 1020 430 2 0 {name=l36 sig_type=std_logic lab=be}
C {lab_pin.sym} 1020 400 2 0 {name=l37 sig_type=std_logic lab=VSS}
T {stage B at 0.21 mA, collector straight on VDET so it falls with VDET} 940 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 400 0 0 {name=R8 w=1e-06 l=2.438e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 370 0 0 {name=l38 sig_type=std_logic lab=be}
C {lab_pin.sym} 1200 430 0 0 {name=l39 sig_type=std_logic lab=VSS}
T {700 ohm, as R5} 1140 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 400 0 0 {name=R9 w=1e-06 l=2.488e-05 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 370 0 0 {name=l40 sig_type=std_logic lab=VDET}
C {lab_pin.sym} 1400 430 0 0 {name=l41 sig_type=std_logic lab=bc}
T {6.5 k: gain about 7, VCE under 1.2 V at 2.7 V} 1340 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 800 0 0 {name=R10 w=1e-06 l=3.598e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 770 0 0 {name=l42 sig_type=std_logic lab=VDET}
C {lab_pin.sym} 0 830 0 0 {name=l43 sig_type=std_logic lab=gs}
T {stage A supply: 10 ns with C6} -60 850 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 800 0 0 {name=C6 model=cap_cmim w=8.154e-05 l=8.154e-05 m=1 spiceprefix=X}
C {lab_pin.sym} 200 770 0 0 {name=l44 sig_type=std_logic lab=gs}
C {lab_pin.sym} 200 830 0 0 {name=l45 sig_type=std_logic lab=VSS}
T {10 pF: stage A collector falls slower than VDET, so stage B is not cut off while VDET is high} 140 850 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 800 0 0 {name=R11 w=1e-06 l=2.825e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 770 0 0 {name=l46 sig_type=std_logic lab=bc}
C {lab_pin.sym} 400 830 0 0 {name=l47 sig_type=std_logic lab=bx}
T {isolates the rectifier input; LO pole near 8 GHz with it} 340 850 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 800 0 0 {name=C7 model=cap_cmim w=1.404e-05 l=1.404e-05 m=1 spiceprefix=X}
C {lab_pin.sym} 600 770 0 0 {name=l48 sig_type=std_logic lab=bx}
C {lab_pin.sym} 600 830 0 0 {name=l49 sig_type=std_logic lab=rb}
T {0.3 pF coupling, 12 ns with R12 || R13} 540 850 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 800 800 0 0 {name=R17 w=5e-07 l=3.06e-05 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 770 0 0 {name=l50 sig_type=std_logic lab=VBD}
C {lab_pin.sym} 800 830 0 0 {name=l51 sig_type=std_logic lab=vr}
T {100 k: with C15 breaks the low-frequency loop through VBD} 740 850 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 800 0 0 {name=C15 model=cap_cmim w=1.404e-05 l=1.404e-05 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 770 0 0 {name=l52 sig_type=std_logic lab=vr}
C {lab_pin.sym} 1000 830 0 0 {name=l53 sig_type=std_logic lab=VSS}
T {0.3 pF: 30 ns with R17} 940 850 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1200 800 0 0 {name=R12 w=5e-07 l=1.22e-05 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 770 0 0 {name=l54 sig_type=std_logic lab=vr}
C {lab_pin.sym} 1200 830 0 0 {name=l55 sig_type=std_logic lab=rb}
T {rectifier base at 0.85 VBD} 1140 850 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1400 800 0 0 {name=R13 w=5e-07 l=0.000275 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 770 0 0 {name=l56 sig_type=std_logic lab=rb}
C {lab_pin.sym} 1400 830 0 0 {name=l57 sig_type=std_logic lab=VSS}
T {rectifier base at 0.85 VBD, 2.6 uA} 1340 850 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 1200 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 1170 2 0 {name=l58 sig_type=std_logic lab=rc}
C {lab_pin.sym} -20 1200 0 0 {name=l59 sig_type=std_logic lab=rb}
C {lab_pin.sym} 20 1230 2 0 {name=l60 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 20 1200 2 0 {name=l61 sig_type=std_logic lab=VSS}
T {rectifier 1 of 4: separate instances average the area mismatch} -60 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 1200 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 1170 2 0 {name=l62 sig_type=std_logic lab=rc}
C {lab_pin.sym} 180 1200 0 0 {name=l63 sig_type=std_logic lab=rb}
C {lab_pin.sym} 220 1230 2 0 {name=l64 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 220 1200 2 0 {name=l65 sig_type=std_logic lab=VSS}
T {rectifier 2 of 4: separate instances average the area mismatch} 140 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 1200 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 1170 2 0 {name=l66 sig_type=std_logic lab=rc}
C {lab_pin.sym} 380 1200 0 0 {name=l67 sig_type=std_logic lab=rb}
C {lab_pin.sym} 420 1230 2 0 {name=l68 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 420 1200 2 0 {name=l69 sig_type=std_logic lab=VSS}
T {rectifier 3 of 4: separate instances average the area mismatch} 340 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 1200 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 1170 2 0 {name=l70 sig_type=std_logic lab=rc}
C {lab_pin.sym} 580 1200 0 0 {name=l71 sig_type=std_logic lab=rb}
C {lab_pin.sym} 620 1230 2 0 {name=l72 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 620 1200 2 0 {name=l73 sig_type=std_logic lab=VSS}
T {rectifier 4 of 4: separate instances average the area mismatch} 540 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 1200 0 0 {name=R14 w=5e-07 l=5.811e-05 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 1170 0 0 {name=l74 sig_type=std_logic lab=VDET}
C {lab_pin.sym} 800 1230 0 0 {name=l75 sig_type=std_logic lab=rc}
T {rectifier collector at VDET / 2, VCE under 1.35 V} 740 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 1200 0 0 {name=R15 w=5e-07 l=5.811e-05 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 1170 0 0 {name=l76 sig_type=std_logic lab=rc}
C {lab_pin.sym} 1000 1230 0 0 {name=l77 sig_type=std_logic lab=VSS}
T {30 k, as R14} 940 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1200 0 0 {name=C8 model=cap_cmim w=1.815e-05 l=1.815e-05 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1170 0 0 {name=l78 sig_type=std_logic lab=rc}
C {lab_pin.sym} 1200 1230 0 0 {name=l79 sig_type=std_logic lab=VSS}
T {0.5 pF: supplies the rectifier current peaks} 1140 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 1200 0 0 {name=C9 model=cap_cmim w=4.461e-05 l=4.461e-05 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 1170 0 0 {name=l80 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1400 1230 0 0 {name=l81 sig_type=std_logic lab=VSS}
T {3 pF hold: 2 mV ripple at 18 uA} 1340 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1600 0 0 {name=R16 w=1e-06 l=5.777e-05 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1570 0 0 {name=l82 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 0 1630 0 0 {name=l83 sig_type=std_logic lab=VSS}
T {sink, 18 uA at 0.27 V; a resistor, as an HBT sink would saturate at OUT} -60 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 1600 0 0 {name=C10 model=cap_cmim w=1.722e-06 l=1.722e-06 m=1 spiceprefix=X}
C {lab_pin.sym} 200 1570 0 0 {name=l84 sig_type=std_logic lab=IN}
C {lab_pin.sym} 200 1630 0 0 {name=l85 sig_type=std_logic lab=VSS}
T {wire load} 140 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 1600 0 0 {name=C11 model=cap_cmim w=1.312e-06 l=1.312e-06 m=1 spiceprefix=X}
C {lab_pin.sym} 400 1570 0 0 {name=l86 sig_type=std_logic lab=bc}
C {lab_pin.sym} 400 1630 0 0 {name=l87 sig_type=std_logic lab=VSS}
T {wire load} 340 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 1600 0 0 {name=C12 model=cap_cmim w=2.478e-06 l=2.478e-06 m=1 spiceprefix=X}
C {lab_pin.sym} 600 1570 0 0 {name=l88 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 600 1630 0 0 {name=l89 sig_type=std_logic lab=VSS}
T {wire load} 540 1650 0 0 0.2 0.2 {}
