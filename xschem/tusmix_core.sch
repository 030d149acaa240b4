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
C {sg13g2_pr/npn13G2.sym} 100 80 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 120 50 0 1 {name=l1 lab=C1}
C {lab_pin.sym} 80 80 0 0 {name=l2 lab=RFB}
C {lab_pin.sym} 120 110 0 1 {name=l3 lab=E1}
C {lab_pin.sym} 120 80 0 1 {name=l4 lab=VSS}
T {Nx=2 keeps 0.7 to 1.2 mA LO-on below peak-fT density} 130 120 0 0 0.15 0.15 {}
C {sg13g2_pr/rsil.sym} 420 80 0 0 {name=RE model=rsil spiceprefix=X w=4u l=2u b=0 m=1 body=VSS}
C {lab_pin.sym} 420 50 0 1 {name=l5 lab=E1}
C {lab_pin.sym} 420 110 0 1 {name=l6 lab=VSS}
T {about 5 ohm, half of the reference's emitter resistor for the 2:1 mirror} 450 120 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 740 80 0 0 {name=RB1 model=rppd spiceprefix=X w=0.5u l=4u b=0 m=1 body=VSS}
C {lab_pin.sym} 740 50 0 1 {name=l7 lab=VBRF}
C {lab_pin.sym} 740 110 0 1 {name=l8 lab=RFB}
T {2.2k base feed, high against the 50 ohm match, holds the base low in power-down} 770 120 0 0 0.15 0.15 {}
T {LO stage} 0 250 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 100 340 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 120 310 0 1 {name=l9 lab=IFN}
C {lab_pin.sym} 80 340 0 0 {name=l10 lab=B2}
C {lab_pin.sym} 120 370 0 1 {name=l11 lab=C1}
C {lab_pin.sym} 120 340 0 1 {name=l12 lab=VSS}
T {same size as Q1 so its emitter follows the LO without crowding} 130 380 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 420 340 0 0 {name=CLO model=cap_cmim spiceprefix=X w=8.2u l=8.2u m=1}
C {lab_pin.sym} 420 310 0 1 {name=l13 lab=LO}
C {lab_pin.sym} 420 370 0 1 {name=l14 lab=B2}
T {100 fF with CSH divides the 0 dBm LO to about 0.37 V peak at the base} 450 380 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 740 340 0 0 {name=CSH model=cap_cmim spiceprefix=X w=6.3u l=6.3u m=1}
C {lab_pin.sym} 740 310 0 1 {name=l15 lab=B2}
C {lab_pin.sym} 740 370 0 1 {name=l16 lab=VSS}
T {60 fF swing limiter, keeps Q2 VCE and Q1 saturation depth in the window} 770 380 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1060 340 0 0 {name=RB2 model=rppd spiceprefix=X w=0.5u l=4u b=0 m=1 body=VSS}
C {lab_pin.sym} 1060 310 0 1 {name=l17 lab=VCAS}
C {lab_pin.sym} 1060 370 0 1 {name=l18 lab=B2}
T {2.2k feed from VCAS, well above the LO divider impedance at 21.6 GHz} 1090 380 0 0 0.15 0.15 {}
T {load} 0 510 0 0 0.3 0.3 {}
C {sg13g2_pr/rsil.sym} 100 600 0 0 {name=RL model=rsil spiceprefix=X w=1u l=157u b=0 m=1 body=VSS}
C {lab_pin.sym} 100 570 0 1 {name=l19 lab=VLOAD}
C {lab_pin.sym} 100 630 0 1 {name=l20 lab=IFN}
T {about 1150 ohm, 1.2 V drop at 1.1 mA, same width as the bias feeds so the drop tracks} 130 640 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 420 600 0 0 {name=CIF model=cap_cmim spiceprefix=X w=6.3u l=6.3u m=1}
C {lab_pin.sym} 420 570 0 1 {name=l21 lab=IFN}
C {lab_pin.sym} 420 630 0 1 {name=l22 lab=VSS}
T {60 fF shunts the chopped LO current, 1.1 kohm at the 2.4 GHz IF} 450 640 0 0 0.15 0.15 {}
T {bleeder} 0 770 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 100 860 0 0 {name=QB model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 120 830 0 1 {name=l23 lab=IFN}
C {lab_pin.sym} 80 860 0 0 {name=l24 lab=BB}
C {lab_pin.sym} 120 890 0 1 {name=l25 lab=EB}
C {lab_pin.sym} 120 860 0 1 {name=l26 lab=VSS}
T {carries the load current that Q1 gives up with the code} 130 900 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 420 860 0 0 {name=RBE model=rppd spiceprefix=X w=2u l=3.4u b=0 m=1 body=VSS}
C {lab_pin.sym} 420 830 0 1 {name=l27 lab=EB}
C {lab_pin.sym} 420 890 0 1 {name=l28 lab=VSS}
T {about 460 ohm, 0.28 V drop for matching and low shot noise at the IF node} 450 900 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 740 860 0 0 {name=RBB model=rppd spiceprefix=X w=0.5u l=4u b=0 m=1 body=VSS}
C {lab_pin.sym} 740 830 0 1 {name=l29 lab=VBBL}
C {lab_pin.sym} 740 890 0 1 {name=l30 lab=BB}
T {2.2k base feed from VBBL} 770 900 0 0 0.15 0.15 {}
T {wire loads} 0 1030 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 100 1120 0 0 {name=CW1 model=cap_cmim spiceprefix=X w=2u l=2u m=1}
C {lab_pin.sym} 100 1090 0 1 {name=l31 lab=IFN}
C {lab_pin.sym} 100 1150 0 1 {name=l32 lab=VSS}
T {estimated wire load of the IF node} 130 1160 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 420 1120 0 0 {name=CW2 model=cap_cmim spiceprefix=X w=2u l=2u m=1}
C {lab_pin.sym} 420 1090 0 1 {name=l33 lab=C1}
C {lab_pin.sym} 420 1150 0 1 {name=l34 lab=VSS}
T {estimated wire load between Q1 and Q2} 450 1160 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 740 1120 0 0 {name=CW3 model=cap_cmim spiceprefix=X w=2u l=2u m=1}
C {lab_pin.sym} 740 1090 0 1 {name=l35 lab=RFB}
C {lab_pin.sym} 740 1150 0 1 {name=l36 lab=VSS}
T {estimated wire load of the RF base} 770 1160 0 0 0.15 0.15 {}
