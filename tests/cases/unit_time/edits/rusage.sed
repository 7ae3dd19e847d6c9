/^tran /a rusage all
