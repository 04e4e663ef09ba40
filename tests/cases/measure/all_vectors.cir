all vectors of a noise run
* ngspice -b all_vectors.cir writes table_all_vectors.txt here
v1 in 0 dc 0 ac 1
r1 in out 1k
c1 out 0 1p
.option num_threads=1
.control
noise v(out) v1 dec 2 1k 1meg 1
setplot noise1
set wr_vecnames
set wr_singlescale
wrdata table_all_vectors.txt all
.endc
.end
