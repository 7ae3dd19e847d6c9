v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Power-mixer unit, from primitive cells only} -160 -260 0 0 0.3 0.3 {}
T {enable inverter} -60 -90 0 0 0.2 0.2 {}
T {gated NOR drivers, NOR(LO_b, EN_b), enable device at the supply} -60 310 0 0 0.2 0.2 {}
T {LO switches} 740 -90 0 0 0.2 0.2 {}
T {pairs: gate A of the x1 pair on BBP, of the x2 pair on BBN, both drain A on AP} 740 310 0 0 0.2 0.2 {}
T {cascodes} 1140 -90 0 0 0.2 0.2 {}
C {switch_column_pi.sym} 0 0 0 0 {name=XEP}
C {lab_pin.sym} -100 -30 0 0 {name=l1 lab=ENB}
C {lab_pin.sym} -100 -10 0 0 {name=l2 lab=EN}
C {lab_pin.sym} -100 10 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} -100 30 0 0 {name=l4 lab=VDD}
C {switch_column_nd.sym} 0 200 0 0 {name=XEN}
C {lab_pin.sym} -100 170 0 0 {name=l5 lab=ENB}
C {lab_pin.sym} -100 190 0 0 {name=l6 lab=EN}
C {lab_pin.sym} -100 210 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} -100 230 0 0 {name=l8 lab=VSS}
C {switch_column_p2.sym} 0 400 0 0 {name=XNPU}
C {lab_pin.sym} -100 360 0 0 {name=l9 lab=GP}
C {lab_pin.sym} -100 380 0 0 {name=l10 lab=ENB}
C {lab_pin.sym} -100 400 0 0 {name=l11 lab=LOP_B}
C {lab_pin.sym} -100 420 0 0 {name=l12 lab=VDD}
C {lab_pin.sym} -100 440 0 0 {name=l13 lab=VDD}
C {switch_column_nd.sym} 0 600 0 0 {name=XNPL}
C {lab_pin.sym} -100 570 0 0 {name=l14 lab=GP}
C {lab_pin.sym} -100 590 0 0 {name=l15 lab=LOP_B}
C {lab_pin.sym} -100 610 0 0 {name=l16 lab=VSS}
C {lab_pin.sym} -100 630 0 0 {name=l17 lab=VSS}
C {switch_column_nd.sym} 0 800 0 0 {name=XNPE}
C {lab_pin.sym} -100 770 0 0 {name=l18 lab=GP}
C {lab_pin.sym} -100 790 0 0 {name=l19 lab=ENB}
C {lab_pin.sym} -100 810 0 0 {name=l20 lab=VSS}
C {lab_pin.sym} -100 830 0 0 {name=l21 lab=VSS}
C {switch_column_p2.sym} 400 400 0 0 {name=XNNU}
C {lab_pin.sym} 300 360 0 0 {name=l22 lab=GN}
C {lab_pin.sym} 300 380 0 0 {name=l23 lab=ENB}
C {lab_pin.sym} 300 400 0 0 {name=l24 lab=LON_B}
C {lab_pin.sym} 300 420 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 300 440 0 0 {name=l26 lab=VDD}
C {switch_column_nd.sym} 400 600 0 0 {name=XNNL}
C {lab_pin.sym} 300 570 0 0 {name=l27 lab=GN}
C {lab_pin.sym} 300 590 0 0 {name=l28 lab=LON_B}
C {lab_pin.sym} 300 610 0 0 {name=l29 lab=VSS}
C {lab_pin.sym} 300 630 0 0 {name=l30 lab=VSS}
C {switch_column_nd.sym} 400 800 0 0 {name=XNNE}
C {lab_pin.sym} 300 770 0 0 {name=l31 lab=GN}
C {lab_pin.sym} 300 790 0 0 {name=l32 lab=ENB}
C {lab_pin.sym} 300 810 0 0 {name=l33 lab=VSS}
C {lab_pin.sym} 300 830 0 0 {name=l34 lab=VSS}
C {switch_column_n1.sym} 800 0 0 0 {name=XS1}
C {lab_pin.sym} 700 -30 0 0 {name=l35 lab=X1}
C {lab_pin.sym} 700 -10 0 0 {name=l36 lab=GP}
C {lab_pin.sym} 700 10 0 0 {name=l37 lab=VSS}
C {lab_pin.sym} 700 30 0 0 {name=l38 lab=VSS}
C {switch_column_n1.sym} 800 200 0 0 {name=XS2}
C {lab_pin.sym} 700 170 0 0 {name=l39 lab=X2}
C {lab_pin.sym} 700 190 0 0 {name=l40 lab=GN}
C {lab_pin.sym} 700 210 0 0 {name=l41 lab=VSS}
C {lab_pin.sym} 700 230 0 0 {name=l42 lab=VSS}
C {diff_pair_u.sym} 800 400 0 0 {name=XP1}
C {lab_pin.sym} 700 350 0 0 {name=l43 lab=AP}
C {lab_pin.sym} 700 370 0 0 {name=l44 lab=AN}
C {lab_pin.sym} 700 390 0 0 {name=l45 lab=BBP}
C {lab_pin.sym} 700 410 0 0 {name=l46 lab=BBN}
C {lab_pin.sym} 700 430 0 0 {name=l47 lab=X1}
C {lab_pin.sym} 700 450 0 0 {name=l48 lab=VSS}
C {diff_pair_u.sym} 800 600 0 0 {name=XP2}
C {lab_pin.sym} 700 550 0 0 {name=l49 lab=AP}
C {lab_pin.sym} 700 570 0 0 {name=l50 lab=AN}
C {lab_pin.sym} 700 590 0 0 {name=l51 lab=BBN}
C {lab_pin.sym} 700 610 0 0 {name=l52 lab=BBP}
C {lab_pin.sym} 700 630 0 0 {name=l53 lab=X2}
C {lab_pin.sym} 700 650 0 0 {name=l54 lab=VSS}
C {switch_column_nc.sym} 1200 0 0 0 {name=XC1}
C {lab_pin.sym} 1100 -30 0 0 {name=l55 lab=OUTP}
C {lab_pin.sym} 1100 -10 0 0 {name=l56 lab=VDD}
C {lab_pin.sym} 1100 10 0 0 {name=l57 lab=AP}
C {lab_pin.sym} 1100 30 0 0 {name=l58 lab=VSS}
C {switch_column_nc.sym} 1200 200 0 0 {name=XC2}
C {lab_pin.sym} 1100 170 0 0 {name=l59 lab=OUTN}
C {lab_pin.sym} 1100 190 0 0 {name=l60 lab=VDD}
C {lab_pin.sym} 1100 210 0 0 {name=l61 lab=AN}
C {lab_pin.sym} 1100 230 0 0 {name=l62 lab=VSS}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -160 0 0 {name=p3 lab=LOP_B}
C {iopin.sym} -400 -140 0 0 {name=p4 lab=LON_B}
C {iopin.sym} -400 -120 0 0 {name=p5 lab=EN}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=BBP}
C {iopin.sym} -400 -80 0 0 {name=p7 lab=BBN}
C {iopin.sym} -400 -60 0 0 {name=p8 lab=OUTP}
C {iopin.sym} -400 -40 0 0 {name=p9 lab=OUTN}
