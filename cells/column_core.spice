* column core: pixel, column source and amplifier, the part drawn as one layout
.subckt column_core col pd sn sum amp rst rst_b tx sel sel_b col_en col_en_b az az_b vrst vsfd ib_sf ib_cas ib_ota vdda vss
XPIX col pd sn rst tx sel vrst vsfd vdda vss pixel
XSRC col col_en col_en_b rst_b sel_b az_b vsfd ib_sf ib_cas vdda vss csrc
XAMP sum amp az az_b ib_ota vdda vss ota
.ends column_core
