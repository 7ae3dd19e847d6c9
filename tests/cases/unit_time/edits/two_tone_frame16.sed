s/^.option seed=\([0-9]*\) klu/.option seed=\1 klu pivrel=0.1/
s|^.param tone_step=.*|.param tone_step={915e6/16}|
s/^tran 2p [0-9.e+-]* 0 [0-9]*p$/tran 2p 2.295081967213115e-08 0 10p/
/^tran /a rusage all
