v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Enable inverter pull-up, one-high PMOS column, 0.42 um / 0.15 um} -160 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 0 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 -30 0 1 {name=l1 lab=S}
C {lab_pin.sym} -120 0 0 0 {name=l2 lab=G}
C {lab_pin.sym} -80 30 0 1 {name=l3 lab=D}
C {lab_pin.sym} -80 0 0 1 {name=l4 lab=VDD}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=D}
C {iopin.sym} -300 -180 0 0 {name=p2 lab=G}
C {iopin.sym} -300 -160 0 0 {name=p3 lab=S}
C {iopin.sym} -300 -140 0 0 {name=p4 lab=VDD}
