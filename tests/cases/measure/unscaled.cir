unscaled
* ngspice -b unscaled.cir writes table_unscaled.txt here
v1 in 0 pwl(0 0 1n 0 2n 1)
r1 in outs 1k
c1 outs 0 1p
r2 in outr 2k
c2 outr 0 1p
.option num_threads=1
.control
set wr_vecnames
tran 0.2n 2n
wrdata table_unscaled.txt v(outs) v(outr) v(in)
.endc
.end
