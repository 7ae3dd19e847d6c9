* Written for the balance check tests: a mixer_unit extraction written out in Magic's rc piece form
* a cell ahead of the unit, whose capacitors must not count
.subckt switch_column_n1 D G S VSS
X0 D__label1xt0 G__label2xt0 S__label0xt0 VSS sky130_fd_pr__nfet_01v8 w=2.1 l=0.15
Cw0 GP OUTP 1e-15
Cw1 X1 AP 1e-15
.ends switch_column_n1
.subckt mixer_unit VDD VSS LOP_B LON_B EN BBP BBN OUTP
+ OUTN
X0 X1__label0xt0 GP__label1xt0 VSS VSS sky130_fd_pr__nfet_01v8 w=2.1 l=0.15
X1 X2__label0xt0 GN__label1xt0 VSS VSS sky130_fd_pr__nfet_01v8 w=2.1 l=0.15
X2 AP__label2xt0 BBP X1__label0xt1 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5
X3 AN__label3xt0 BBN X2__label0xt1 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5
X4 GP LOP_B__label4xt1 EN__label7xt0 VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15
X5 GN LON_B__label6xt0 EN__label7xt0 VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15
Rw0 GP GP__label1xt0 558.283
Rw1 GN GN__label1xt0 558.283
Rw2 X1 X1__label0xt0 91.3206
Rw3 X2 X2__label0xt0 91.3206
Cw0 LOP_B__label4xt0 OUTP__label5xt0 3.1e-17
Cw1 LOP_B OUTP 0.012f
Cw2 OUTN LOP_B__label4xt1 2e-17
Cw3 LON_B OUTP__label5xt1 1.5e-17
Cw4 LON_B__label6xt0 OUTN 5e-17
Cw5 EN__label7xt0 OUTN__label8xt0 0.004f
Cw6 GP__label1xt0 OUTP 6e-17
Cw7 GP OUTN__label8xt0 1.1e-17
Cw8 GP__label1xt0 VSS 2.5e-16
Cw9 GP 0 0.0001p
Cw10 GP GP__label1xt0 5e-16
Cw11 GP__label1xt0 GN__label1xt0 2e-18
Cw12 GN OUTP 1e-17
Cw13 GN__label1xt0 OUTN__label8xt0 7e-17
Cw14 GN__label1xt0 VSS 2.7e-16
Cw15 X1__label0xt0 AP__label2xt0 3e-16
Cw16 X2__label0xt1 AP 2.2e-16
Cw17 X1 AN__label3xt0 1.8e-16
Cw18 X2__label0xt0 AN
+ 2.5e-16
Cw19 X1__label0xt1 VSS 9e-16
Cw20 X2 VSS 9.3e-16
Cw21 X2 X2__label0xt1 4e-17
Cw22 OUTP OUTN 1e-16
Cw23 AP VSS 5e-16
.ends mixer_unit
