RC step and RC noise for the measurement tests
* ngspice -b rc_step.cir > rc_step.log writes rc_step.txt and rc_noise.txt here

v1 in 0 pwl(0 0 1n 0 2n 1) ac 1
r1 in outs 1k
c1 outs 0 1p
r2 in outr 2k
c2 outr 0 1p
r3 in outn 100k
c3 outn 0 1p

.option num_threads=1

.control
set wr_vecnames
set wr_singlescale
tran 0.2n 10n
wrdata rc_step.txt v(outs) v(outr)
meas tran tcross when v(outs)=0.5 rise=1
meas tran nothere when v(outs)=5 rise=1
let vend = v(outs)[length(v(outs))-1]
echo "vend = $&vend"
print vend

noise v(outn) v1 dec 5 1 10g
setplot noise1
wrdata rc_noise.txt onoise_spectrum
setplot noise2
print onoise_total
.endc

.end
