* a MOS instance with a terminal missing
.subckt short a b vss
XM1 a b vss sg13_hv_nmos w=1u l=0.6u
.ends short
