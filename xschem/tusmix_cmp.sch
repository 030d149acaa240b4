v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1000 -600 0 0 {name=p1 lab=VDDL}
C {iopin.sym} -1000 -570 0 0 {name=p2 lab=VSS}
C {iopin.sym} -1000 -540 0 0 {name=p3 lab=INP}
C {iopin.sym} -1000 -510 0 0 {name=p4 lab=INM}
C {iopin.sym} -1000 -480 0 0 {name=p5 lab=CLK}
C {iopin.sym} -1000 -450 0 0 {name=p6 lab=EN}
C {iopin.sym} -1000 -420 0 0 {name=p7 lab=CMP}
T {tusmix_cmp} -1000 -720 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 -560 0 0 {name=MG1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -780 -530 0 1 {name=l11 sig_type=std_logic lab=CKN}
C {lab_pin.sym} -780 -590 0 1 {name=l12 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} -780 -560 0 1 {name=l13 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} -820 -560 0 0 {name=l14 sig_type=std_logic lab=CLK}
T {EN gate, NAND of CLK and EN, minimum size.} -710 -600 0 0 0.2 0.2 {}
T {CKN stays high (reset) while EN or CLK is low} -710 -585 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 -440 0 0 {name=MG2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -780 -410 0 1 {name=l18 sig_type=std_logic lab=CKN}
C {lab_pin.sym} -780 -470 0 1 {name=l19 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} -780 -440 0 1 {name=l20 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} -820 -440 0 0 {name=l21 sig_type=std_logic lab=EN}
T {EN gate, minimum size} -710 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 -320 0 0 {name=MG3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -780 -350 0 1 {name=l24 sig_type=std_logic lab=CKN}
C {lab_pin.sym} -780 -290 0 1 {name=l25 sig_type=std_logic lab=CKS}
C {lab_pin.sym} -780 -320 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -820 -320 0 0 {name=l27 sig_type=std_logic lab=CLK}
T {EN gate, series pair, minimum size} -710 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 -200 0 0 {name=MG4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -780 -230 0 1 {name=l30 sig_type=std_logic lab=CKS}
C {lab_pin.sym} -780 -170 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -780 -200 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -820 -200 0 0 {name=l33 sig_type=std_logic lab=EN}
T {EN gate, series pair, minimum size} -710 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 -40 0 0 {name=MB1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -780 -10 0 1 {name=l36 sig_type=std_logic lab=CK1}
C {lab_pin.sym} -780 -70 0 1 {name=l37 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} -780 -40 0 1 {name=l38 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} -820 -40 0 0 {name=l39 sig_type=std_logic lab=CKN}
T {clock buffer, first stage, sized to drive MB3 and MB4} -710 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 80 0 0 {name=MB2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -780 50 0 1 {name=l42 sig_type=std_logic lab=CK1}
C {lab_pin.sym} -780 110 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -780 80 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -820 80 0 0 {name=l45 sig_type=std_logic lab=CKN}
T {clock buffer, first stage, sized to drive MB3 and MB4} -710 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 200 0 0 {name=MB3 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -780 230 0 1 {name=l48 sig_type=std_logic lab=CKR}
C {lab_pin.sym} -780 170 0 1 {name=l49 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} -780 200 0 1 {name=l50 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} -820 200 0 0 {name=l51 sig_type=std_logic lab=CK1}
T {clock buffer output, drives MT and the four resets} -710 160 0 0 0.2 0.2 {}
T {(about 30 fF) with edges near 100 ps} -710 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 320 0 0 {name=MB4 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -780 290 0 1 {name=l55 sig_type=std_logic lab=CKR}
C {lab_pin.sym} -780 350 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -780 320 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -820 320 0 0 {name=l58 sig_type=std_logic lab=CK1}
T {clock buffer output, drives MT and the four resets} -710 280 0 0 0.2 0.2 {}
T {(about 30 fF) with edges near 100 ps} -710 295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -560 0 0 {name=MT l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -530 0 1 {name=l62 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -280 -590 0 1 {name=l63 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} -280 -560 0 1 {name=l64 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} -320 -560 0 0 {name=l65 sig_type=std_logic lab=CKR}
T {tail switch 2.5u/0.5u, about 60 uA while CLK is high.} -210 -600 0 0 0.2 0.2 {}
T {Kept weak so the input pair stays near moderate inversion} -210 -585 0 0 0.2 0.2 {}
T {and the latch offset is divided down (1 mV decision 5.8 ns tt, 7.5 ns slow).} -210 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -450 -420 0 0 {name=M1 l=0.8u w=120u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -430 -390 0 1 {name=l70 sig_type=std_logic lab=XP}
C {lab_pin.sym} -430 -450 0 1 {name=l71 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -430 -420 0 1 {name=l72 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} -470 -420 0 0 {name=l73 sig_type=std_logic lab=INP}
T {input pair, PMOS for inputs at 0.15 to 0.40 V. 96 um2 each:} -360 -460 0 0 0.2 0.2 {}
T {2.2 mV um / sqrt(96) = 0.22 mV a device, 0.32 mV for the pair} -360 -445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -50 -420 0 0 {name=M2 l=0.8u w=120u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -30 -390 0 1 {name=l77 sig_type=std_logic lab=XM}
C {lab_pin.sym} -30 -450 0 1 {name=l78 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -30 -420 0 1 {name=l79 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} -70 -420 0 0 {name=l80 sig_type=std_logic lab=INM}
T {input pair, PMOS for inputs at 0.15 to 0.40 V. 96 um2 each:} 40 -460 0 0 0.2 0.2 {}
T {2.2 mV um / sqrt(96) = 0.22 mV a device, 0.32 mV for the pair} 40 -445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -450 -260 0 0 {name=M3 l=0.5u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -430 -230 0 1 {name=l84 sig_type=std_logic lab=OUTM}
C {lab_pin.sym} -430 -290 0 1 {name=l85 sig_type=std_logic lab=XP}
C {lab_pin.sym} -430 -260 0 1 {name=l86 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} -470 -260 0 0 {name=l87 sig_type=std_logic lab=OUTP}
T {latch PMOS, 12 um2: 0.64 mV a device,} -360 -300 0 0 0.2 0.2 {}
T {x0.24 to the input = 0.15 mV} -360 -285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -50 -260 0 0 {name=M4 l=0.5u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -30 -230 0 1 {name=l91 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} -30 -290 0 1 {name=l92 sig_type=std_logic lab=XM}
C {lab_pin.sym} -30 -260 0 1 {name=l93 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} -70 -260 0 0 {name=l94 sig_type=std_logic lab=OUTM}
T {latch PMOS, 12 um2: 0.64 mV a device,} 40 -300 0 0 0.2 0.2 {}
T {x0.24 to the input = 0.15 mV} 40 -285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -450 -100 0 0 {name=M5 l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -430 -130 0 1 {name=l98 sig_type=std_logic lab=OUTM}
C {lab_pin.sym} -430 -70 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -430 -100 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -470 -100 0 0 {name=l101 sig_type=std_logic lab=OUTP}
T {latch NMOS, 8 um2: 3.9 mV um / sqrt(8) = 1.38 mV a device,} -360 -140 0 0 0.2 0.2 {}
T {x0.12 to the input = 0.16 mV. Expected total sigma 0.44 mV} -360 -125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -50 -100 0 0 {name=M6 l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -30 -130 0 1 {name=l105 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} -30 -70 0 1 {name=l106 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -30 -100 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -70 -100 0 0 {name=l108 sig_type=std_logic lab=OUTM}
T {latch NMOS, 8 um2: 3.9 mV um / sqrt(8) = 1.38 mV a device,} 40 -140 0 0 0.2 0.2 {}
T {x0.12 to the input = 0.16 mV. Expected total sigma 0.44 mV} 40 -125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -450 60 0 0 {name=MR1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -430 30 0 1 {name=l112 sig_type=std_logic lab=XP}
C {lab_pin.sym} -430 90 0 1 {name=l113 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -430 60 0 1 {name=l114 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -470 60 0 0 {name=l115 sig_type=std_logic lab=CKR}
T {reset switch, minimum size:} -360 20 0 0 0.2 0.2 {}
T {the 10 ns low phase clears the node} -360 35 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -250 60 0 0 {name=MR2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -230 30 0 1 {name=l119 sig_type=std_logic lab=XM}
C {lab_pin.sym} -230 90 0 1 {name=l120 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -230 60 0 1 {name=l121 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -270 60 0 0 {name=l122 sig_type=std_logic lab=CKR}
T {reset switch, minimum size:} -160 20 0 0 0.2 0.2 {}
T {the 10 ns low phase clears the node} -160 35 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -50 60 0 0 {name=MR3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -30 30 0 1 {name=l126 sig_type=std_logic lab=OUTM}
C {lab_pin.sym} -30 90 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -30 60 0 1 {name=l128 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -70 60 0 0 {name=l129 sig_type=std_logic lab=CKR}
T {reset switch, minimum size:} 40 20 0 0 0.2 0.2 {}
T {the 10 ns low phase clears the node} 40 35 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 60 0 0 {name=MR4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 30 0 1 {name=l133 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 170 90 0 1 {name=l134 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 170 60 0 1 {name=l135 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 130 60 0 0 {name=l136 sig_type=std_logic lab=CKR}
T {reset switch, minimum size:} 240 20 0 0 0.2 0.2 {}
T {the 10 ns low phase clears the node} 240 35 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -560 0 0 {name=MO1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -530 0 1 {name=l140 sig_type=std_logic lab=SETN}
C {lab_pin.sym} 520 -590 0 1 {name=l141 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 520 -560 0 1 {name=l142 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 480 -560 0 0 {name=l143 sig_type=std_logic lab=OUTP}
T {output inverter, small and equal on OUTP and OUTM} 590 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -440 0 0 {name=MO2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -470 0 1 {name=l146 sig_type=std_logic lab=SETN}
C {lab_pin.sym} 520 -410 0 1 {name=l147 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 -440 0 1 {name=l148 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 -440 0 0 {name=l149 sig_type=std_logic lab=OUTP}
T {output inverter, small and equal on OUTP and OUTM} 590 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -320 0 0 {name=MO3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -290 0 1 {name=l152 sig_type=std_logic lab=RSTN}
C {lab_pin.sym} 520 -350 0 1 {name=l153 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 520 -320 0 1 {name=l154 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 480 -320 0 0 {name=l155 sig_type=std_logic lab=OUTM}
T {output inverter, small and equal on OUTP and OUTM} 590 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -200 0 0 {name=MO4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -230 0 1 {name=l158 sig_type=std_logic lab=RSTN}
C {lab_pin.sym} 520 -170 0 1 {name=l159 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 -200 0 1 {name=l160 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 -200 0 0 {name=l161 sig_type=std_logic lab=OUTM}
T {output inverter, small and equal on OUTP and OUTM} 590 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -560 0 0 {name=ML1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -530 0 1 {name=l164 sig_type=std_logic lab=CMP}
C {lab_pin.sym} 920 -590 0 1 {name=l165 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 920 -560 0 1 {name=l166 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 880 -560 0 0 {name=l167 sig_type=std_logic lab=SETN}
T {NAND SR latch, minimum size} 990 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -440 0 0 {name=ML2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -410 0 1 {name=l170 sig_type=std_logic lab=CMP}
C {lab_pin.sym} 920 -470 0 1 {name=l171 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 920 -440 0 1 {name=l172 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 880 -440 0 0 {name=l173 sig_type=std_logic lab=CMPB}
T {NAND SR latch, minimum size} 990 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -320 0 0 {name=ML3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -350 0 1 {name=l176 sig_type=std_logic lab=CMP}
C {lab_pin.sym} 920 -290 0 1 {name=l177 sig_type=std_logic lab=LS1}
C {lab_pin.sym} 920 -320 0 1 {name=l178 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 -320 0 0 {name=l179 sig_type=std_logic lab=SETN}
T {NAND SR latch, minimum size} 990 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -200 0 0 {name=ML4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -230 0 1 {name=l182 sig_type=std_logic lab=LS1}
C {lab_pin.sym} 920 -170 0 1 {name=l183 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 -200 0 1 {name=l184 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 -200 0 0 {name=l185 sig_type=std_logic lab=CMPB}
T {NAND SR latch, minimum size} 990 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -40 0 0 {name=ML5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -10 0 1 {name=l188 sig_type=std_logic lab=CMPB}
C {lab_pin.sym} 920 -70 0 1 {name=l189 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 920 -40 0 1 {name=l190 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 880 -40 0 0 {name=l191 sig_type=std_logic lab=RSTN}
T {NAND SR latch, minimum size} 990 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 80 0 0 {name=ML6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 110 0 1 {name=l194 sig_type=std_logic lab=CMPB}
C {lab_pin.sym} 920 50 0 1 {name=l195 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 920 80 0 1 {name=l196 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 880 80 0 0 {name=l197 sig_type=std_logic lab=CMP}
T {NAND SR latch, minimum size} 990 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=ML7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=l200 sig_type=std_logic lab=CMPB}
C {lab_pin.sym} 920 230 0 1 {name=l201 sig_type=std_logic lab=LS2}
C {lab_pin.sym} 920 200 0 1 {name=l202 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 200 0 0 {name=l203 sig_type=std_logic lab=RSTN}
T {NAND SR latch, minimum size} 990 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 320 0 0 {name=ML8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 290 0 1 {name=l206 sig_type=std_logic lab=LS2}
C {lab_pin.sym} 920 350 0 1 {name=l207 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 320 0 1 {name=l208 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 320 0 0 {name=l209 sig_type=std_logic lab=CMP}
T {NAND SR latch, minimum size} 990 280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -450 300 0 0 {name=CW1 model=cap_cmim w=1.2u l=1.2u m=1 spiceprefix=X}
C {lab_pin.sym} -450 270 0 1 {name=l212 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -450 330 0 1 {name=l213 sig_type=std_logic lab=VSS}
T {wire load} -390 280 0 0 0.2 0.2 {}
T {about 2 fF} -390 295 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -300 300 0 0 {name=CW2 model=cap_cmim w=1.2u l=1.2u m=1 spiceprefix=X}
C {lab_pin.sym} -300 270 0 1 {name=l217 sig_type=std_logic lab=XP}
C {lab_pin.sym} -300 330 0 1 {name=l218 sig_type=std_logic lab=VSS}
T {wire load} -240 280 0 0 0.2 0.2 {}
T {about 2 fF} -240 295 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -150 300 0 0 {name=CW3 model=cap_cmim w=1.2u l=1.2u m=1 spiceprefix=X}
C {lab_pin.sym} -150 270 0 1 {name=l222 sig_type=std_logic lab=XM}
C {lab_pin.sym} -150 330 0 1 {name=l223 sig_type=std_logic lab=VSS}
T {wire load} -90 280 0 0 0.2 0.2 {}
T {about 2 fF} -90 295 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 300 0 0 {name=CW4 model=cap_cmim w=1.2u l=1.2u m=1 spiceprefix=X}
C {lab_pin.sym} 0 270 0 1 {name=l227 sig_type=std_logic lab=OUTM}
C {lab_pin.sym} 0 330 0 1 {name=l228 sig_type=std_logic lab=VSS}
T {wire load} 60 280 0 0 0.2 0.2 {}
T {about 2 fF} 60 295 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 150 300 0 0 {name=CW5 model=cap_cmim w=1.2u l=1.2u m=1 spiceprefix=X}
C {lab_pin.sym} 150 270 0 1 {name=l232 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 150 330 0 1 {name=l233 sig_type=std_logic lab=VSS}
T {wire load} 210 280 0 0 0.2 0.2 {}
T {about 2 fF} 210 295 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 300 0 0 {name=CW6 model=cap_cmim w=1.2u l=1.2u m=1 spiceprefix=X}
C {lab_pin.sym} 300 270 0 1 {name=l237 sig_type=std_logic lab=CKR}
C {lab_pin.sym} 300 330 0 1 {name=l238 sig_type=std_logic lab=VSS}
T {wire load} 360 280 0 0 0.2 0.2 {}
T {about 2 fF} 360 295 0 0 0.2 0.2 {}
