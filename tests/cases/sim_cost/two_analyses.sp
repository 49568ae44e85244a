* rc with reset between
v1 a 0 sin(0 1 1g)
r1 a b 1k
c1 b 0 1p
.control
tran 10p 2n
rusage all
reset
tran 10p 3n
rusage all
.endc
.end
