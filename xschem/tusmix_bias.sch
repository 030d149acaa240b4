v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=VBIAS}
C {iopin.sym} -200 30 0 0 {name=p2 lab=VDBIAS}
C {iopin.sym} -200 60 0 0 {name=p3 lab=VDDL}
C {iopin.sym} -200 90 0 0 {name=p4 lab=VSS}
C {iopin.sym} -200 120 0 0 {name=p5 lab=CODE4}
C {iopin.sym} -200 150 0 0 {name=p6 lab=CODE3}
C {iopin.sym} -200 180 0 0 {name=p7 lab=CODE2}
C {iopin.sym} -200 210 0 0 {name=p8 lab=CODE1}
C {iopin.sym} -200 240 0 0 {name=p9 lab=CODE0}
C {iopin.sym} -200 270 0 0 {name=p10 lab=FCB}
C {iopin.sym} -200 300 0 0 {name=p11 lab=VBRF}
C {iopin.sym} -200 330 0 0 {name=p12 lab=VBBL}
C {iopin.sym} -200 360 0 0 {name=p13 lab=VCAS}
C {iopin.sym} -200 390 0 0 {name=p14 lab=VBEF}
C {iopin.sym} -200 420 0 0 {name=p15 lab=VBDET}
C {iopin.sym} -200 450 0 0 {name=p16 lab=BOFF}
T {reference for Q1 (VBRF), fed by MPS} 0 -10 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 420 80 0 0 {name=QAA model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 440 50 0 1 {name=l500 lab=VBRF}
C {lab_pin.sym} 400 80 0 0 {name=l501 lab=VBRF}
C {lab_pin.sym} 440 110 0 1 {name=l502 lab=EAA}
C {lab_pin.sym} 440 80 0 1 {name=l503 lab=VSS}
T {four instances like Q1s four, a 1:1 mirror of identical instances} 450 120 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 740 80 0 0 {name=QAB model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 760 50 0 1 {name=l504 lab=VBRF}
C {lab_pin.sym} 720 80 0 0 {name=l505 lab=VBRF}
C {lab_pin.sym} 760 110 0 1 {name=l506 lab=EAB}
C {lab_pin.sym} 760 80 0 1 {name=l507 lab=VSS}
T {as QAA} 770 120 0 0 0.15 0.15 {}
C {sg13g2_pr/rsil.sym} 1060 80 0 0 {name=REAA model=rsil spiceprefix=X w=0.5u l=40u b=0 m=1 body=VSS}
C {lab_pin.sym} 1060 50 0 1 {name=l508 lab=EAA}
C {lab_pin.sym} 1060 110 0 1 {name=l509 lab=VSS}
T {same rsil as each of Q1s emitter resistors, so the DC drops match} 1090 120 0 0 0.15 0.15 {}
C {sg13g2_pr/rsil.sym} 1380 80 0 0 {name=REAB model=rsil spiceprefix=X w=0.5u l=40u b=0 m=1 body=VSS}
C {lab_pin.sym} 1380 50 0 1 {name=l510 lab=EAB}
C {lab_pin.sym} 1380 110 0 1 {name=l511 lab=VSS}
T {as REAA} 1410 120 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1700 80 0 0 {name=CA model=cap_cmim spiceprefix=X w=20u l=20u m=1}
C {lab_pin.sym} 1700 50 0 1 {name=l9 lab=VBRF}
C {lab_pin.sym} 1700 110 0 1 {name=l10 lab=VSS}
T {0.6 pF decoupling of the reference node} 1730 120 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 420 200 0 0 {name=QAC model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 440 170 0 1 {name=l700 lab=VBRF}
C {lab_pin.sym} 400 200 0 0 {name=l701 lab=VBRF}
C {lab_pin.sym} 440 230 0 1 {name=l702 lab=EAC}
C {lab_pin.sym} 440 200 0 1 {name=l703 lab=VSS}
T {as QAA} 450 240 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 740 200 0 0 {name=QAD model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 760 170 0 1 {name=l704 lab=VBRF}
C {lab_pin.sym} 720 200 0 0 {name=l705 lab=VBRF}
C {lab_pin.sym} 760 230 0 1 {name=l706 lab=EAD}
C {lab_pin.sym} 760 200 0 1 {name=l707 lab=VSS}
T {as QAA} 770 240 0 0 0.15 0.15 {}
C {sg13g2_pr/rsil.sym} 1060 200 0 0 {name=REAC model=rsil spiceprefix=X w=0.5u l=40u b=0 m=1 body=VSS}
C {lab_pin.sym} 1060 170 0 1 {name=l708 lab=EAC}
C {lab_pin.sym} 1060 230 0 1 {name=l709 lab=VSS}
T {as REAA} 1090 240 0 0 0.15 0.15 {}
C {sg13g2_pr/rsil.sym} 1380 200 0 0 {name=READ model=rsil spiceprefix=X w=0.5u l=40u b=0 m=1 body=VSS}
C {lab_pin.sym} 1380 170 0 1 {name=l710 lab=EAD}
C {lab_pin.sym} 1380 230 0 1 {name=l711 lab=VSS}
T {as REAA} 1410 240 0 0 0.15 0.15 {}
T {reference for the bleeder (VBBL)} 0 250 0 0 0.3 0.3 {}
C {sg13g2_pr/rsil.sym} 100 340 0 0 {name=RB model=rsil spiceprefix=X w=1u l=240u b=0 m=1 body=VSS}
C {lab_pin.sym} 100 310 0 1 {name=l11 lab=VBIAS}
C {lab_pin.sym} 100 370 0 1 {name=l12 lab=VBBL}
T {about 1.7k, drawn like RL so the load follows VDD and the rsil corner; Q1s share is taken out of it by the legs and QDX} 130 380 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 420 340 0 0 {name=QB model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 440 310 0 1 {name=l13 lab=VBBL}
C {lab_pin.sym} 400 340 0 0 {name=l14 lab=VBBL}
C {lab_pin.sym} 440 370 0 1 {name=l15 lab=EB}
C {lab_pin.sym} 440 340 0 1 {name=l16 lab=VSS}
T {bleeder reference diode} 450 380 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 740 340 0 0 {name=REB model=rppd spiceprefix=X w=2u l=1.3u b=0 m=1 body=VSS}
C {lab_pin.sym} 740 310 0 1 {name=l17 lab=EB}
C {lab_pin.sym} 740 370 0 1 {name=l18 lab=VSS}
T {about 180 ohm, with the three RBE in the core a 1.6 mirror, so the bleeder gives up what Q1 takes with the LO on; VBBL stays under 1.1 V for the switches} 770 380 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1060 340 0 0 {name=CB model=cap_cmim spiceprefix=X w=20u l=20u m=1}
C {lab_pin.sym} 1060 310 0 1 {name=l19 lab=VBBL}
C {lab_pin.sym} 1060 370 0 1 {name=l20 lab=VSS}
T {0.6 pF decoupling of the reference node} 1090 380 0 0 0.15 0.15 {}
T {DAC master, fed by MPM} 0 510 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 420 600 0 0 {name=QM0 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 440 570 0 1 {name=l23 lab=NM}
C {lab_pin.sym} 400 600 0 0 {name=l24 lab=NM}
C {lab_pin.sym} 440 630 0 1 {name=l25 lab=EM0}
C {lab_pin.sym} 440 600 0 1 {name=l26 lab=VSS}
T {master is 16 units, same density as every leg} 450 640 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 740 600 0 0 {name=REM0 model=rppd spiceprefix=X w=4u l=19.44u b=0 m=1 body=VSS}
C {lab_pin.sym} 740 570 0 1 {name=l27 lab=EM0}
C {lab_pin.sym} 740 630 0 1 {name=l28 lab=VSS}
T {unit resistor 10.3k scaled by 8, 0.15 V drop} 770 640 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1060 600 0 0 {name=QM1 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 1080 570 0 1 {name=l29 lab=NM}
C {lab_pin.sym} 1040 600 0 0 {name=l30 lab=NM}
C {lab_pin.sym} 1080 630 0 1 {name=l31 lab=EM1}
C {lab_pin.sym} 1080 600 0 1 {name=l32 lab=VSS}
T {second half of the master} 1090 640 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1380 600 0 0 {name=REM1 model=rppd spiceprefix=X w=4u l=19.44u b=0 m=1 body=VSS}
C {lab_pin.sym} 1380 570 0 1 {name=l33 lab=EM1}
C {lab_pin.sym} 1380 630 0 1 {name=l34 lab=VSS}
T {as REM0} 1410 640 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1700 600 0 0 {name=CM model=cap_cmim spiceprefix=X w=10u l=10u m=1}
C {lab_pin.sym} 1700 570 0 1 {name=l35 lab=NM}
C {lab_pin.sym} 1700 630 0 1 {name=l36 lab=VSS}
T {0.15 pF decoupling of the master line} 1730 640 0 0 0.15 0.15 {}
T {DAC leg 0} 0 770 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 100 860 0 0 {name=QD0 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 120 830 0 1 {name=l37 lab=D0}
C {lab_pin.sym} 80 860 0 0 {name=l38 lab=NM}
C {lab_pin.sym} 120 890 0 1 {name=l39 lab=ED0}
C {lab_pin.sym} 120 860 0 1 {name=l40 lab=VSS}
T {1 unit(s), 14.5 uA each} 130 900 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 420 860 0 0 {name=RED0 model=rppd spiceprefix=X w=0.5u l=19.44u b=0 m=1 body=VSS}
C {lab_pin.sym} 420 830 0 1 {name=l41 lab=ED0}
C {lab_pin.sym} 420 890 0 1 {name=l42 lab=VSS}
T {unit 10.3k divided by 1} 450 900 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 860 0 0 {name=MA0 model=sg13_lv_pmos spiceprefix=X w=2u l=0.13u ng=1 m=1}
C {lab_pin.sym} 760 890 0 1 {name=l43 lab=D0}
C {lab_pin.sym} 720 860 0 0 {name=l44 lab=CODE0}
C {lab_pin.sym} 760 830 0 1 {name=l45 lab=VBRF}
C {lab_pin.sym} 760 860 0 1 {name=l46 lab=VBRF}
T {steers the leg to VBRF when CODE0 is low, width scales with the leg for 0.6 V of gate drive} 770 900 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 860 0 0 {name=MB0 model=sg13_lv_pmos spiceprefix=X w=2u l=0.13u ng=1 m=1}
C {lab_pin.sym} 1080 890 0 1 {name=l47 lab=D0}
C {lab_pin.sym} 1040 860 0 0 {name=l48 lab=CODEB0}
C {lab_pin.sym} 1080 830 0 1 {name=l49 lab=VBBL}
C {lab_pin.sym} 1080 860 0 1 {name=l50 lab=VBBL}
T {steers the leg to VBBL when CODE0 is high} 1090 900 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 860 0 0 {name=MIP0 model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1}
C {lab_pin.sym} 1400 890 0 1 {name=l51 lab=CODEB0}
C {lab_pin.sym} 1360 860 0 0 {name=l52 lab=CODE0}
C {lab_pin.sym} 1400 830 0 1 {name=l53 lab=VDDL}
C {lab_pin.sym} 1400 860 0 1 {name=l54 lab=VDDL}
T {minimum inverter for the complement} 1410 900 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 860 0 0 {name=MIN0 model=sg13_lv_nmos spiceprefix=X w=0.15u l=0.13u ng=1 m=1}
C {lab_pin.sym} 1720 830 0 1 {name=l55 lab=CODEB0}
C {lab_pin.sym} 1680 860 0 0 {name=l56 lab=CODE0}
C {lab_pin.sym} 1720 890 0 1 {name=l57 lab=VSS}
C {lab_pin.sym} 1720 860 0 1 {name=l58 lab=VSS}
T {minimum inverter for the complement} 1730 900 0 0 0.15 0.15 {}
T {DAC leg 1} 0 1030 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 100 1120 0 0 {name=QD1 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 120 1090 0 1 {name=l59 lab=D1}
C {lab_pin.sym} 80 1120 0 0 {name=l60 lab=NM}
C {lab_pin.sym} 120 1150 0 1 {name=l61 lab=ED1}
C {lab_pin.sym} 120 1120 0 1 {name=l62 lab=VSS}
T {2 unit(s), 14.5 uA each} 130 1160 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 420 1120 0 0 {name=RED1 model=rppd spiceprefix=X w=1.0u l=19.44u b=0 m=1 body=VSS}
C {lab_pin.sym} 420 1090 0 1 {name=l63 lab=ED1}
C {lab_pin.sym} 420 1150 0 1 {name=l64 lab=VSS}
T {unit 10.3k divided by 2} 450 1160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 1120 0 0 {name=MA1 model=sg13_lv_pmos spiceprefix=X w=4u l=0.13u ng=1 m=1}
C {lab_pin.sym} 760 1150 0 1 {name=l65 lab=D1}
C {lab_pin.sym} 720 1120 0 0 {name=l66 lab=CODE1}
C {lab_pin.sym} 760 1090 0 1 {name=l67 lab=VBRF}
C {lab_pin.sym} 760 1120 0 1 {name=l68 lab=VBRF}
T {steers the leg to VBRF when CODE1 is low, width scales with the leg for 0.6 V of gate drive} 770 1160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 1120 0 0 {name=MB1 model=sg13_lv_pmos spiceprefix=X w=4u l=0.13u ng=1 m=1}
C {lab_pin.sym} 1080 1150 0 1 {name=l69 lab=D1}
C {lab_pin.sym} 1040 1120 0 0 {name=l70 lab=CODEB1}
C {lab_pin.sym} 1080 1090 0 1 {name=l71 lab=VBBL}
C {lab_pin.sym} 1080 1120 0 1 {name=l72 lab=VBBL}
T {steers the leg to VBBL when CODE1 is high} 1090 1160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 1120 0 0 {name=MIP1 model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1}
C {lab_pin.sym} 1400 1150 0 1 {name=l73 lab=CODEB1}
C {lab_pin.sym} 1360 1120 0 0 {name=l74 lab=CODE1}
C {lab_pin.sym} 1400 1090 0 1 {name=l75 lab=VDDL}
C {lab_pin.sym} 1400 1120 0 1 {name=l76 lab=VDDL}
T {minimum inverter for the complement} 1410 1160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1120 0 0 {name=MIN1 model=sg13_lv_nmos spiceprefix=X w=0.15u l=0.13u ng=1 m=1}
C {lab_pin.sym} 1720 1090 0 1 {name=l77 lab=CODEB1}
C {lab_pin.sym} 1680 1120 0 0 {name=l78 lab=CODE1}
C {lab_pin.sym} 1720 1150 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 1720 1120 0 1 {name=l80 lab=VSS}
T {minimum inverter for the complement} 1730 1160 0 0 0.15 0.15 {}
T {DAC leg 2} 0 1290 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 100 1380 0 0 {name=QD2 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 120 1350 0 1 {name=l81 lab=D2}
C {lab_pin.sym} 80 1380 0 0 {name=l82 lab=NM}
C {lab_pin.sym} 120 1410 0 1 {name=l83 lab=ED2}
C {lab_pin.sym} 120 1380 0 1 {name=l84 lab=VSS}
T {4 unit(s), 14.5 uA each} 130 1420 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 420 1380 0 0 {name=RED2 model=rppd spiceprefix=X w=2.0u l=19.44u b=0 m=1 body=VSS}
C {lab_pin.sym} 420 1350 0 1 {name=l85 lab=ED2}
C {lab_pin.sym} 420 1410 0 1 {name=l86 lab=VSS}
T {unit 10.3k divided by 4} 450 1420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 1380 0 0 {name=MA2 model=sg13_lv_pmos spiceprefix=X w=8u l=0.13u ng=2 m=1}
C {lab_pin.sym} 760 1410 0 1 {name=l87 lab=D2}
C {lab_pin.sym} 720 1380 0 0 {name=l88 lab=CODE2}
C {lab_pin.sym} 760 1350 0 1 {name=l89 lab=VBRF}
C {lab_pin.sym} 760 1380 0 1 {name=l90 lab=VBRF}
T {steers the leg to VBRF when CODE2 is low, width scales with the leg for 0.6 V of gate drive} 770 1420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 1380 0 0 {name=MB2 model=sg13_lv_pmos spiceprefix=X w=8u l=0.13u ng=2 m=1}
C {lab_pin.sym} 1080 1410 0 1 {name=l91 lab=D2}
C {lab_pin.sym} 1040 1380 0 0 {name=l92 lab=CODEB2}
C {lab_pin.sym} 1080 1350 0 1 {name=l93 lab=VBBL}
C {lab_pin.sym} 1080 1380 0 1 {name=l94 lab=VBBL}
T {steers the leg to VBBL when CODE2 is high} 1090 1420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 1380 0 0 {name=MIP2 model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1}
C {lab_pin.sym} 1400 1410 0 1 {name=l95 lab=CODEB2}
C {lab_pin.sym} 1360 1380 0 0 {name=l96 lab=CODE2}
C {lab_pin.sym} 1400 1350 0 1 {name=l97 lab=VDDL}
C {lab_pin.sym} 1400 1380 0 1 {name=l98 lab=VDDL}
T {minimum inverter for the complement} 1410 1420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1380 0 0 {name=MIN2 model=sg13_lv_nmos spiceprefix=X w=0.15u l=0.13u ng=1 m=1}
C {lab_pin.sym} 1720 1350 0 1 {name=l99 lab=CODEB2}
C {lab_pin.sym} 1680 1380 0 0 {name=l100 lab=CODE2}
C {lab_pin.sym} 1720 1410 0 1 {name=l101 lab=VSS}
C {lab_pin.sym} 1720 1380 0 1 {name=l102 lab=VSS}
T {minimum inverter for the complement} 1730 1420 0 0 0.15 0.15 {}
T {DAC leg 3} 0 1550 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 100 1640 0 0 {name=QD3 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 120 1610 0 1 {name=l103 lab=D3}
C {lab_pin.sym} 80 1640 0 0 {name=l104 lab=NM}
C {lab_pin.sym} 120 1670 0 1 {name=l105 lab=ED3}
C {lab_pin.sym} 120 1640 0 1 {name=l106 lab=VSS}
T {8 unit(s), 14.5 uA each} 130 1680 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 420 1640 0 0 {name=RED3 model=rppd spiceprefix=X w=4.0u l=19.44u b=0 m=1 body=VSS}
C {lab_pin.sym} 420 1610 0 1 {name=l107 lab=ED3}
C {lab_pin.sym} 420 1670 0 1 {name=l108 lab=VSS}
T {unit 10.3k divided by 8} 450 1680 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 1640 0 0 {name=MA3 model=sg13_lv_pmos spiceprefix=X w=16u l=0.13u ng=4 m=1}
C {lab_pin.sym} 760 1670 0 1 {name=l109 lab=D3}
C {lab_pin.sym} 720 1640 0 0 {name=l110 lab=CODE3}
C {lab_pin.sym} 760 1610 0 1 {name=l111 lab=VBRF}
C {lab_pin.sym} 760 1640 0 1 {name=l112 lab=VBRF}
T {steers the leg to VBRF when CODE3 is low, width scales with the leg for 0.6 V of gate drive} 770 1680 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 1640 0 0 {name=MB3 model=sg13_lv_pmos spiceprefix=X w=16u l=0.13u ng=4 m=1}
C {lab_pin.sym} 1080 1670 0 1 {name=l113 lab=D3}
C {lab_pin.sym} 1040 1640 0 0 {name=l114 lab=CODEB3}
C {lab_pin.sym} 1080 1610 0 1 {name=l115 lab=VBBL}
C {lab_pin.sym} 1080 1640 0 1 {name=l116 lab=VBBL}
T {steers the leg to VBBL when CODE3 is high} 1090 1680 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 1640 0 0 {name=MIP3 model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1}
C {lab_pin.sym} 1400 1670 0 1 {name=l117 lab=CODEB3}
C {lab_pin.sym} 1360 1640 0 0 {name=l118 lab=CODE3}
C {lab_pin.sym} 1400 1610 0 1 {name=l119 lab=VDDL}
C {lab_pin.sym} 1400 1640 0 1 {name=l120 lab=VDDL}
T {minimum inverter for the complement} 1410 1680 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1640 0 0 {name=MIN3 model=sg13_lv_nmos spiceprefix=X w=0.15u l=0.13u ng=1 m=1}
C {lab_pin.sym} 1720 1610 0 1 {name=l121 lab=CODEB3}
C {lab_pin.sym} 1680 1640 0 0 {name=l122 lab=CODE3}
C {lab_pin.sym} 1720 1670 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 1720 1640 0 1 {name=l124 lab=VSS}
T {minimum inverter for the complement} 1730 1680 0 0 0.15 0.15 {}
T {DAC leg 4} 0 1810 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 100 1900 0 0 {name=QD4A model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 120 1870 0 1 {name=l125 lab=D4}
C {lab_pin.sym} 80 1900 0 0 {name=l126 lab=NM}
C {lab_pin.sym} 120 1930 0 1 {name=l127 lab=ED4A}
C {lab_pin.sym} 120 1900 0 1 {name=l128 lab=VSS}
T {16 units as two Nx=8 devices, Nx tops out at 10} 130 1940 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 420 1900 0 0 {name=RED4A model=rppd spiceprefix=X w=4u l=19.44u b=0 m=1 body=VSS}
C {lab_pin.sym} 420 1870 0 1 {name=l129 lab=ED4A}
C {lab_pin.sym} 420 1930 0 1 {name=l130 lab=VSS}
T {unit 10.3k divided by 8} 450 1940 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 740 1900 0 0 {name=QD4B model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 760 1870 0 1 {name=l131 lab=D4}
C {lab_pin.sym} 720 1900 0 0 {name=l132 lab=NM}
C {lab_pin.sym} 760 1930 0 1 {name=l133 lab=ED4B}
C {lab_pin.sym} 760 1900 0 1 {name=l134 lab=VSS}
T {second half of the MSB} 770 1940 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1060 1900 0 0 {name=RED4B model=rppd spiceprefix=X w=4u l=19.44u b=0 m=1 body=VSS}
C {lab_pin.sym} 1060 1870 0 1 {name=l135 lab=ED4B}
C {lab_pin.sym} 1060 1930 0 1 {name=l136 lab=VSS}
T {unit 10.3k divided by 8} 1090 1940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 1900 0 0 {name=MA4 model=sg13_lv_pmos spiceprefix=X w=32u l=0.13u ng=8 m=1}
C {lab_pin.sym} 1400 1930 0 1 {name=l137 lab=D4}
C {lab_pin.sym} 1360 1900 0 0 {name=l138 lab=CODE4}
C {lab_pin.sym} 1400 1870 0 1 {name=l139 lab=VBRF}
C {lab_pin.sym} 1400 1900 0 1 {name=l140 lab=VBRF}
T {steers the MSB to VBRF when CODE4 is low, 4 um fingers} 1410 1940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 1900 0 0 {name=MB4 model=sg13_lv_pmos spiceprefix=X w=32u l=0.13u ng=8 m=1}
C {lab_pin.sym} 1720 1930 0 1 {name=l141 lab=D4}
C {lab_pin.sym} 1680 1900 0 0 {name=l142 lab=CODEB4}
C {lab_pin.sym} 1720 1870 0 1 {name=l143 lab=VBBL}
C {lab_pin.sym} 1720 1900 0 1 {name=l144 lab=VBBL}
T {steers the MSB to VBBL when CODE4 is high} 1730 1940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 2160 0 0 {name=MIP4 model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1}
C {lab_pin.sym} 120 2190 0 1 {name=l145 lab=CODEB4}
C {lab_pin.sym} 80 2160 0 0 {name=l146 lab=CODE4}
C {lab_pin.sym} 120 2130 0 1 {name=l147 lab=VDDL}
C {lab_pin.sym} 120 2160 0 1 {name=l148 lab=VDDL}
T {minimum inverter for the complement} 130 2200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 2160 0 0 {name=MIN4 model=sg13_lv_nmos spiceprefix=X w=0.15u l=0.13u ng=1 m=1}
C {lab_pin.sym} 440 2130 0 1 {name=l149 lab=CODEB4}
C {lab_pin.sym} 400 2160 0 0 {name=l150 lab=CODE4}
C {lab_pin.sym} 440 2190 0 1 {name=l151 lab=VSS}
C {lab_pin.sym} 440 2160 0 1 {name=l152 lab=VSS}
T {minimum inverter for the complement} 450 2200 0 0 0.15 0.15 {}
T {cascode bias (VCAS)} 0 2330 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 100 2420 0 0 {name=RCF model=rppd spiceprefix=X w=0.5u l=8.6u b=0 m=1 body=VSS}
C {lab_pin.sym} 100 2390 0 1 {name=l153 lab=VBIAS}
C {lab_pin.sym} 100 2450 0 1 {name=l154 lab=NC}
T {4.6k, 0.3 mA into the diode, so the line recovers in about 1 ns} 130 2460 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 420 2420 0 0 {name=QC model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 440 2390 0 1 {name=l155 lab=NC}
C {lab_pin.sym} 400 2420 0 0 {name=l156 lab=NC}
C {lab_pin.sym} 440 2450 0 1 {name=l157 lab=EC}
C {lab_pin.sym} 440 2420 0 1 {name=l158 lab=VSS}
T {VCAS follows one VBE} 450 2460 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 740 2420 0 0 {name=REC model=rppd spiceprefix=X w=0.5u l=1.57u b=0 m=1 body=VSS}
C {lab_pin.sym} 740 2390 0 1 {name=l159 lab=EC}
C {lab_pin.sym} 740 2450 0 1 {name=l160 lab=VSS}
T {900 ohm lifts VCAS to about 1.12 V, sets how deep Q1 saturates on the LO trough} 770 2460 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1060 2420 0 0 {name=RCI model=rppd spiceprefix=X w=1u l=1.8u b=0 m=1 body=VSS}
C {lab_pin.sym} 1060 2390 0 1 {name=l161 lab=NC}
C {lab_pin.sym} 1060 2450 0 1 {name=l162 lab=VCAS}
T {510 ohm isolates the line from the diode node, low so that Q2 base current at wake-up sags it little} 1090 2460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 2420 0 0 {name=MCF model=sg13_hv_pmos spiceprefix=X w=2u l=0.45u ng=1 m=1}
C {lab_pin.sym} 1400 2450 0 1 {name=l163 lab=VCAS}
C {lab_pin.sym} 1360 2420 0 0 {name=l164 lab=FCB}
C {lab_pin.sym} 1400 2390 0 1 {name=l165 lab=NC}
C {lab_pin.sym} 1400 2420 0 1 {name=l166 lab=NC}
T {fast charge bypass of RCI} 1410 2460 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1700 2420 0 0 {name=CC model=cap_cmim spiceprefix=X w=25u l=25u m=1}
C {lab_pin.sym} 1700 2390 0 1 {name=l167 lab=VCAS}
C {lab_pin.sym} 1700 2450 0 1 {name=l168 lab=VSS}
T {0.94 pF decoupling, LO return} 1730 2460 0 0 0.15 0.15 {}
T {follower bias (VBEF)} 0 2590 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 100 2680 0 0 {name=RFF model=rppd spiceprefix=X w=0.5u l=20.3u b=0 m=1 body=VSS}
C {lab_pin.sym} 100 2650 0 1 {name=l169 lab=VBIAS}
C {lab_pin.sym} 100 2710 0 1 {name=l170 lab=NF}
T {10.8k, about 100 uA} 130 2720 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 420 2680 0 0 {name=QF model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 440 2650 0 1 {name=l171 lab=NF}
C {lab_pin.sym} 400 2680 0 0 {name=l172 lab=NF}
C {lab_pin.sym} 440 2710 0 1 {name=l173 lab=EF}
C {lab_pin.sym} 440 2680 0 1 {name=l174 lab=VSS}
T {VBEF is one VBE plus the REF drop} 450 2720 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 740 2680 0 0 {name=REF model=rppd spiceprefix=X w=0.5u l=11.6u b=0 m=1 body=VSS}
C {lab_pin.sym} 740 2650 0 1 {name=l175 lab=EF}
C {lab_pin.sym} 740 2710 0 1 {name=l176 lab=VSS}
T {6.2k puts VBEF near 1.42 V, the follower emitter near 0.55 V} 770 2720 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1060 2680 0 0 {name=RFI model=rppd spiceprefix=X w=0.5u l=4u b=0 m=1 body=VSS}
C {lab_pin.sym} 1060 2650 0 1 {name=l177 lab=NF}
C {lab_pin.sym} 1060 2710 0 1 {name=l178 lab=VBEF}
T {2.2k isolates the line from the diode node} 1090 2720 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 2680 0 0 {name=MFF model=sg13_hv_pmos spiceprefix=X w=2u l=0.45u ng=1 m=1}
C {lab_pin.sym} 1400 2710 0 1 {name=l179 lab=VBEF}
C {lab_pin.sym} 1360 2680 0 0 {name=l180 lab=FCB}
C {lab_pin.sym} 1400 2650 0 1 {name=l181 lab=NF}
C {lab_pin.sym} 1400 2680 0 1 {name=l182 lab=NF}
T {fast charge bypass of RFI} 1410 2720 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1700 2680 0 0 {name=CF model=cap_cmim spiceprefix=X w=25u l=25u m=1}
C {lab_pin.sym} 1700 2650 0 1 {name=l183 lab=VBEF}
C {lab_pin.sym} 1700 2710 0 1 {name=l184 lab=VSS}
T {0.94 pF decoupling} 1730 2720 0 0 0.15 0.15 {}
T {detector bias (VBDET)} 0 2850 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 100 2940 0 0 {name=RDF model=rppd spiceprefix=X w=0.5u l=28.3u b=0 m=1 body=VSS}
C {lab_pin.sym} 100 2910 0 1 {name=l185 lab=VDBIAS}
C {lab_pin.sym} 100 2970 0 1 {name=l186 lab=VBDET}
T {15k, 100 uA while CAL is high} 130 2980 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 420 2940 0 0 {name=QDT model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 440 2910 0 1 {name=l187 lab=VBDET}
C {lab_pin.sym} 400 2940 0 0 {name=l188 lab=VBDET}
C {lab_pin.sym} 440 2970 0 1 {name=l189 lab=EDT}
C {lab_pin.sym} 440 2940 0 1 {name=l190 lab=VSS}
T {detector reference diode} 450 2980 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 740 2940 0 0 {name=REDT model=rppd spiceprefix=X w=0.5u l=3.66u b=0 m=1 body=VSS}
C {lab_pin.sym} 740 2910 0 1 {name=l191 lab=EDT}
C {lab_pin.sym} 740 2970 0 1 {name=l192 lab=VSS}
T {2k, 0.2 V drop as the detectors' sinks use} 770 2980 0 0 0.15 0.15 {}
T {delta-VBE reference: Q1s share and the DAC rise with temperature, not with VDD} 0 3090 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 420 3180 0 0 {name=QT1A model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 440 3150 0 1 {name=l1000 lab=NT}
C {lab_pin.sym} 400 3180 0 0 {name=l1001 lab=NT}
C {lab_pin.sym} 440 3210 0 1 {name=l1002 lab=VSS}
C {lab_pin.sym} 440 3180 0 1 {name=l1003 lab=VSS}
T {one of four unit diodes, four instances average the VBE mismatch} 450 3220 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 740 3180 0 0 {name=QT1B model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 760 3150 0 1 {name=l1004 lab=NT}
C {lab_pin.sym} 720 3180 0 0 {name=l1005 lab=NT}
C {lab_pin.sym} 760 3210 0 1 {name=l1006 lab=VSS}
C {lab_pin.sym} 760 3180 0 1 {name=l1007 lab=VSS}
T {as QT1A} 770 3220 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1060 3180 0 0 {name=QT1C model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1080 3150 0 1 {name=l1008 lab=NT}
C {lab_pin.sym} 1040 3180 0 0 {name=l1009 lab=NT}
C {lab_pin.sym} 1080 3210 0 1 {name=l1010 lab=VSS}
C {lab_pin.sym} 1080 3180 0 1 {name=l1011 lab=VSS}
T {as QT1A} 1090 3220 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1380 3180 0 0 {name=QT1D model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1400 3150 0 1 {name=l1012 lab=NT}
C {lab_pin.sym} 1360 3180 0 0 {name=l1013 lab=NT}
C {lab_pin.sym} 1400 3210 0 1 {name=l1014 lab=VSS}
C {lab_pin.sym} 1400 3180 0 1 {name=l1015 lab=VSS}
T {as QT1A} 1410 3220 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 420 3340 0 0 {name=QT2A model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 440 3310 0 1 {name=l1016 lab=NG}
C {lab_pin.sym} 400 3340 0 0 {name=l1017 lab=NT}
C {lab_pin.sym} 440 3370 0 1 {name=l1018 lab=ER}
C {lab_pin.sym} 440 3340 0 1 {name=l1019 lab=VSS}
T {eight times QT1A, 54 mV of delta-VBE at 27 C} 450 3380 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 740 3340 0 0 {name=QT2B model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 760 3310 0 1 {name=l1020 lab=NG}
C {lab_pin.sym} 720 3340 0 0 {name=l1021 lab=NT}
C {lab_pin.sym} 760 3370 0 1 {name=l1022 lab=ER}
C {lab_pin.sym} 760 3340 0 1 {name=l1023 lab=VSS}
T {as QT2A} 770 3380 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1060 3340 0 0 {name=QT2C model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 1080 3310 0 1 {name=l1024 lab=NG}
C {lab_pin.sym} 1040 3340 0 0 {name=l1025 lab=NT}
C {lab_pin.sym} 1080 3370 0 1 {name=l1026 lab=ER}
C {lab_pin.sym} 1080 3340 0 1 {name=l1027 lab=VSS}
T {as QT2A} 1090 3380 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1380 3340 0 0 {name=QT2D model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 1400 3310 0 1 {name=l1028 lab=NG}
C {lab_pin.sym} 1360 3340 0 0 {name=l1029 lab=NT}
C {lab_pin.sym} 1400 3370 0 1 {name=l1030 lab=ER}
C {lab_pin.sym} 1400 3340 0 1 {name=l1031 lab=VSS}
T {as QT2A} 1410 3380 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 100 3340 0 0 {name=RP model=rppd spiceprefix=X w=1u l=4.05u b=0 m=1 body=VSS}
C {lab_pin.sym} 100 3310 0 1 {name=l1032 lab=ER}
C {lab_pin.sym} 100 3370 0 1 {name=l1033 lab=VSS}
T {about 1.1k: about 50 uA a side at 27 C; rppd for its small temperature coefficient} 130 3380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 3500 0 0 {name=MP1 model=sg13_hv_pmos spiceprefix=X w=10u l=0.7u ng=1 m=1}
C {lab_pin.sym} 440 3530 0 1 {name=l1034 lab=NG}
C {lab_pin.sym} 400 3500 0 0 {name=l1035 lab=NG}
C {lab_pin.sym} 440 3470 0 1 {name=l1036 lab=VBIAS}
C {lab_pin.sym} 440 3500 0 1 {name=l1037 lab=VBIAS}
T {mirror input, 10/0.7 um: the gate line of all 20 units must settle before the load header closes, and MPS keeps its drain below the gate line at ss, 85 C} 450 3540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 740 3500 0 0 {name=MP2 model=sg13_hv_pmos spiceprefix=X w=10u l=0.7u ng=1 m=1}
C {lab_pin.sym} 760 3530 0 1 {name=l1038 lab=NT}
C {lab_pin.sym} 720 3500 0 0 {name=l1039 lab=NG}
C {lab_pin.sym} 760 3470 0 1 {name=l1040 lab=VBIAS}
C {lab_pin.sym} 760 3500 0 1 {name=l1041 lab=VBIAS}
T {as MP1, feeds the diodes} 770 3540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1060 3500 0 0 {name=MPS model=sg13_hv_pmos spiceprefix=X w=130u l=0.7u ng=13 m=1}
C {lab_pin.sym} 1080 3530 0 1 {name=l1042 lab=VBRF}
C {lab_pin.sym} 1040 3500 0 0 {name=l1043 lab=NG}
C {lab_pin.sym} 1080 3470 0 1 {name=l1044 lab=VBIAS}
C {lab_pin.sym} 1080 3500 0 1 {name=l1045 lab=VBIAS}
T {13 units of MP1: Q1s reference at code 31, about 0.67 mA at 27 C} 1090 3540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 3500 0 0 {name=MPM model=sg13_hv_pmos spiceprefix=X w=50u l=0.7u ng=5 m=1}
C {lab_pin.sym} 1400 3530 0 1 {name=l1046 lab=NM}
C {lab_pin.sym} 1360 3500 0 0 {name=l1047 lab=NG}
C {lab_pin.sym} 1400 3470 0 1 {name=l1048 lab=VBIAS}
C {lab_pin.sym} 1400 3500 0 1 {name=l1049 lab=VBIAS}
T {5 units of MP1 into the master: a 15 uA LSB at 27 C} 1410 3540 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 100 3500 0 0 {name=RSU model=rhigh spiceprefix=X w=0.5u l=73.5u b=0 m=1 body=VSS}
C {lab_pin.sym} 100 3470 0 1 {name=l1050 lab=VBIAS}
C {lab_pin.sym} 100 3530 0 1 {name=l1051 lab=NT}
T {about 240k start-up feed, about 7 uA at 2.5 V; it adds 5 to 9% to the loop current (review case R56)} 130 3540 0 0 0.15 0.15 {}
T {code-0 share of Q1, taken out of the bleeder reference} 0 3610 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 420 3700 0 0 {name=QDXA model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 440 3670 0 1 {name=l1054 lab=VBBL}
C {lab_pin.sym} 400 3700 0 0 {name=l1055 lab=NM}
C {lab_pin.sym} 440 3730 0 1 {name=l1056 lab=EDXA}
C {lab_pin.sym} 440 3700 0 1 {name=l1057 lab=VSS}
T {8 units, always on VBBL} 450 3740 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 740 3700 0 0 {name=REDXA model=rppd spiceprefix=X w=4u l=19.44u b=0 m=1 body=VSS}
C {lab_pin.sym} 740 3670 0 1 {name=l1058 lab=EDXA}
C {lab_pin.sym} 740 3730 0 1 {name=l1059 lab=VSS}
T {unit 10.3k divided by 8} 770 3740 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1060 3700 0 0 {name=QDXB model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 1080 3670 0 1 {name=l1060 lab=VBBL}
C {lab_pin.sym} 1040 3700 0 0 {name=l1061 lab=NM}
C {lab_pin.sym} 1080 3730 0 1 {name=l1062 lab=EDXB}
C {lab_pin.sym} 1080 3700 0 1 {name=l1063 lab=VSS}
T {4 more units, 12 in all against 43 at code 31} 1090 3740 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1380 3700 0 0 {name=REDXB model=rppd spiceprefix=X w=2u l=19.44u b=0 m=1 body=VSS}
C {lab_pin.sym} 1380 3670 0 1 {name=l1064 lab=EDXB}
C {lab_pin.sym} 1380 3730 0 1 {name=l1065 lab=VSS}
T {unit 10.3k divided by 4} 1410 3740 0 0 0.15 0.15 {}
T {start-up and power-down of the reference} 0 3850 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 3950 0 0 {name=MPDNT model=sg13_hv_nmos spiceprefix=X w=2u l=0.45u ng=1 m=1}
C {lab_pin.sym} 440 3920 0 1 {name=l2004 lab=NT}
C {lab_pin.sym} 400 3950 0 0 {name=l2005 lab=BOFF}
C {lab_pin.sym} 440 3980 0 1 {name=l2006 lab=VSS}
C {lab_pin.sym} 440 3950 0 1 {name=l2007 lab=VSS}
T {holds the diodes' base low while BOFF is high} 450 3990 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 740 3950 0 0 {name=MPDNM model=sg13_hv_nmos spiceprefix=X w=2u l=0.45u ng=1 m=1}
C {lab_pin.sym} 760 3920 0 1 {name=l2008 lab=NM}
C {lab_pin.sym} 720 3950 0 0 {name=l2009 lab=BOFF}
C {lab_pin.sym} 760 3980 0 1 {name=l2010 lab=VSS}
C {lab_pin.sym} 760 3950 0 1 {name=l2011 lab=VSS}
T {holds the master line low while BOFF is high} 770 3990 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1060 3950 0 0 {name=MPDNG model=sg13_hv_nmos spiceprefix=X w=2u l=0.45u ng=1 m=1}
C {lab_pin.sym} 1080 3920 0 1 {name=l2012 lab=NG}
C {lab_pin.sym} 1040 3950 0 0 {name=l2013 lab=BOFF}
C {lab_pin.sym} 1080 3980 0 1 {name=l2014 lab=VSS}
C {lab_pin.sym} 1080 3950 0 1 {name=l2015 lab=VSS}
T {parks the mirror gates low, so EN rising finds the mirror on} 1090 3990 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 3950 0 0 {name=MKG model=sg13_hv_pmos spiceprefix=X w=1u l=0.9u ng=1 m=1}
C {lab_pin.sym} 1400 3980 0 1 {name=l2100 lab=NK}
C {lab_pin.sym} 1360 3950 0 0 {name=l2101 lab=FCB}
C {lab_pin.sym} 1400 3920 0 1 {name=l2102 lab=NG}
C {lab_pin.sym} 1400 3950 0 1 {name=l2103 lab=VBIAS}
T {pulls the gate line down during the fast-charge pulse, because VBIAS couples it up at EN rising and the loop would take 50 ns to start; 1/0.9 um so that the kick stays near the loop current at 2.7 V} 1410 3990 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1700 3950 0 0 {name=RKG model=rppd spiceprefix=X w=0.5u l=9.6u b=0 m=1 body=VSS}
C {lab_pin.sym} 1700 3920 0 1 {name=l2104 lab=NK}
C {lab_pin.sym} 1700 3980 0 1 {name=l2105 lab=VSS}
T {about 5k to VSS; the narrow MKG, not this resistor, sets the kick current} 1730 3990 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1700 3500 0 0 {name=RNM model=rhigh spiceprefix=X w=0.5u l=25.7u b=0 m=1 body=VSS}
C {lab_pin.sym} 1700 3470 0 1 {name=l2200 lab=NM}
C {lab_pin.sym} 1700 3530 0 1 {name=l2201 lab=VSS}
T {about 84k at 0.9 V takes a few percent of the master's current at every corner (rhigh falls with temperature as NM does), so code 0 gets more of VBRF's feed and the first step stays under 0.5 dB} 1730 3540 0 0 0.15 0.15 {}
