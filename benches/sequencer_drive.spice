* Read sequencer co-simulated in Icarus, with bridges to the analog side

.subckt sequencer_drive clk reset_n start tx_en shutter rst tx iso sel col_en az azp shr_b shr_t shs_b shs_t done vddl vss

* Input thresholds
ain [%vd(clk vss) %vd(reset_n vss) %vd(start vss) %vd(tx_en vss) %vd(shutter vss)]
+ [d_clk d_reset_n d_start d_tx_en d_shutter] sequencer_in
.model sequencer_in adc_bridge in_low={0.5*vddl} in_high={0.5*vddl} rise_delay=0.1n fall_delay=0.1n

* Sequencer logic
* signoff links the image named from $ROOT into each run folder, so build it first (make sequencer).
* ivlng sets every input low before the Verilog processes start, so a reset_n held low from time 0
* acts only at the first clock edge. A bench that needs the idle levels at once pulses reset_n low.
* The output delay is held above the largest time step of every bench that includes this (2 ns),
* so Icarus always reaches an output inside a step that ngspice has already accepted. With a shorter
* delay d_cosim cuts the step back to just after the output, and if ngspice then rejects the shorter
* step, Icarus is left ahead of ngspice. The shim reports that as a time reversal error, which
* voids the run.
asequencer [d_clk d_reset_n d_start d_tx_en d_shutter]
+ [d_rst d_tx d_iso d_sel d_col_en d_az d_azp d_shr_b d_shr_t d_shs_b d_shs_t d_done] sequencer_logic
.model sequencer_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"] delay=2.5n

* Output edges
aout [d_rst d_tx d_iso d_sel d_col_en d_az d_azp d_shr_b d_shr_t d_shs_b d_shs_t d_done]
+ [u_rst u_tx u_iso u_sel u_col_en u_az u_azp u_shr_b u_shr_t u_shs_b u_shs_t u_done] sequencer_out
.model sequencer_out dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=2n t_fall=2n

* Drivers at vddl level
* Each bridge level is scaled by the vddl pin, so the outputs stay low while vddl is absent.
brst    s_rst    vss v=v(u_rst)*v(vddl,vss)
btx     s_tx     vss v=v(u_tx)*v(vddl,vss)
biso    s_iso    vss v=v(u_iso)*v(vddl,vss)
bsel    s_sel    vss v=v(u_sel)*v(vddl,vss)
bcol_en s_col_en vss v=v(u_col_en)*v(vddl,vss)
baz     s_az     vss v=v(u_az)*v(vddl,vss)
bazp    s_azp    vss v=v(u_azp)*v(vddl,vss)
bshr_b  s_shr_b  vss v=v(u_shr_b)*v(vddl,vss)
bshr_t  s_shr_t  vss v=v(u_shr_t)*v(vddl,vss)
bshs_b  s_shs_b  vss v=v(u_shs_b)*v(vddl,vss)
bshs_t  s_shs_t  vss v=v(u_shs_t)*v(vddl,vss)
bdone   s_done   vss v=v(u_done)*v(vddl,vss)

* Source impedance
rrst    s_rst    rst    1k
rtx     s_tx     tx     1k
riso    s_iso    iso    1k
rsel    s_sel    sel    1k
rcol_en s_col_en col_en 1k
raz     s_az     az     1k
razp    s_azp    azp    1k
rshr_b  s_shr_b  shr_b  1k
rshr_t  s_shr_t  shr_t  1k
rshs_b  s_shs_b  shs_b  1k
rshs_t  s_shs_t  shs_t  1k
rdone   s_done   done   1k

.ends sequencer_drive
