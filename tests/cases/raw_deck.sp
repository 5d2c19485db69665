* Raw file test input: a sine into a divider inside a subcircuit
.subckt ladder top bottom
r1 top tap 1k
r2 tap bottom 3k
.ends

v1 in 0 dc 0 ac 1 sin(0 1 1e9)
xlad in 0 ladder
r3 in out 1k
c1 out 0 1p

.control
set num_threads=1
set filetype=ascii
tran 10p 2n
write tran.raw
ac lin 3 1e6 1e9
write ac.raw
set appendwrite
write two.raw tran1.v(in)
write two.raw ac1.v(in)
.endc
.end
