# PMOS select sits at its threshold on a low line

With the new follower the line sits near 1.4 V instead of 2 V. The first cg run of the new pixel
gave 36 uV/e- at the line for 220 uV/e- on the sense node (signoff sim signoff/column.toml cg
--corner tt): the line moved 33 mV for a 214 mV step on the sense node. The select PMOS had its
n-well on vdda, so its threshold with 1.9 V of back bias was near 1.2 V. With its gate at 0 V and
its source on a 1.4 V line it ran in saturation at 1 uA, as a level shift in series with the
follower, and pinned the line at about 1.43 V.

Fix: the select is an sg13_hv_nmos (W 1 um, L 0.45 um) driven by sel_h, and the other rows'
select devices are NMOS with their gates on vss. The same run then gave 212 uV/e- at the line.
At ss_cold, with the boost current on a 1.85 V line and 2.97 V on its gate, the NMOS select runs
close to its threshold as well, and the boosted line settles later there: 1.25 us after select at
W 1 um (0.73 us at W 2 um) on the column source's own bench, so it is still moving when rst opens
at 1.0 us. It finishes settling at 1 uA well before the reset sample at 4.0 us, and the reads at
ss_cold meet their rows; a wider select, or a boost that ends later, is the fix if that margin is
needed.
