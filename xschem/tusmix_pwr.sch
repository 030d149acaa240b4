v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VDDL}
C {iopin.sym} -400 80 0 0 {name=p3 lab=VSS}
C {iopin.sym} -400 120 0 0 {name=p4 lab=EN}
C {iopin.sym} -400 160 0 0 {name=p5 lab=CAL}
C {iopin.sym} -400 200 0 0 {name=p6 lab=VBIAS}
C {iopin.sym} -400 240 0 0 {name=p7 lab=VDBIAS}
C {iopin.sym} -400 280 0 0 {name=p8 lab=VLOAD}
C {iopin.sym} -400 320 0 0 {name=p9 lab=VDET}
C {iopin.sym} -400 360 0 0 {name=p10 lab=FC}
C {iopin.sym} -400 400 0 0 {name=p11 lab=FCB}
C {iopin.sym} -400 440 0 0 {name=p12 lab=VBRF}
C {iopin.sym} -400 480 0 0 {name=p13 lab=VBBL}
C {iopin.sym} -400 520 0 0 {name=p14 lab=VCAS}
C {iopin.sym} -400 560 0 0 {name=p15 lab=VBEF}
C {iopin.sym} -400 600 0 0 {name=p16 lab=VBDET}
C {iopin.sym} -400 640 0 0 {name=p17 lab=bias_off}
T {EN input} 0 -60 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 40 0 0 {name=MEN l=0.45u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 10 0 1 {name=l1 sig_type=std_logic lab=en_n}
C {lab_pin.sym} 180 40 0 0 {name=l2 sig_type=std_logic lab=EN}
C {lab_pin.sym} 220 70 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 40 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {pulls en_n low within 1 ns with 1.08 V of gate drive} 140 100 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 620 40 0 0 {name=REN w=0.5u l=192u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 10 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 70 0 0 {name=l6 sig_type=std_logic lab=en_n}
T {100k, 25 uA only while EN is high, holds en_n high with VDDL absent} 560 100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 40 0 0 {name=MENLN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 10 0 1 {name=l7 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 1020 40 0 0 {name=l8 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1060 70 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 40 0 1 {name=l10 sig_type=std_logic lab=VSS}
T {small for VDDL leakage} 980 100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 40 0 0 {name=MENLP l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 10 0 1 {name=l11 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 1440 40 0 0 {name=l12 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1480 70 0 1 {name=l13 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 1480 40 0 1 {name=l14 sig_type=std_logic lab=VDDL}
T {drives the fast opening of the load and detector headers} 1400 100 0 0 0.15 0.15 {}
T {CAL input} 0 360 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 460 0 0 {name=MCAL l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 430 0 1 {name=l15 sig_type=std_logic lab=cal_n}
C {lab_pin.sym} 180 460 0 0 {name=l16 sig_type=std_logic lab=CAL}
C {lab_pin.sym} 220 490 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 460 0 1 {name=l18 sig_type=std_logic lab=VSS}
T {pulls cal_n low within 1 ns with 1.08 V of gate drive} 140 520 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 620 460 0 0 {name=RCAL w=0.5u l=77u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 430 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 490 0 0 {name=l20 sig_type=std_logic lab=cal_n}
T {40k, 60 uA only while CAL is high, sets how soon VDET opens} 560 520 0 0 0.15 0.15 {}
T {Bias header} 0 780 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 880 0 0 {name=MBHP l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 850 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 880 0 0 {name=l22 sig_type=std_logic lab=en_n}
C {lab_pin.sym} 220 910 0 1 {name=l23 sig_type=std_logic lab=bias_hold}
C {lab_pin.sym} 220 880 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {fast rise, closes VBIAS at once} 140 940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 880 0 0 {name=MBHN l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 850 0 1 {name=l25 sig_type=std_logic lab=bias_hold}
C {lab_pin.sym} 600 880 0 0 {name=l26 sig_type=std_logic lab=en_n}
C {lab_pin.sym} 640 910 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 880 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {weak and long, with the slow rise of en_n it keeps VBIAS about 6 ns after VLOAD} 560 940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 880 0 0 {name=MBON l=0.45u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 850 0 1 {name=l29 sig_type=std_logic lab=bias_off}
C {lab_pin.sym} 1020 880 0 0 {name=l30 sig_type=std_logic lab=bias_hold}
C {lab_pin.sym} 1060 910 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 880 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {strong pull-down for a fast closing} 980 940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1460 880 0 0 {name=MBOP l=0.4u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 850 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1440 880 0 0 {name=l34 sig_type=std_logic lab=bias_hold}
C {lab_pin.sym} 1480 910 0 1 {name=l35 sig_type=std_logic lab=bias_off}
C {lab_pin.sym} 1480 880 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {raises the threshold, opens VBIAS in about 1 ns} 1400 940 0 0 0.15 0.15 {}
T {One-shot} 0 1200 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 200 1300 0 0 {name=RCHG w=0.5u l=115u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1270 0 0 {name=l37 sig_type=std_logic lab=bias_off}
C {lab_pin.sym} 200 1330 0 0 {name=l38 sig_type=std_logic lab=chg_rc}
T {60k, rppd for its low TC} 140 1360 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 620 1300 0 0 {name=CCHG model=cap_cmim w=17.3u l=17.3u m=1 spiceprefix=X}
C {lab_pin.sym} 620 1270 0 0 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 1330 0 0 {name=l40 sig_type=std_logic lab=chg_rc}
T {0.45 pF, sets the 20 ns one-shot. Tied to VDD so the node starts high at power-up} 560 1360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 1300 0 0 {name=MCHN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1270 0 1 {name=l41 sig_type=std_logic lab=chg_done}
C {lab_pin.sym} 1020 1300 0 0 {name=l42 sig_type=std_logic lab=chg_rc}
C {lab_pin.sym} 1060 1330 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 1300 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {threshold near VDD/2} 980 1360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1460 1300 0 0 {name=MCHP l=0.4u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 1270 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1440 1300 0 0 {name=l46 sig_type=std_logic lab=chg_rc}
C {lab_pin.sym} 1480 1330 0 1 {name=l47 sig_type=std_logic lab=chg_done}
C {lab_pin.sym} 1480 1300 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {threshold near VDD/2} 1400 1360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1880 1300 0 0 {name=MFCP0 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 1270 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1860 1300 0 0 {name=l50 sig_type=std_logic lab=en_n}
C {lab_pin.sym} 1900 1330 0 1 {name=l51 sig_type=std_logic lab=fc_mid}
C {lab_pin.sym} 1900 1300 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {series stack} 1820 1360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 1300 0 0 {name=MFCP1 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 1270 0 1 {name=l53 sig_type=std_logic lab=fc_mid}
C {lab_pin.sym} 2280 1300 0 0 {name=l54 sig_type=std_logic lab=chg_done}
C {lab_pin.sym} 2320 1330 0 1 {name=l55 sig_type=std_logic lab=FC}
C {lab_pin.sym} 2320 1300 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {series stack} 2240 1360 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2720 1300 0 0 {name=RFC w=0.5u l=58u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2720 1270 0 0 {name=l57 sig_type=std_logic lab=FC}
C {lab_pin.sym} 2720 1330 0 0 {name=l58 sig_type=std_logic lab=VSS}
T {30k pull-down, carries current only during the pulse} 2660 1360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3140 1300 0 0 {name=MFBN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3160 1270 0 1 {name=l59 sig_type=std_logic lab=FCB}
C {lab_pin.sym} 3120 1300 0 0 {name=l60 sig_type=std_logic lab=FC}
C {lab_pin.sym} 3160 1330 0 1 {name=l61 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3160 1300 0 1 {name=l62 sig_type=std_logic lab=VSS}
T {drives three 2 um gates} 3080 1360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1560 0 0 {name=MFBP l=0.4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1530 0 1 {name=l63 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 1560 0 0 {name=l64 sig_type=std_logic lab=FC}
C {lab_pin.sym} 220 1590 0 1 {name=l65 sig_type=std_logic lab=FCB}
C {lab_pin.sym} 220 1560 0 1 {name=l66 sig_type=std_logic lab=VDD}
T {drives three 2 um gates} 140 1620 0 0 0.15 0.15 {}
T {Load header} 0 1880 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1980 0 0 {name=MLOP0 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1950 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 1980 0 0 {name=l68 sig_type=std_logic lab=en_n}
C {lab_pin.sym} 220 2010 0 1 {name=l69 sig_type=std_logic lab=load_mid}
C {lab_pin.sym} 220 1980 0 1 {name=l70 sig_type=std_logic lab=VDD}
T {series stack, loses to MLON0} 140 2040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 1980 0 0 {name=MLOP1 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 1950 0 1 {name=l71 sig_type=std_logic lab=load_mid}
C {lab_pin.sym} 600 1980 0 0 {name=l72 sig_type=std_logic lab=FC}
C {lab_pin.sym} 640 2010 0 1 {name=l73 sig_type=std_logic lab=load_on}
C {lab_pin.sym} 640 1980 0 1 {name=l74 sig_type=std_logic lab=VDD}
T {series stack, closes VLOAD as FC ends} 560 2040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 1980 0 0 {name=MLON0 l=0.45u w=32u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1950 0 1 {name=l75 sig_type=std_logic lab=load_on}
C {lab_pin.sym} 1020 1980 0 0 {name=l76 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 1060 2010 0 1 {name=l77 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 1980 0 1 {name=l78 sig_type=std_logic lab=VSS}
T {opens VLOAD straight from the VDDL inverter} 980 2040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 1980 0 0 {name=MLON1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 1950 0 1 {name=l79 sig_type=std_logic lab=load_on}
C {lab_pin.sym} 1440 1980 0 0 {name=l80 sig_type=std_logic lab=en_n}
C {lab_pin.sym} 1480 2010 0 1 {name=l81 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 1980 0 1 {name=l82 sig_type=std_logic lab=VSS}
T {holds load_on low with VDDL absent} 1400 2040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1880 1980 0 0 {name=MLON2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 1950 0 1 {name=l83 sig_type=std_logic lab=load_on}
C {lab_pin.sym} 1860 1980 0 0 {name=l84 sig_type=std_logic lab=FC}
C {lab_pin.sym} 1900 2010 0 1 {name=l85 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1900 1980 0 1 {name=l86 sig_type=std_logic lab=VSS}
T {holds load_on low while FC rises} 1820 2040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 1980 0 0 {name=MLFP l=0.4u w=100u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 1950 0 1 {name=l87 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2280 1980 0 0 {name=l88 sig_type=std_logic lab=load_on}
C {lab_pin.sym} 2320 2010 0 1 {name=l89 sig_type=std_logic lab=load_off}
C {lab_pin.sym} 2320 1980 0 1 {name=l90 sig_type=std_logic lab=VDD}
T {strong pull-up for a fast opening} 2240 2040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2720 1980 0 0 {name=MLFN l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2740 1950 0 1 {name=l91 sig_type=std_logic lab=load_off}
C {lab_pin.sym} 2700 1980 0 0 {name=l92 sig_type=std_logic lab=load_on}
C {lab_pin.sym} 2740 2010 0 1 {name=l93 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2740 1980 0 1 {name=l94 sig_type=std_logic lab=VSS}
T {closes VLOAD in a few ns} 2660 2040 0 0 0.15 0.15 {}
T {Detector bias header} 0 2300 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 2400 0 0 {name=MDHP0 l=0.4u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2370 0 1 {name=l95 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 2400 0 0 {name=l96 sig_type=std_logic lab=en_n}
C {lab_pin.sym} 220 2430 0 1 {name=l97 sig_type=std_logic lab=dbias_mid}
C {lab_pin.sym} 220 2400 0 1 {name=l98 sig_type=std_logic lab=VDD}
T {series stack, closes VDBIAS at once} 140 2460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 2400 0 0 {name=MDHP1 l=0.4u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 2370 0 1 {name=l99 sig_type=std_logic lab=dbias_mid}
C {lab_pin.sym} 600 2400 0 0 {name=l100 sig_type=std_logic lab=cal_n}
C {lab_pin.sym} 640 2430 0 1 {name=l101 sig_type=std_logic lab=dbias_hold}
C {lab_pin.sym} 640 2400 0 1 {name=l102 sig_type=std_logic lab=VDD}
T {series stack, closes VDBIAS at once} 560 2460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 2400 0 0 {name=MDHN l=2u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2370 0 1 {name=l103 sig_type=std_logic lab=dbias_hold}
C {lab_pin.sym} 1020 2400 0 0 {name=l104 sig_type=std_logic lab=det_off}
C {lab_pin.sym} 1060 2430 0 1 {name=l105 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 2400 0 1 {name=l106 sig_type=std_logic lab=VSS}
T {weak and long, opens VDBIAS 5 to 10 ns after VDET} 980 2460 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1460 2400 0 0 {name=CDH model=cap_cmim w=8.2u l=8.2u m=1 spiceprefix=X}
C {lab_pin.sym} 1460 2370 0 0 {name=l107 sig_type=std_logic lab=dbias_hold}
C {lab_pin.sym} 1460 2430 0 0 {name=l108 sig_type=std_logic lab=VSS}
T {0.1 pF for the opening delay} 1400 2460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1880 2400 0 0 {name=MDON l=0.45u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 2370 0 1 {name=l109 sig_type=std_logic lab=dbias_off}
C {lab_pin.sym} 1860 2400 0 0 {name=l110 sig_type=std_logic lab=dbias_hold}
C {lab_pin.sym} 1900 2430 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1900 2400 0 1 {name=l112 sig_type=std_logic lab=VSS}
T {strong pull-down for a fast closing} 1820 2460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 2400 0 0 {name=MDOP l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 2370 0 1 {name=l113 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2280 2400 0 0 {name=l114 sig_type=std_logic lab=dbias_hold}
C {lab_pin.sym} 2320 2430 0 1 {name=l115 sig_type=std_logic lab=dbias_off}
C {lab_pin.sym} 2320 2400 0 1 {name=l116 sig_type=std_logic lab=VDD}
T {unit gate} 2240 2460 0 0 0.15 0.15 {}
T {Detector header} 0 2720 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 200 2820 0 0 {name=RDET w=0.5u l=86u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 2790 0 0 {name=l117 sig_type=std_logic lab=dbias_off}
C {lab_pin.sym} 200 2850 0 0 {name=l118 sig_type=std_logic lab=det_rc}
T {45k, rppd for its low TC} 140 2880 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 620 2820 0 0 {name=CDET model=cap_cmim w=14.1u l=14.1u m=1 spiceprefix=X}
C {lab_pin.sym} 620 2790 0 0 {name=l119 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 2850 0 0 {name=l120 sig_type=std_logic lab=det_rc}
T {0.3 pF, VDET 10 to 20 ns after VDBIAS. Tied to VDD so the node starts high at power-up} 560 2880 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 2820 0 0 {name=MTOP0 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 2790 0 1 {name=l121 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 2820 0 0 {name=l122 sig_type=std_logic lab=cal_n}
C {lab_pin.sym} 1060 2850 0 1 {name=l123 sig_type=std_logic lab=det_mid1}
C {lab_pin.sym} 1060 2820 0 1 {name=l124 sig_type=std_logic lab=VDD}
T {series stack} 980 2880 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1460 2820 0 0 {name=MTOP1 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 2790 0 1 {name=l125 sig_type=std_logic lab=det_mid1}
C {lab_pin.sym} 1440 2820 0 0 {name=l126 sig_type=std_logic lab=load_off}
C {lab_pin.sym} 1480 2850 0 1 {name=l127 sig_type=std_logic lab=det_mid2}
C {lab_pin.sym} 1480 2820 0 1 {name=l128 sig_type=std_logic lab=VDD}
T {series stack, VDET never before VLOAD} 1400 2880 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1880 2820 0 0 {name=MTOP2 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 2790 0 1 {name=l129 sig_type=std_logic lab=det_mid2}
C {lab_pin.sym} 1860 2820 0 0 {name=l130 sig_type=std_logic lab=det_rc}
C {lab_pin.sym} 1900 2850 0 1 {name=l131 sig_type=std_logic lab=det_on}
C {lab_pin.sym} 1900 2820 0 1 {name=l132 sig_type=std_logic lab=VDD}
T {series stack, turns on as det_rc falls} 1820 2880 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 2820 0 0 {name=MTON0 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 2790 0 1 {name=l133 sig_type=std_logic lab=det_on}
C {lab_pin.sym} 2280 2820 0 0 {name=l134 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 2320 2850 0 1 {name=l135 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2320 2820 0 1 {name=l136 sig_type=std_logic lab=VSS}
T {opens VDET straight from the VDDL inverter} 2240 2880 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2720 2820 0 0 {name=MTON1 l=0.45u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2740 2790 0 1 {name=l137 sig_type=std_logic lab=det_on}
C {lab_pin.sym} 2700 2820 0 0 {name=l138 sig_type=std_logic lab=cal_n}
C {lab_pin.sym} 2740 2850 0 1 {name=l139 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2740 2820 0 1 {name=l140 sig_type=std_logic lab=VSS}
T {opens VDET as CAL falls, holds it open with VDDL absent} 2660 2880 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3140 2820 0 0 {name=MTFP l=0.4u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3160 2790 0 1 {name=l141 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3120 2820 0 0 {name=l142 sig_type=std_logic lab=det_on}
C {lab_pin.sym} 3160 2850 0 1 {name=l143 sig_type=std_logic lab=det_off}
C {lab_pin.sym} 3160 2820 0 1 {name=l144 sig_type=std_logic lab=VDD}
T {strong pull-up for a fast opening} 3080 2880 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 3080 0 0 {name=MTFN l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 3050 0 1 {name=l145 sig_type=std_logic lab=det_off}
C {lab_pin.sym} 180 3080 0 0 {name=l146 sig_type=std_logic lab=det_on}
C {lab_pin.sym} 220 3110 0 1 {name=l147 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 3080 0 1 {name=l148 sig_type=std_logic lab=VSS}
T {unit gate} 140 3140 0 0 0.15 0.15 {}
T {Headers, pull-downs and clamps} 0 3400 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 3500 0 0 {name=MHB l=0.4u w=120u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 3470 0 1 {name=l149 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 3500 0 0 {name=l150 sig_type=std_logic lab=bias_off}
C {lab_pin.sym} 220 3530 0 1 {name=l151 sig_type=std_logic lab=VBIAS}
C {lab_pin.sym} 220 3500 0 1 {name=l152 sig_type=std_logic lab=VDD}
T {27 mV at 0.46 mA, slow corner} 140 3560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 3500 0 0 {name=MPVBRF l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 3470 0 1 {name=l153 sig_type=std_logic lab=VBRF}
C {lab_pin.sym} 600 3500 0 0 {name=l154 sig_type=std_logic lab=bias_off}
C {lab_pin.sym} 640 3530 0 1 {name=l155 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 3500 0 1 {name=l156 sig_type=std_logic lab=VSS}
T {170 ohm against a 3k feed} 560 3560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 3500 0 0 {name=MPVBBL l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 3470 0 1 {name=l157 sig_type=std_logic lab=VBBL}
C {lab_pin.sym} 1020 3500 0 0 {name=l158 sig_type=std_logic lab=bias_off}
C {lab_pin.sym} 1060 3530 0 1 {name=l159 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 3500 0 1 {name=l160 sig_type=std_logic lab=VSS}
T {170 ohm against a 3k feed} 980 3560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 3500 0 0 {name=MPVCAS l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 3470 0 1 {name=l161 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 1440 3500 0 0 {name=l162 sig_type=std_logic lab=bias_off}
C {lab_pin.sym} 1480 3530 0 1 {name=l163 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 3500 0 1 {name=l164 sig_type=std_logic lab=VSS}
T {170 ohm against a 3k feed} 1400 3560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1880 3500 0 0 {name=MPVBEF l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 3470 0 1 {name=l165 sig_type=std_logic lab=VBEF}
C {lab_pin.sym} 1860 3500 0 0 {name=l166 sig_type=std_logic lab=bias_off}
C {lab_pin.sym} 1900 3530 0 1 {name=l167 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1900 3500 0 1 {name=l168 sig_type=std_logic lab=VSS}
T {170 ohm against a 3k feed} 1820 3560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 3500 0 0 {name=MHL l=0.4u w=1200u ng=120 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 3470 0 1 {name=l169 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2280 3500 0 0 {name=l170 sig_type=std_logic lab=load_off}
C {lab_pin.sym} 2320 3530 0 1 {name=l171 sig_type=std_logic lab=VLOAD}
C {lab_pin.sym} 2320 3500 0 1 {name=l172 sig_type=std_logic lab=VDD}
T {19 mV at 3.3 mA, slow corner, -20 C} 2240 3560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2720 3500 0 0 {name=MCL l=0.45u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2740 3470 0 1 {name=l173 sig_type=std_logic lab=VLOAD}
C {lab_pin.sym} 2700 3500 0 0 {name=l174 sig_type=std_logic lab=load_off}
C {lab_pin.sym} 2740 3530 0 1 {name=l175 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2740 3500 0 1 {name=l176 sig_type=std_logic lab=VSS}
T {clamps VLOAD while open} 2660 3560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3140 3500 0 0 {name=MHDB l=0.4u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3160 3470 0 1 {name=l177 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3120 3500 0 0 {name=l178 sig_type=std_logic lab=dbias_off}
C {lab_pin.sym} 3160 3530 0 1 {name=l179 sig_type=std_logic lab=VDBIAS}
C {lab_pin.sym} 3160 3500 0 1 {name=l180 sig_type=std_logic lab=VDD}
T {16 mV at 0.1 mA, slow corner} 3080 3560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 3760 0 0 {name=MPVBDET l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 3730 0 1 {name=l181 sig_type=std_logic lab=VBDET}
C {lab_pin.sym} 180 3760 0 0 {name=l182 sig_type=std_logic lab=dbias_off}
C {lab_pin.sym} 220 3790 0 1 {name=l183 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 3760 0 1 {name=l184 sig_type=std_logic lab=VSS}
T {170 ohm against a 3k feed} 140 3820 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 3760 0 0 {name=MHD l=0.4u w=400u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 3730 0 1 {name=l185 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 3760 0 0 {name=l186 sig_type=std_logic lab=det_off}
C {lab_pin.sym} 640 3790 0 1 {name=l187 sig_type=std_logic lab=VDET}
C {lab_pin.sym} 640 3760 0 1 {name=l188 sig_type=std_logic lab=VDD}
T {16 mV at 1 mA, slow corner} 560 3820 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 3760 0 0 {name=MCD l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 3730 0 1 {name=l189 sig_type=std_logic lab=VDET}
C {lab_pin.sym} 1020 3760 0 0 {name=l190 sig_type=std_logic lab=det_off}
C {lab_pin.sym} 1060 3790 0 1 {name=l191 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 3760 0 1 {name=l192 sig_type=std_logic lab=VSS}
T {clamps VDET while open} 980 3820 0 0 0.15 0.15 {}
T {Wire loads} 0 4080 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 200 4180 0 0 {name=CWVLOAD model=cap_cmim w=8.2u l=8.2u m=1 spiceprefix=X}
C {lab_pin.sym} 200 4150 0 0 {name=l193 sig_type=std_logic lab=VLOAD}
C {lab_pin.sym} 200 4210 0 0 {name=l194 sig_type=std_logic lab=VSS}
T {wire load, 100 fF} 140 4240 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 620 4180 0 0 {name=CWVBIAS model=cap_cmim w=5.8u l=5.8u m=1 spiceprefix=X}
C {lab_pin.sym} 620 4150 0 0 {name=l195 sig_type=std_logic lab=VBIAS}
C {lab_pin.sym} 620 4210 0 0 {name=l196 sig_type=std_logic lab=VSS}
T {wire load, 50 fF} 560 4240 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1040 4180 0 0 {name=CWVDET model=cap_cmim w=5.8u l=5.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 4150 0 0 {name=l197 sig_type=std_logic lab=VDET}
C {lab_pin.sym} 1040 4210 0 0 {name=l198 sig_type=std_logic lab=VSS}
T {wire load, 50 fF} 980 4240 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1460 4180 0 0 {name=CWVDBIAS model=cap_cmim w=5.8u l=5.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1460 4150 0 0 {name=l199 sig_type=std_logic lab=VDBIAS}
C {lab_pin.sym} 1460 4210 0 0 {name=l200 sig_type=std_logic lab=VSS}
T {wire load, 50 fF} 1400 4240 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1880 4180 0 0 {name=CWLOADOFF model=cap_cmim w=3.6u l=3.6u m=1 spiceprefix=X}
C {lab_pin.sym} 1880 4150 0 0 {name=l201 sig_type=std_logic lab=load_off}
C {lab_pin.sym} 1880 4210 0 0 {name=l202 sig_type=std_logic lab=VSS}
T {wire load, 20 fF} 1820 4240 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2300 4180 0 0 {name=CWBIASOFF model=cap_cmim w=3.6u l=3.6u m=1 spiceprefix=X}
C {lab_pin.sym} 2300 4150 0 0 {name=l203 sig_type=std_logic lab=bias_off}
C {lab_pin.sym} 2300 4210 0 0 {name=l204 sig_type=std_logic lab=VSS}
T {wire load, 20 fF} 2240 4240 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2720 4180 0 0 {name=CWDETOFF model=cap_cmim w=3.6u l=3.6u m=1 spiceprefix=X}
C {lab_pin.sym} 2720 4150 0 0 {name=l205 sig_type=std_logic lab=det_off}
C {lab_pin.sym} 2720 4210 0 0 {name=l206 sig_type=std_logic lab=VSS}
T {wire load, 20 fF} 2660 4240 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 3140 4180 0 0 {name=CWDBIASOFF model=cap_cmim w=3.6u l=3.6u m=1 spiceprefix=X}
C {lab_pin.sym} 3140 4150 0 0 {name=l207 sig_type=std_logic lab=dbias_off}
C {lab_pin.sym} 3140 4210 0 0 {name=l208 sig_type=std_logic lab=VSS}
T {wire load, 20 fF} 3080 4240 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 200 4440 0 0 {name=CWFC model=cap_cmim w=3.6u l=3.6u m=1 spiceprefix=X}
C {lab_pin.sym} 200 4410 0 0 {name=l209 sig_type=std_logic lab=FC}
C {lab_pin.sym} 200 4470 0 0 {name=l210 sig_type=std_logic lab=VSS}
T {wire load, 20 fF} 140 4500 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 620 4440 0 0 {name=CWFCB model=cap_cmim w=3.6u l=3.6u m=1 spiceprefix=X}
C {lab_pin.sym} 620 4410 0 0 {name=l211 sig_type=std_logic lab=FCB}
C {lab_pin.sym} 620 4470 0 0 {name=l212 sig_type=std_logic lab=VSS}
T {wire load, 20 fF} 560 4500 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1040 4440 0 0 {name=CWVBRF model=cap_cmim w=3.6u l=3.6u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 4410 0 0 {name=l213 sig_type=std_logic lab=VBRF}
C {lab_pin.sym} 1040 4470 0 0 {name=l214 sig_type=std_logic lab=VSS}
T {wire load, 20 fF} 980 4500 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1460 4440 0 0 {name=CWVBBL model=cap_cmim w=3.6u l=3.6u m=1 spiceprefix=X}
C {lab_pin.sym} 1460 4410 0 0 {name=l215 sig_type=std_logic lab=VBBL}
C {lab_pin.sym} 1460 4470 0 0 {name=l216 sig_type=std_logic lab=VSS}
T {wire load, 20 fF} 1400 4500 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1880 4440 0 0 {name=CWVCAS model=cap_cmim w=3.6u l=3.6u m=1 spiceprefix=X}
C {lab_pin.sym} 1880 4410 0 0 {name=l217 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 1880 4470 0 0 {name=l218 sig_type=std_logic lab=VSS}
T {wire load, 20 fF} 1820 4500 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2300 4440 0 0 {name=CWVBEF model=cap_cmim w=3.6u l=3.6u m=1 spiceprefix=X}
C {lab_pin.sym} 2300 4410 0 0 {name=l219 sig_type=std_logic lab=VBEF}
C {lab_pin.sym} 2300 4470 0 0 {name=l220 sig_type=std_logic lab=VSS}
T {wire load, 20 fF} 2240 4500 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2720 4440 0 0 {name=CWVBDET model=cap_cmim w=3.6u l=3.6u m=1 spiceprefix=X}
C {lab_pin.sym} 2720 4410 0 0 {name=l221 sig_type=std_logic lab=VBDET}
C {lab_pin.sym} 2720 4470 0 0 {name=l222 sig_type=std_logic lab=VSS}
T {wire load, 20 fF} 2660 4500 0 0 0.15 0.15 {}
