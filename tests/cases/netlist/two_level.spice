* two levels of subcircuits for the flattening tests
.subckt inner a b vss
XM1 a b vss vss sg13_hv_nmos w=1u l=0.6u $ a device with a comment
XM2 a
+ b b vss sg13_hv_pmos w=1u l=0.5u
XC1 a vss cap_cmim w=2u l=2u
.ends inner

.subckt outer in out vss
XI1 in mid vss inner
XI2 mid out vss inner
.ends outer
