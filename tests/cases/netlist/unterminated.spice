* a subcircuit with no .ends
.subckt open a b
XM1 a b a a sg13_hv_nmos w=1u l=0.6u
