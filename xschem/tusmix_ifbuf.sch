v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=VLOAD}
C {iopin.sym} -200 30 0 0 {name=p2 lab=IFN}
C {iopin.sym} -200 60 0 0 {name=p3 lab=VBEF}
C {iopin.sym} -200 90 0 0 {name=p4 lab=FCB}
C {iopin.sym} -200 120 0 0 {name=p5 lab=IF}
C {iopin.sym} -200 150 0 0 {name=p6 lab=VSS}
T {LO filter and coupling} 0 -10 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 100 80 0 0 {name=RF1 model=rppd spiceprefix=X w=1u l=1u b=0 m=1 body=VSS}
C {lab_pin.sym} 100 50 0 1 {name=l1 lab=IFN}
C {lab_pin.sym} 100 110 0 1 {name=l2 lab=F1}
T {300 ohm with CF1, corner near 11 GHz against the LO} 130 120 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 420 80 0 0 {name=CF1 model=cap_cmim spiceprefix=X w=5u l=5u m=1}
C {lab_pin.sym} 420 50 0 1 {name=l3 lab=F1}
C {lab_pin.sym} 420 110 0 1 {name=l4 lab=VSS}
T {38 fF low-pass capacitor} 450 120 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 740 80 0 0 {name=CAC model=cap_cmim spiceprefix=X w=20u l=20u m=1}
C {lab_pin.sym} 740 50 0 1 {name=l5 lab=F1}
C {lab_pin.sym} 740 110 0 1 {name=l6 lab=BF}
T {0.6 pF coupling, 110 ohm at the IF} 770 120 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1060 80 0 0 {name=RBF model=rppd spiceprefix=X w=0.5u l=20u b=0 m=1 body=VSS}
C {lab_pin.sym} 1060 50 0 1 {name=l7 lab=VBEF}
C {lab_pin.sym} 1060 110 0 1 {name=l8 lab=BF}
T {10.6k base feed, 25 MHz high-pass with CAC} 1090 120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 80 0 0 {name=MFC model=sg13_hv_pmos spiceprefix=X w=2u l=0.45u ng=1 m=1}
C {lab_pin.sym} 1400 110 0 1 {name=l9 lab=BF}
C {lab_pin.sym} 1360 80 0 0 {name=l10 lab=FCB}
C {lab_pin.sym} 1400 50 0 1 {name=l11 lab=VBEF}
C {lab_pin.sym} 1400 80 0 1 {name=l12 lab=VBEF}
T {shorts RBF during the one-shot so CAC charges fast} 1410 120 0 0 0.15 0.15 {}
T {follower with a collector cascode} 0 250 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 100 340 0 0 {name=QF model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 120 310 0 1 {name=l13 lab=CF}
C {lab_pin.sym} 80 340 0 0 {name=l14 lab=BF}
C {lab_pin.sym} 120 370 0 1 {name=l15 lab=EF}
C {lab_pin.sym} 120 340 0 1 {name=l16 lab=VSS}
T {1 mA follower, carries the LO current into 150 fF without cutoff} 130 380 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 420 340 0 0 {name=QK model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 440 310 0 1 {name=l17 lab=CK}
C {lab_pin.sym} 400 340 0 0 {name=l18 lab=VK}
C {lab_pin.sym} 440 370 0 1 {name=l19 lab=CF}
C {lab_pin.sym} 440 340 0 1 {name=l20 lab=VSS}
T {holds QF's collector near 1.1 V, so QF stays under 1.5 V even when a DC step cuts it off} 450 380 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 740 340 0 0 {name=RCK model=rppd spiceprefix=X w=2u l=3u b=0 m=1 body=VSS}
C {lab_pin.sym} 740 310 0 1 {name=l21 lab=VLOAD}
C {lab_pin.sym} 740 370 0 1 {name=l22 lab=CK}
T {410 ohm takes 0.4 V off QK's collector at 2.7 V} 770 380 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1060 340 0 0 {name=RK1 model=rppd spiceprefix=X w=0.5u l=11u b=0 m=1 body=VSS}
C {lab_pin.sym} 1060 310 0 1 {name=l23 lab=VLOAD}
C {lab_pin.sym} 1060 370 0 1 {name=l24 lab=VK}
T {5.9k, with RK2 puts VK at 0.78 of VLOAD} 1090 380 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1380 340 0 0 {name=RK2 model=rppd spiceprefix=X w=0.5u l=39.6u b=0 m=1 body=VSS}
C {lab_pin.sym} 1380 310 0 1 {name=l25 lab=VK}
C {lab_pin.sym} 1380 370 0 1 {name=l26 lab=VSS}
T {21k lower leg of the divider, 0.1 mA} 1410 380 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1700 340 0 0 {name=CVK model=cap_cmim spiceprefix=X w=4u l=4u m=1}
C {lab_pin.sym} 1700 310 0 1 {name=l27 lab=VK}
C {lab_pin.sym} 1700 370 0 1 {name=l28 lab=VSS}
T {24 fF, with the base capacitance the lower arm of a compensated divider} 1730 380 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 100 600 0 0 {name=CK1 model=cap_cmim spiceprefix=X w=9u l=9u m=1}
C {lab_pin.sym} 100 570 0 1 {name=l29 lab=VLOAD}
C {lab_pin.sym} 100 630 0 1 {name=l30 lab=VK}
T {120 fF upper arm, VK follows VLOAD at once when the header closes} 130 640 0 0 0.15 0.15 {}
T {follower sink} 0 770 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 100 860 0 0 {name=RSR model=rppd spiceprefix=X w=0.5u l=29.2u b=0 m=1 body=VSS}
C {lab_pin.sym} 100 830 0 1 {name=l31 lab=VLOAD}
C {lab_pin.sym} 100 890 0 1 {name=l32 lab=SB}
T {15.5k, 100 uA local reference, off with VLOAD in power-down} 130 900 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 420 860 0 0 {name=QSR model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 440 830 0 1 {name=l33 lab=SB}
C {lab_pin.sym} 400 860 0 0 {name=l34 lab=SB}
C {lab_pin.sym} 440 890 0 1 {name=l35 lab=ESR}
C {lab_pin.sym} 440 860 0 1 {name=l36 lab=VSS}
T {reference diode of the sink} 450 900 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 740 860 0 0 {name=RSE model=rppd spiceprefix=X w=0.5u l=2.7u b=0 m=1 body=VSS}
C {lab_pin.sym} 740 830 0 1 {name=l37 lab=ESR}
C {lab_pin.sym} 740 890 0 1 {name=l38 lab=VSS}
T {1.5k, 0.15 V drop leaves the sink 0.4 V of VCE} 770 900 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1060 860 0 0 {name=QS model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 1080 830 0 1 {name=l39 lab=EF}
C {lab_pin.sym} 1040 860 0 0 {name=l40 lab=SB}
C {lab_pin.sym} 1080 890 0 1 {name=l41 lab=ES}
C {lab_pin.sym} 1080 860 0 1 {name=l42 lab=VSS}
T {1 mA sink, Nx=8 for the density of QSR} 1090 900 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1380 860 0 0 {name=RS model=rppd spiceprefix=X w=4u l=2.2u b=0 m=1 body=VSS}
C {lab_pin.sym} 1380 830 0 1 {name=l43 lab=ES}
C {lab_pin.sym} 1380 890 0 1 {name=l44 lab=VSS}
T {154 ohm, one tenth of RSE} 1410 900 0 0 0.15 0.15 {}
T {output} 0 1030 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 100 1120 0 0 {name=CO model=cap_cmim spiceprefix=X w=45u l=45u m=1}
C {lab_pin.sym} 100 1090 0 1 {name=l45 lab=EF}
C {lab_pin.sym} 100 1150 0 1 {name=l46 lab=IF}
T {3 pF output coupling, 22 ohm at 2.4 GHz} 130 1160 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 420 1120 0 0 {name=CW1 model=cap_cmim spiceprefix=X w=2u l=2u m=1}
C {lab_pin.sym} 420 1090 0 1 {name=l47 lab=EF}
C {lab_pin.sym} 420 1150 0 1 {name=l48 lab=VSS}
T {estimated wire load of the follower output} 450 1160 0 0 0.15 0.15 {}
