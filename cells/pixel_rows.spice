* the 1023 unselected rows of the column, lumped
.subckt pixel_rows col vrst vsfd vdda vss

* Unselected rows hold rst on, so their sense nodes sit at vrst. One mismatch
* draw for all of them is acceptable because they only load the line.
XSEL col vss rows vss sg13_hv_nmos w=1u l=0.45u m=1023 $ other rows' select devices, off
XSF vsfd vrst rows rows sg13_lv_pmos w=0.3u l=0.13u m=1023 $ their followers, gates at the reset level
XWELL rows vss cparasitic c=1.23p $ 1023 follower n-wells

* column line
XLINE col vss cparasitic c=1.2p $ 6 mm of line at 6 um pitch, 0.2 fF/um with its neighbours
.ends pixel_rows
