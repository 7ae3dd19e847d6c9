v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PMOS current mirror 1:8 in units BBBBABBBB (A reference, B output), two 6 um / 5.5 um fingers per unit and one device per finger, end dummies tied to VDD} -160 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 0 0 0 {name=MA[1:0] L=5.5 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -120 0 0 0 {name=l2 lab=IN}
C {lab_pin.sym} -80 30 0 1 {name=l3 lab=IN}
C {lab_pin.sym} -80 0 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 100 0 0 1 {name=MB[15:0] L=5.5 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 -30 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 120 0 0 1 {name=l6 lab=IN}
C {lab_pin.sym} 80 30 0 0 {name=l7 lab=OUT}
C {lab_pin.sym} 80 0 0 0 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -100 150 0 0 {name=MDL L=5.5 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 120 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} -120 150 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} -80 180 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} -80 150 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 100 150 0 1 {name=MDR L=5.5 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 120 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 120 150 0 1 {name=l14 lab=VDD}
C {lab_pin.sym} 80 180 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 80 150 0 0 {name=l16 lab=VDD}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=IN}
C {iopin.sym} -300 -180 0 0 {name=p2 lab=OUT}
C {iopin.sym} -300 -160 0 0 {name=p3 lab=VDD}
