# Sense-node droop from the kit's antenna diode

A dantenna diode (1.2 um x 1.2 um) was first used as the floating-diffusion junction to set
the sense-node capacitance. The sense node then fell by about 60 mV/us after reset. The
kit's dantenna model is meant for reverse-biased antenna protection and leaks about 94 pA at
1.2 V for that area, which is several hundred times a real floating-diffusion junction.

Fix: the floating diffusion is the drain junction of the transfer gate, with its area and
perimeter given explicitly (ad = 0.3 um2, pd = 2.2 um), plus an estimated 1.2 fF of strap
metal. The PSP junction model leaks fA there.
