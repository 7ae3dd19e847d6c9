v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Unit array, 2 x 2 units of 2 fingers x 1 um / 0.5 um in parallel, no dummy ring} -160 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 0 0 0 {name=MU L=0.5 W=2 nf=2 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 -30 0 1 {name=l1 lab=D}
C {lab_pin.sym} -120 0 0 0 {name=l2 lab=G}
C {lab_pin.sym} -80 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} -80 0 0 1 {name=l4 lab=VSS}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=D}
C {iopin.sym} -300 -180 0 0 {name=p2 lab=G}
C {iopin.sym} -300 -160 0 0 {name=p3 lab=VSS}
