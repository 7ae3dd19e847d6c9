s/^\(tran 2p [0-9.e+-]* 0 \)[0-9]*p$/\120p/
/^tran /a rusage all
