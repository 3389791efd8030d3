.subckt nowtap_analog vdda vssa tap tapref refp refn ibias clk trim0 trim1 trim2 trim3 base0 base1 base2
+ sel0 sel1 sel2 sel3 sel4 sample_en xfer evaluate track int_reset cal comp_q

* CONTROLLER INPUT BUFFERS
* The controller's nets arrive on long routes, so every one is rebuffered at the analog edge.
xbclk clk_i clk vdda vssa sg13g2_buf_2
xbsen sample_en_i sample_en vdda vssa sg13g2_buf_1
xbxfr xfer_i xfer vdda vssa sg13g2_buf_1
xbevl evaluate_i evaluate vdda vssa sg13g2_buf_1
xbtrk track_i track vdda vssa sg13g2_buf_1
xbrst int_reset_i int_reset vdda vssa sg13g2_buf_2
xirst int_reset_b int_reset_i vdda vssa sg13g2_inv_2
xbcal cal_i cal vdda vssa sg13g2_buf_1
xbs0 sel0_i sel0 vdda vssa sg13g2_buf_1
xbs1 sel1_i sel1 vdda vssa sg13g2_buf_1
xbs2 sel2_i sel2 vdda vssa sg13g2_buf_1
xbs3 sel3_i sel3 vdda vssa sg13g2_buf_1
xbs4 sel4_i sel4 vdda vssa sg13g2_buf_1

* BLOCKS
xbias vdda vssa ibias vbp vbpc vbnc vbn vcmi vcmo vcmc idl bias
xphase vdda vssa clk_i sample_en_i xfer_i evaluate_i track_i strobe_d strobe phi1e phi1e_b phi1 phi1_b phi2 phi2_b
+ ck_ref ck_ref_b ck_eval ck_eval_b ck_cmp phasegen
xdelay vdda vssa strobe base0 base1 base2 sel0_i sel1_i sel2_i sel3_i sel4_i trim0 trim1 trim2 trim3 idl strobe_d
+ delay_line
xinteg vdda vssa tap tapref cal_i int_reset_i int_reset_b phi1e phi1e_b phi1 phi1_b phi2 phi2_b refp refn vcmi vcmo
+ vbp vbpc vbnc vbn outp outn integrator
xcomp vdda vssa outp outn refp refn vcmc ck_ref ck_ref_b ck_eval ck_eval_b ck_cmp q comparator
xbq comp_q q vdda vssa sg13g2_buf_1

* ESTIMATED WIRE LOADS
* Routes between blocks, 0.2 fF/um on Metal2 over the block spacing
cwphi1e phi1e vssa 10f
cwphi1eb phi1e_b vssa 10f
cwphi1 phi1 vssa 15f
cwphi1b phi1_b vssa 15f
cwphi2 phi2 vssa 15f
cwphi2b phi2_b vssa 15f
cwrst int_reset_i vssa 15f
cwrstb int_reset_b vssa 15f
cwcal cal_i vssa 10f
cwoutp outp vssa 8f
cwoutn outn vssa 8f
cwevl ck_eval vssa 8f
cwevlb ck_eval_b vssa 8f
cwref ck_ref vssa 8f
cwrefb ck_ref_b vssa 8f
cwcmp ck_cmp vssa 8f
cwstb strobe vssa 10f
cwstbd strobe_d vssa 10f
cwvcmi vcmi vssa 10f
cwvcmo vcmo vssa 10f
cwvcmc vcmc vssa 10f
.ends nowtap_analog
