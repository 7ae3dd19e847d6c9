v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 160 560 0 0 {name=MS1
L=0.15
W=1.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 180 530 0 1 {name=l1 sig_type=std_logic lab=x1}
C {lab_pin.sym} 140 560 0 0 {name=l2 sig_type=std_logic lab=LOP}
C {lab_pin.sym} 180 590 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 560 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 560 560 0 0 {name=MS2
L=0.15
W=1.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 580 530 0 1 {name=l5 sig_type=std_logic lab=x2}
C {lab_pin.sym} 540 560 0 0 {name=l6 sig_type=std_logic lab=LON}
C {lab_pin.sym} 580 590 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 560 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 60 360 0 0 {name=MP1
L=0.5
W=8
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 80 330 0 1 {name=l9 sig_type=std_logic lab=AP}
C {lab_pin.sym} 40 360 0 0 {name=l10 sig_type=std_logic lab=BBP}
C {lab_pin.sym} 80 390 0 1 {name=l11 sig_type=std_logic lab=x1}
C {lab_pin.sym} 80 360 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 260 360 0 0 {name=MP2
L=0.5
W=8
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 280 330 0 1 {name=l13 sig_type=std_logic lab=AN}
C {lab_pin.sym} 240 360 0 0 {name=l14 sig_type=std_logic lab=BBN}
C {lab_pin.sym} 280 390 0 1 {name=l15 sig_type=std_logic lab=x1}
C {lab_pin.sym} 280 360 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 460 360 0 0 {name=MP3
L=0.5
W=8
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 480 330 0 1 {name=l17 sig_type=std_logic lab=AN}
C {lab_pin.sym} 440 360 0 0 {name=l18 sig_type=std_logic lab=BBP}
C {lab_pin.sym} 480 390 0 1 {name=l19 sig_type=std_logic lab=x2}
C {lab_pin.sym} 480 360 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 660 360 0 0 {name=MP4
L=0.5
W=8
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 680 330 0 1 {name=l21 sig_type=std_logic lab=AP}
C {lab_pin.sym} 640 360 0 0 {name=l22 sig_type=std_logic lab=BBN}
C {lab_pin.sym} 680 390 0 1 {name=l23 sig_type=std_logic lab=x2}
C {lab_pin.sym} 680 360 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 160 160 0 0 {name=MC1
L=0.15
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 180 130 0 1 {name=l25 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 140 160 0 0 {name=l26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 190 0 1 {name=l27 sig_type=std_logic lab=AP}
C {lab_pin.sym} 180 160 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 560 160 0 0 {name=MC2
L=0.15
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 580 130 0 1 {name=l29 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 540 160 0 0 {name=l30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 190 0 1 {name=l31 sig_type=std_logic lab=AN}
C {lab_pin.sym} 580 160 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {iopin.sym} -200 100 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 140 0 0 {name=p2 lab=VSS}
C {iopin.sym} -200 180 0 0 {name=p3 lab=LOP}
C {iopin.sym} -200 220 0 0 {name=p4 lab=LON}
C {iopin.sym} -200 260 0 0 {name=p5 lab=BBP}
C {iopin.sym} -200 300 0 0 {name=p6 lab=BBN}
C {iopin.sym} -200 340 0 0 {name=p7 lab=OUTP}
C {iopin.sym} -200 380 0 0 {name=p8 lab=OUTN}
