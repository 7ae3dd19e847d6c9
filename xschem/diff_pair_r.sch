v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Interdigitated pair, ABBA, 2 fingers x 2 um / 0.5 um per side; the replica pair of the bias cell, one dummy finger at each end} -160 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 0 0 0 {name=MA L=0.5 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 -30 0 1 {name=l1 lab=DA}
C {lab_pin.sym} -120 0 0 0 {name=l2 lab=GA}
C {lab_pin.sym} -80 30 0 1 {name=l3 lab=S}
C {lab_pin.sym} -80 0 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 1 {name=MB L=0.5 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 -30 0 0 {name=l5 lab=DB}
C {lab_pin.sym} 120 0 0 1 {name=l6 lab=GB}
C {lab_pin.sym} 80 30 0 0 {name=l7 lab=S}
C {lab_pin.sym} 80 0 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -100 150 0 0 {name=MDL L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 120 0 1 {name=l9 lab=DA}
C {lab_pin.sym} -120 150 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} -80 180 0 1 {name=l11 lab=S}
C {lab_pin.sym} -80 150 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 150 0 1 {name=MDR L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 120 0 0 {name=l13 lab=DA}
C {lab_pin.sym} 120 150 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 80 180 0 0 {name=l15 lab=S}
C {lab_pin.sym} 80 150 0 0 {name=l16 lab=VSS}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=DA}
C {iopin.sym} -300 -180 0 0 {name=p2 lab=DB}
C {iopin.sym} -300 -160 0 0 {name=p3 lab=GA}
C {iopin.sym} -300 -140 0 0 {name=p4 lab=GB}
C {iopin.sym} -300 -120 0 0 {name=p5 lab=S}
C {iopin.sym} -300 -100 0 0 {name=p6 lab=VSS}
