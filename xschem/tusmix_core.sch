v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=VLOAD}
C {iopin.sym} -200 30 0 0 {name=p2 lab=IFN}
C {iopin.sym} -200 60 0 0 {name=p3 lab=RFB}
C {iopin.sym} -200 90 0 0 {name=p4 lab=LO}
C {iopin.sym} -200 120 0 0 {name=p5 lab=VBRF}
C {iopin.sym} -200 150 0 0 {name=p6 lab=VBBL}
C {iopin.sym} -200 180 0 0 {name=p7 lab=VCAS}
C {iopin.sym} -200 210 0 0 {name=p8 lab=VSS}
T {RF stage} 0 -10 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 100 80 0 0 {name=Q1A model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 120 50 0 1 {name=l100 lab=C1}
C {lab_pin.sym} 80 80 0 0 {name=l101 lab=RFB}
C {lab_pin.sym} 120 110 0 1 {name=l102 lab=E1A}
C {lab_pin.sym} 120 80 0 1 {name=l103 lab=VSS}
T {four instances average the 10% area spread per instance, Nx=2 each keeps the density of the reference} 130 120 0 0 0.15 0.15 {}
C {sg13g2_pr/rsil.sym} 420 80 0 0 {name=REA model=rsil spiceprefix=X w=0.5u l=40u b=0 m=1 body=VSS}
C {lab_pin.sym} 420 50 0 1 {name=l104 lab=E1A}
C {lab_pin.sym} 420 110 0 1 {name=l105 lab=VSS}
T {about 570 ohm, 50 to 110 mV of DC drop over the codes for the mirror matching and against the LO-driven rise of the current, rsil like the reference} 450 120 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 740 80 0 0 {name=CEA model=cap_cmim spiceprefix=X w=18u l=18u m=1}
C {lab_pin.sym} 740 50 0 1 {name=l106 lab=E1A}
C {lab_pin.sym} 740 110 0 1 {name=l107 lab=VSS}
T {0.49 pF, 14 ohm at 24 GHz, bypasses the DC drop so the RF gain keeps its undegenerated value} 770 120 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 100 200 0 0 {name=Q1B model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 120 170 0 1 {name=l108 lab=C1}
C {lab_pin.sym} 80 200 0 0 {name=l109 lab=RFB}
C {lab_pin.sym} 120 230 0 1 {name=l110 lab=E1B}
C {lab_pin.sym} 120 200 0 1 {name=l111 lab=VSS}
T {as Q1A} 130 240 0 0 0.15 0.15 {}
C {sg13g2_pr/rsil.sym} 420 200 0 0 {name=REB model=rsil spiceprefix=X w=0.5u l=40u b=0 m=1 body=VSS}
C {lab_pin.sym} 420 170 0 1 {name=l112 lab=E1B}
C {lab_pin.sym} 420 230 0 1 {name=l113 lab=VSS}
T {as REA} 450 240 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 740 200 0 0 {name=CEB model=cap_cmim spiceprefix=X w=18u l=18u m=1}
C {lab_pin.sym} 740 170 0 1 {name=l114 lab=E1B}
C {lab_pin.sym} 740 230 0 1 {name=l115 lab=VSS}
T {as CEA} 770 240 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 100 320 0 0 {name=Q1C model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 120 290 0 1 {name=l116 lab=C1}
C {lab_pin.sym} 80 320 0 0 {name=l117 lab=RFB}
C {lab_pin.sym} 120 350 0 1 {name=l118 lab=E1C}
C {lab_pin.sym} 120 320 0 1 {name=l119 lab=VSS}
T {as Q1A} 130 360 0 0 0.15 0.15 {}
C {sg13g2_pr/rsil.sym} 420 320 0 0 {name=REC model=rsil spiceprefix=X w=0.5u l=40u b=0 m=1 body=VSS}
C {lab_pin.sym} 420 290 0 1 {name=l120 lab=E1C}
C {lab_pin.sym} 420 350 0 1 {name=l121 lab=VSS}
T {as REA} 450 360 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 740 320 0 0 {name=CEC model=cap_cmim spiceprefix=X w=18u l=18u m=1}
C {lab_pin.sym} 740 290 0 1 {name=l122 lab=E1C}
C {lab_pin.sym} 740 350 0 1 {name=l123 lab=VSS}
T {as CEA} 770 360 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 100 440 0 0 {name=Q1D model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 120 410 0 1 {name=l124 lab=C1}
C {lab_pin.sym} 80 440 0 0 {name=l125 lab=RFB}
C {lab_pin.sym} 120 470 0 1 {name=l126 lab=E1D}
C {lab_pin.sym} 120 440 0 1 {name=l127 lab=VSS}
T {as Q1A} 130 480 0 0 0.15 0.15 {}
C {sg13g2_pr/rsil.sym} 420 440 0 0 {name=RED model=rsil spiceprefix=X w=0.5u l=40u b=0 m=1 body=VSS}
C {lab_pin.sym} 420 410 0 1 {name=l128 lab=E1D}
C {lab_pin.sym} 420 470 0 1 {name=l129 lab=VSS}
T {as REA} 450 480 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 740 440 0 0 {name=CED model=cap_cmim spiceprefix=X w=18u l=18u m=1}
C {lab_pin.sym} 740 410 0 1 {name=l130 lab=E1D}
C {lab_pin.sym} 740 470 0 1 {name=l131 lab=VSS}
T {as CEA} 770 480 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1060 80 0 0 {name=RB1 model=rppd spiceprefix=X w=0.5u l=4u b=0 m=1 body=VSS}
C {lab_pin.sym} 1060 50 0 1 {name=l132 lab=VBRF}
C {lab_pin.sym} 1060 110 0 1 {name=l133 lab=RFB}
T {2.2k base feed, high against the 50 ohm match, holds the bases low in power-down} 1090 120 0 0 0.15 0.15 {}
T {LO stage} 0 650 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 100 740 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 120 710 0 1 {name=l9 lab=IFN}
C {lab_pin.sym} 80 740 0 0 {name=l10 lab=B2}
C {lab_pin.sym} 120 770 0 1 {name=l11 lab=C1}
C {lab_pin.sym} 120 740 0 1 {name=l12 lab=VSS}
T {same size as Q1 so its emitter follows the LO without crowding} 130 780 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 420 740 0 0 {name=CLO model=cap_cmim spiceprefix=X w=8.2u l=8.2u m=1}
C {lab_pin.sym} 420 710 0 1 {name=l13 lab=LO}
C {lab_pin.sym} 420 770 0 1 {name=l14 lab=B2}
T {100 fF with CSH divides the 0 dBm LO to about 0.37 V peak at the base} 450 780 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 740 740 0 0 {name=CSH model=cap_cmim spiceprefix=X w=6.3u l=6.3u m=1}
C {lab_pin.sym} 740 710 0 1 {name=l15 lab=B2}
C {lab_pin.sym} 740 770 0 1 {name=l16 lab=VSS}
T {60 fF swing limiter, keeps Q2 VCE and Q1 saturation depth in the window} 770 780 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1060 740 0 0 {name=RB2 model=rppd spiceprefix=X w=0.5u l=4u b=0 m=1 body=VSS}
C {lab_pin.sym} 1060 710 0 1 {name=l17 lab=VCAS}
C {lab_pin.sym} 1060 770 0 1 {name=l18 lab=B2}
T {2.2k feed from VCAS, well above the LO divider impedance at 21.6 GHz} 1090 780 0 0 0.15 0.15 {}
T {load} 0 910 0 0 0.3 0.3 {}
C {sg13g2_pr/rsil.sym} 100 1000 0 0 {name=RL model=rsil spiceprefix=X w=1u l=146u b=0 m=1 body=VSS}
C {lab_pin.sym} 100 970 0 1 {name=l19 lab=VLOAD}
C {lab_pin.sym} 100 1030 0 1 {name=l20 lab=IFN}
T {about 1070 ohm, 1.3 V drop at 1.25 mA, same width as the bias feeds so the drop tracks} 130 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 420 1000 0 0 {name=CIF model=cap_cmim spiceprefix=X w=3.46u l=3.46u m=1}
C {lab_pin.sym} 420 970 0 1 {name=l21 lab=IFN}
C {lab_pin.sym} 420 1030 0 1 {name=l22 lab=VSS}
T {18 fF with about 16 fF of wiring shunts the chopped LO current, 2 kohm at the 2.4 GHz IF} 450 1040 0 0 0.15 0.15 {}
T {bleeder} 0 1170 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 100 1260 0 0 {name=QBA model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 120 1230 0 1 {name=l200 lab=CB}
C {lab_pin.sym} 80 1260 0 0 {name=l201 lab=BB}
C {lab_pin.sym} 120 1290 0 1 {name=l202 lab=EBA}
C {lab_pin.sym} 120 1260 0 1 {name=l203 lab=VSS}
T {carries the load current that Q1 gives up with the code, three instances for 1.6 times the reference} 130 1300 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 420 1260 0 0 {name=RBEA model=rppd spiceprefix=X w=2u l=3.4u b=0 m=1 body=VSS}
C {lab_pin.sym} 420 1230 0 1 {name=l204 lab=EBA}
C {lab_pin.sym} 420 1290 0 1 {name=l205 lab=VSS}
T {about 460 ohm, 0.1 to 0.3 V drop for matching and low shot noise at the IF node} 450 1300 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 100 1380 0 0 {name=QBB model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 120 1350 0 1 {name=l206 lab=CB}
C {lab_pin.sym} 80 1380 0 0 {name=l207 lab=BB}
C {lab_pin.sym} 120 1410 0 1 {name=l208 lab=EBB}
C {lab_pin.sym} 120 1380 0 1 {name=l209 lab=VSS}
T {as QBA} 130 1420 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 420 1380 0 0 {name=RBEB model=rppd spiceprefix=X w=2u l=3.4u b=0 m=1 body=VSS}
C {lab_pin.sym} 420 1350 0 1 {name=l210 lab=EBB}
C {lab_pin.sym} 420 1410 0 1 {name=l211 lab=VSS}
T {as RBEA} 450 1420 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 100 1500 0 0 {name=QBC model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 120 1470 0 1 {name=l212 lab=CB}
C {lab_pin.sym} 80 1500 0 0 {name=l213 lab=BB}
C {lab_pin.sym} 120 1530 0 1 {name=l214 lab=EBC}
C {lab_pin.sym} 120 1500 0 1 {name=l215 lab=VSS}
T {as QBA} 130 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 420 1500 0 0 {name=RBEC model=rppd spiceprefix=X w=2u l=3.4u b=0 m=1 body=VSS}
C {lab_pin.sym} 420 1470 0 1 {name=l216 lab=EBC}
C {lab_pin.sym} 420 1530 0 1 {name=l217 lab=VSS}
T {as RBEA} 450 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 740 1260 0 0 {name=RBB model=rppd spiceprefix=X w=0.5u l=4u b=0 m=1 body=VSS}
C {lab_pin.sym} 740 1230 0 1 {name=l218 lab=VBBL}
C {lab_pin.sym} 740 1290 0 1 {name=l219 lab=BB}
T {2.2k base feed from VBBL} 770 1300 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1060 1260 0 0 {name=RBC model=rppd spiceprefix=X w=1u l=1.73u b=0 m=1 body=VSS}
C {lab_pin.sym} 1060 1230 0 1 {name=l290 lab=IFN}
C {lab_pin.sym} 1060 1290 0 1 {name=l291 lab=CB}
T {450 ohm drops 0.25 to 0.5 V, so the bleeder stays near 1.2 V when the LO is absent and the IF node rises} 1090 1300 0 0 0.15 0.15 {}
