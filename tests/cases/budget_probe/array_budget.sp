* comseg array budget approximant

* The including deck must load the kit's combined library and define cnode.

* kit devices with xschem-style diffusion geometry
.subckt nch d g s b w=1 l=0.15 nf=1 mult=1
XM d g s b sky130_fd_pr__nfet_01v8 w={w} l={l} nf={nf} mult={mult} m={mult}
+ ad={int((nf+1)/2)*w/nf*0.29} as={int((nf+2)/2)*w/nf*0.29}
+ pd={2*int((nf+1)/2)*(w/nf+0.29)} ps={2*int((nf+2)/2)*(w/nf+0.29)}
+ nrd={0.29/w} nrs={0.29/w}
.ends

.subckt pch d g s b w=1 l=0.15 nf=1 mult=1
XM d g s b sky130_fd_pr__pfet_01v8 w={w} l={l} nf={nf} mult={mult} m={mult}
+ ad={int((nf+1)/2)*w/nf*0.29} as={int((nf+2)/2)*w/nf*0.29}
+ pd={2*int((nf+1)/2)*(w/nf+0.29)} ps={2*int((nf+2)/2)*(w/nf+0.29)}
+ nrd={0.29/w} nrs={0.29/w}
.ends

.subckt inv a y vdd wn=1 wp=2
XN y a 0 0 nch w={wn}
XP y a vdd vdd pch w={wp}
C1 y 0 {cnode}
.ends

* gated LO driver, enable device at the top of the PMOS stack
.subckt gate_nor lo_b en_b y vdd
XPE mid en_b vdd vdd pch w=5
XPL y lo_b mid vdd pch w=5
XNL y lo_b 0 0 nch w=1
XNE y en_b 0 0 nch w=1
C1 mid 0 {cnode}
C2 y 0 {cnode}
.ends

* power-mixer unit
.subckt mixer_unit vdd lop_b lon_b en_b bbp bbn outp outn
XGP lop_b en_b gp vdd gate_nor
XGN lon_b en_b gn vdd gate_nor

XSP xp gp 0 0 nch w=4
XSN xn gn 0 0 nch w=4

XPA ap bbp xp 0 nch w=8 l=0.5 nf=2
XPB an bbn xp 0 nch w=8 l=0.5 nf=2
XPC an bbp xn 0 nch w=8 l=0.5 nf=2
XPD ap bbn xn 0 nch w=8 l=0.5 nf=2

XCP outp vdd ap 0 nch w=4
XCN outn vdd an 0 nch w=4

C1 xp 0 {cnode}
C2 xn 0 {cnode}
C3 ap 0 {cnode}
C4 an 0 {cnode}
.ends

* supply, reference current and load
VDD vdd 0 1.8
IREF vdd iref 10u
RLP vdd outp 50
RLN vdd outn 50
COP outp 0 {cnode}
CON outn 0 {cnode}

* LO through reference inverters
.param lo_period={1/915e6}
VLOP lop_ideal 0 pulse(0 1.8 0 50p 50p {lo_period/2-50p} {lo_period})
VLON lon_ideal 0 pulse(1.8 0 0 50p 50p {lo_period/2-50p} {lo_period})
XRLP lop_ideal lop vdd inv wn=2 wp=4
XRLN lon_ideal lon vdd inv wn=2 wp=4

* LO tree, one chain per phase
XTP1 lop lop1 vdd inv wn=2 wp=4
XTP2 lop1 lop2 vdd inv wn=8 wp=16
XTP3 lop2 lop_b vdd inv wn=30 wp=60
XTN1 lon lon1 vdd inv wn=2 wp=4
XTN2 lon1 lon2 vdd inv wn=8 wp=16
XTN3 lon2 lon_b vdd inv wn=30 wp=60

* phase latch on the inverted LO lines
XLP lop_b lon_b vdd inv wn=2 wp=4
XLN lon_b lop_b vdd inv wn=2 wp=4

* replica bias, 10 uA mirrored up to 300 uA
XMB0 iref iref 0 0 nch w=2 l=1
XMB1 pbias iref 0 0 nch w=2 l=1
XMB2 pbias pbias vdd vdd pch w=4 l=1
XMB3 vcm pbias vdd vdd pch w=4 l=1 mult=30
XRP vcm vcm xr 0 nch w=8 l=0.5 nf=2 mult=2
XRS xr vdd 0 0 nch w=4
CVC vcm 0 {cnode}

* baseband common mode from the replica
EBC bbcm 0 vcm 0 1

* thermometer enable drivers
XE0 t0 en_b0 vdd inv
XE1 t1 en_b1 vdd inv
XE2 t2 en_b2 vdd inv
XE3 t3 en_b3 vdd inv
XE4 t4 en_b4 vdd inv
XE5 t5 en_b5 vdd inv
XE6 t6 en_b6 vdd inv
XE7 t7 en_b7 vdd inv
XE8 t8 en_b8 vdd inv
XE9 t9 en_b9 vdd inv
XE10 t10 en_b10 vdd inv
XE11 t11 en_b11 vdd inv
XE12 t12 en_b12 vdd inv
XE13 t13 en_b13 vdd inv
XE14 t14 en_b14 vdd inv
XE15 t15 en_b15 vdd inv

* sixteen units on shared outputs
XU0 vdd lop_b lon_b en_b0 bbp bbn outp outn mixer_unit
XU1 vdd lop_b lon_b en_b1 bbp bbn outp outn mixer_unit
XU2 vdd lop_b lon_b en_b2 bbp bbn outp outn mixer_unit
XU3 vdd lop_b lon_b en_b3 bbp bbn outp outn mixer_unit
XU4 vdd lop_b lon_b en_b4 bbp bbn outp outn mixer_unit
XU5 vdd lop_b lon_b en_b5 bbp bbn outp outn mixer_unit
XU6 vdd lop_b lon_b en_b6 bbp bbn outp outn mixer_unit
XU7 vdd lop_b lon_b en_b7 bbp bbn outp outn mixer_unit
XU8 vdd lop_b lon_b en_b8 bbp bbn outp outn mixer_unit
XU9 vdd lop_b lon_b en_b9 bbp bbn outp outn mixer_unit
XU10 vdd lop_b lon_b en_b10 bbp bbn outp outn mixer_unit
XU11 vdd lop_b lon_b en_b11 bbp bbn outp outn mixer_unit
XU12 vdd lop_b lon_b en_b12 bbp bbn outp outn mixer_unit
XU13 vdd lop_b lon_b en_b13 bbp bbn outp outn mixer_unit
XU14 vdd lop_b lon_b en_b14 bbp bbn outp outn mixer_unit
XU15 vdd lop_b lon_b en_b15 bbp bbn outp outn mixer_unit
