v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Switch, pair and cascode stack of one power-mixer unit, for the common-mode study} -160 -260 0 0 0.3 0.3 {}
C {switch_column_n1.sym} 0 0 0 0 {name=XS1}
C {lab_pin.sym} -100 -30 0 0 {name=l1 lab=X1}
C {lab_pin.sym} -100 -10 0 0 {name=l2 lab=LOP}
C {lab_pin.sym} -100 10 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} -100 30 0 0 {name=l4 lab=VSS}
C {switch_column_n1.sym} 0 200 0 0 {name=XS2}
C {lab_pin.sym} -100 170 0 0 {name=l5 lab=X2}
C {lab_pin.sym} -100 190 0 0 {name=l6 lab=LON}
C {lab_pin.sym} -100 210 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} -100 230 0 0 {name=l8 lab=VSS}
C {diff_pair_u.sym} 400 0 0 0 {name=XP1}
C {lab_pin.sym} 300 -50 0 0 {name=l9 lab=AP}
C {lab_pin.sym} 300 -30 0 0 {name=l10 lab=AN}
C {lab_pin.sym} 300 -10 0 0 {name=l11 lab=BBP}
C {lab_pin.sym} 300 10 0 0 {name=l12 lab=BBN}
C {lab_pin.sym} 300 30 0 0 {name=l13 lab=X1}
C {lab_pin.sym} 300 50 0 0 {name=l14 lab=VSS}
C {diff_pair_u.sym} 400 200 0 0 {name=XP2}
C {lab_pin.sym} 300 150 0 0 {name=l15 lab=AP}
C {lab_pin.sym} 300 170 0 0 {name=l16 lab=AN}
C {lab_pin.sym} 300 190 0 0 {name=l17 lab=BBN}
C {lab_pin.sym} 300 210 0 0 {name=l18 lab=BBP}
C {lab_pin.sym} 300 230 0 0 {name=l19 lab=X2}
C {lab_pin.sym} 300 250 0 0 {name=l20 lab=VSS}
C {switch_column_nc.sym} 800 0 0 0 {name=XC1}
C {lab_pin.sym} 700 -30 0 0 {name=l21 lab=OUTP}
C {lab_pin.sym} 700 -10 0 0 {name=l22 lab=VDD}
C {lab_pin.sym} 700 10 0 0 {name=l23 lab=AP}
C {lab_pin.sym} 700 30 0 0 {name=l24 lab=VSS}
C {switch_column_nc.sym} 800 200 0 0 {name=XC2}
C {lab_pin.sym} 700 170 0 0 {name=l25 lab=OUTN}
C {lab_pin.sym} 700 190 0 0 {name=l26 lab=VDD}
C {lab_pin.sym} 700 210 0 0 {name=l27 lab=AN}
C {lab_pin.sym} 700 230 0 0 {name=l28 lab=VSS}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -160 0 0 {name=p3 lab=LOP}
C {iopin.sym} -400 -140 0 0 {name=p4 lab=LON}
C {iopin.sym} -400 -120 0 0 {name=p5 lab=BBP}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=BBN}
C {iopin.sym} -400 -80 0 0 {name=p7 lab=OUTP}
C {iopin.sym} -400 -60 0 0 {name=p8 lab=OUTN}
