s/^.option seed=\([0-9]*\) klu/.option seed=\1 klu pivrel=0.1/
s/^\(tran 2p [0-9.e+-]* 0 \)[0-9]*p$/\120p/
/^tran /a rusage all
