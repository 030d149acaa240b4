v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=RF}
C {iopin.sym} -200 30 0 0 {name=p2 lab=RFB}
C {iopin.sym} -200 60 0 0 {name=p3 lab=VSS}
T {series input network} 0 -10 0 0 0.3 0.3 {}
C {ind.sym} 100 80 0 0 {name=L1 value=1.3n m=1}
C {lab_pin.sym} 100 50 0 1 {name=l1 lab=RF}
C {lab_pin.sym} 100 110 0 1 {name=l2 lab=M1}
T {resonates part of Q1's input capacitance for 25 to 30 mS from the source} 130 120 0 0 0.15 0.15 {}
C {res.sym} 420 80 0 0 {name=RQ value=13.07 m=1}
C {lab_pin.sym} 420 50 0 1 {name=l3 lab=M1}
C {lab_pin.sym} 420 110 0 1 {name=l4 lab=M2}
T {series loss for Q = 15 at 24 GHz, the kit has no inductor model} 450 120 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 740 80 0 0 {name=C1 model=cap_cmim spiceprefix=X w=14u l=14u m=1}
C {lab_pin.sym} 740 50 0 1 {name=l5 lab=M2}
C {lab_pin.sym} 740 110 0 1 {name=l6 lab=RFB}
T {290 fF DC block, 23 ohm at 24 GHz} 770 120 0 0 0.15 0.15 {}
