* written by 'signoff extract signoff/primitives.toml switch_column_n1' from the built layout, for the study's tests
* switch_column_n1, extracted by Magic
.subckt switch_column_n1 D G S VSS
X0 D__label1xt0 G__label2xt0 S__label0xt0 VSS__label3xt0 sky130_fd_pr__nfet_01v8 ad=0.609 pd=4.78 as=0.609 ps=4.78 w=2.1 l=0.15
Rw0 D D__label1xt0 91.3206
Rw1 S S__label0xt0 91.3206
Rw2 G G__label2xt0 558.283
Rw3 VSS VSS__label3xt0 217.43
Cw0 D__label1xt0 G__label2xt0 3.835e-17
Cw1 D__label1xt0 S__label0xt0 3.4833e-16
Cw2 D__label1xt0 VSS 3.6577e-16
Cw3 G__label2xt0 S__label0xt0 3.835e-17
Cw4 G__label2xt0 VSS 2.5025e-16
Cw5 S__label0xt0 VSS 3.6577e-16
.ends switch_column_n1
