v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Replica bias: the 1:8 PMOS mirror pushes 8 x IREF into a copy of one unit at zero baseband, held on: five LO switch cells in series, gates at VDD, under a smaller pair with both sides tied; the replica's gate is VCM} -160 -260 0 0 0.3 0.3 {}
C {current_mirror_p8.sym} 0 0 0 0 {name=XM}
C {lab_pin.sym} -100 -20 0 0 {name=l1 lab=IREF}
C {lab_pin.sym} -100 0 0 0 {name=l2 lab=VCM}
C {lab_pin.sym} -100 20 0 0 {name=l3 lab=VDD}
C {diff_pair_r.sym} 400 0 0 0 {name=XRP}
C {lab_pin.sym} 300 -50 0 0 {name=l4 lab=VCM}
C {lab_pin.sym} 300 -30 0 0 {name=l5 lab=VCM}
C {lab_pin.sym} 300 -10 0 0 {name=l6 lab=VCM}
C {lab_pin.sym} 300 10 0 0 {name=l7 lab=VCM}
C {lab_pin.sym} 300 30 0 0 {name=l8 lab=RX}
C {lab_pin.sym} 300 50 0 0 {name=l9 lab=VSS}
C {switch_column_n1.sym} 400 200 0 0 {name=XRS1}
C {lab_pin.sym} 300 170 0 0 {name=l10 lab=RX}
C {lab_pin.sym} 300 190 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 300 210 0 0 {name=l12 lab=R1}
C {lab_pin.sym} 300 230 0 0 {name=l13 lab=VSS}
C {switch_column_n1.sym} 400 350 0 0 {name=XRS2}
C {lab_pin.sym} 300 320 0 0 {name=l14 lab=R1}
C {lab_pin.sym} 300 340 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 300 360 0 0 {name=l16 lab=R2}
C {lab_pin.sym} 300 380 0 0 {name=l17 lab=VSS}
C {switch_column_n1.sym} 400 500 0 0 {name=XRS3}
C {lab_pin.sym} 300 470 0 0 {name=l18 lab=R2}
C {lab_pin.sym} 300 490 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 300 510 0 0 {name=l20 lab=R3}
C {lab_pin.sym} 300 530 0 0 {name=l21 lab=VSS}
C {switch_column_n1.sym} 400 650 0 0 {name=XRS4}
C {lab_pin.sym} 300 620 0 0 {name=l22 lab=R3}
C {lab_pin.sym} 300 640 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 300 660 0 0 {name=l24 lab=R4}
C {lab_pin.sym} 300 680 0 0 {name=l25 lab=VSS}
C {switch_column_n1.sym} 400 800 0 0 {name=XRS5}
C {lab_pin.sym} 300 770 0 0 {name=l26 lab=R4}
C {lab_pin.sym} 300 790 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 300 810 0 0 {name=l28 lab=VSS}
C {lab_pin.sym} 300 830 0 0 {name=l29 lab=VSS}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -180 0 0 {name=p2 lab=VSS}
C {iopin.sym} -300 -160 0 0 {name=p3 lab=IREF}
C {iopin.sym} -300 -140 0 0 {name=p4 lab=VCM}
