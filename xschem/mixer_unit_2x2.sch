v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Power-mixer unit tile, 2 x 2 units as the unit array tiler places them} -160 -360 0 0 0.3 0.3 {}
T {straps join the units of a column; LO and enable pins stay each unit's own} -160 -320 0 0 0.2 0.2 {}
C {mixer_unit.sym} 300 300 0 0 {name=XU00}
C {lab_pin.sym} 200 220 0 0 {name=l1 lab=VDD_0}
C {lab_pin.sym} 200 240 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} 200 260 0 0 {name=l3 lab=LOP_B_00}
C {lab_pin.sym} 200 280 0 0 {name=l4 lab=LON_B_00}
C {lab_pin.sym} 200 300 0 0 {name=l5 lab=EN_00}
C {lab_pin.sym} 200 320 0 0 {name=l6 lab=BBP_0}
C {lab_pin.sym} 200 340 0 0 {name=l7 lab=BBN_0}
C {lab_pin.sym} 200 360 0 0 {name=l8 lab=OUTP_0}
C {lab_pin.sym} 200 380 0 0 {name=l9 lab=OUTN_0}
C {mixer_unit.sym} 300 0 0 0 {name=XU01}
C {lab_pin.sym} 200 -80 0 0 {name=l10 lab=VDD_0}
C {lab_pin.sym} 200 -60 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 200 -40 0 0 {name=l12 lab=LOP_B_01}
C {lab_pin.sym} 200 -20 0 0 {name=l13 lab=LON_B_01}
C {lab_pin.sym} 200 0 0 0 {name=l14 lab=EN_01}
C {lab_pin.sym} 200 20 0 0 {name=l15 lab=BBP_0}
C {lab_pin.sym} 200 40 0 0 {name=l16 lab=BBN_0}
C {lab_pin.sym} 200 60 0 0 {name=l17 lab=OUTP_0}
C {lab_pin.sym} 200 80 0 0 {name=l18 lab=OUTN_0}
C {mixer_unit.sym} 700 300 0 0 {name=XU10}
C {lab_pin.sym} 600 220 0 0 {name=l19 lab=VDD_1}
C {lab_pin.sym} 600 240 0 0 {name=l20 lab=VSS}
C {lab_pin.sym} 600 260 0 0 {name=l21 lab=LOP_B_10}
C {lab_pin.sym} 600 280 0 0 {name=l22 lab=LON_B_10}
C {lab_pin.sym} 600 300 0 0 {name=l23 lab=EN_10}
C {lab_pin.sym} 600 320 0 0 {name=l24 lab=BBP_1}
C {lab_pin.sym} 600 340 0 0 {name=l25 lab=BBN_1}
C {lab_pin.sym} 600 360 0 0 {name=l26 lab=OUTP_1}
C {lab_pin.sym} 600 380 0 0 {name=l27 lab=OUTN_1}
C {mixer_unit.sym} 700 0 0 0 {name=XU11}
C {lab_pin.sym} 600 -80 0 0 {name=l28 lab=VDD_1}
C {lab_pin.sym} 600 -60 0 0 {name=l29 lab=VSS}
C {lab_pin.sym} 600 -40 0 0 {name=l30 lab=LOP_B_11}
C {lab_pin.sym} 600 -20 0 0 {name=l31 lab=LON_B_11}
C {lab_pin.sym} 600 0 0 0 {name=l32 lab=EN_11}
C {lab_pin.sym} 600 20 0 0 {name=l33 lab=BBP_1}
C {lab_pin.sym} 600 40 0 0 {name=l34 lab=BBN_1}
C {lab_pin.sym} 600 60 0 0 {name=l35 lab=OUTP_1}
C {lab_pin.sym} 600 80 0 0 {name=l36 lab=OUTN_1}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=VSS}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=VDD_0}
C {iopin.sym} -400 -160 0 0 {name=p3 lab=VDD_1}
C {iopin.sym} -400 -140 0 0 {name=p4 lab=BBP_0}
C {iopin.sym} -400 -120 0 0 {name=p5 lab=BBP_1}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=BBN_0}
C {iopin.sym} -400 -80 0 0 {name=p7 lab=BBN_1}
C {iopin.sym} -400 -60 0 0 {name=p8 lab=OUTP_0}
C {iopin.sym} -400 -40 0 0 {name=p9 lab=OUTP_1}
C {iopin.sym} -400 -20 0 0 {name=p10 lab=OUTN_0}
C {iopin.sym} -400 0 0 0 {name=p11 lab=OUTN_1}
C {iopin.sym} -400 20 0 0 {name=p12 lab=LOP_B_00}
C {iopin.sym} -400 40 0 0 {name=p13 lab=LOP_B_01}
C {iopin.sym} -400 60 0 0 {name=p14 lab=LOP_B_10}
C {iopin.sym} -400 80 0 0 {name=p15 lab=LOP_B_11}
C {iopin.sym} -400 100 0 0 {name=p16 lab=LON_B_00}
C {iopin.sym} -400 120 0 0 {name=p17 lab=LON_B_01}
C {iopin.sym} -400 140 0 0 {name=p18 lab=LON_B_10}
C {iopin.sym} -400 160 0 0 {name=p19 lab=LON_B_11}
C {iopin.sym} -400 180 0 0 {name=p20 lab=EN_00}
C {iopin.sym} -400 200 0 0 {name=p21 lab=EN_01}
C {iopin.sym} -400 220 0 0 {name=p22 lab=EN_10}
C {iopin.sym} -400 240 0 0 {name=p23 lab=EN_11}
