s/^.option seed=\([0-9]*\) klu/.option seed=\1 klu pivrel=0.1/
/^tran /a rusage all
