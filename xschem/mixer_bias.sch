v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Replica bias: the 1:8 PMOS mirror pushes 8 x IREF into a copy of one unit's switch, held on, and both pair sides, each scaled down by the replica ratio; the replica's gate is VCM} -160 -260 0 0 0.3 0.3 {}
C {current_mirror_p8.sym} 0 0 0 0 {name=XM}
C {lab_pin.sym} -100 -20 0 0 {name=l1 lab=IREF}
C {lab_pin.sym} -100 0 0 0 {name=l2 lab=VCM}
C {lab_pin.sym} -100 20 0 0 {name=l3 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MRP[3:0] L=0.5 W=2.19 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l4 lab=VCM}
C {lab_pin.sym} 280 0 0 0 {name=l5 lab=VCM}
C {lab_pin.sym} 320 30 0 1 {name=l6 lab=RX}
C {lab_pin.sym} 320 0 0 1 {name=l7 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 150 0 0 {name=MRS L=0.15 W=0.575 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 120 0 1 {name=l8 lab=RX}
C {lab_pin.sym} 280 150 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 320 180 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 320 150 0 1 {name=l11 lab=VSS}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -180 0 0 {name=p2 lab=VSS}
C {iopin.sym} -300 -160 0 0 {name=p3 lab=IREF}
C {iopin.sym} -300 -140 0 0 {name=p4 lab=VCM}
