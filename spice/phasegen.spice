.subckt phasegen vdda vssa clk sample_en xfer evaluate track strobe_d strobe phi1e phi1e_b phi1 phi1_b phi2 phi2_b ck_ref ck_ref_b ck_eval ck_eval_b ck_cmp

* STROBE GATE
* The gate runs on the inverted clock, so the strobe starts at the falling clk edge of s3
* and ends at the s0 rising edge.
xiclk clk_b clk vdda vssa sg13g2_inv_1
xgate strobe clk_b sample_en vdda vssa sg13g2_lgcp_1
cstrobe strobe vssa 10f ; estimated wire load

* WINDOW INVERTERS
xitrack track_b track vdda vssa sg13g2_inv_1
xixfer xfer_b xfer vdda vssa sg13g2_inv_1
xieval evaluate_b evaluate vdda vssa sg13g2_inv_1

* SAMPLING LATCH
* run falls at the strobe_d rising edge and stays low until track is low again.
xlrun run strobe_d done vdda vssa sg13g2_nor2_1
xldone done track_b run vdda vssa sg13g2_nor2_1
crun run vssa 2f ; estimated wire load

* PHI1E
xnphi1e phi1e_y track run vdda vssa sg13g2_nand2_2
xtnphi1e phi1e_t vdda phi1e_y vssa sg13_lv_nmos w=0.6u l=0.13u ; matches the inv_1 of the other side
xtpphi1e phi1e_t vssa phi1e_y vdda sg13_lv_pmos w=0.9u l=0.13u
xiphi1e_b1 phi1e_c phi1e_y vdda vssa sg13g2_inv_1
xdphi1e phi1e phi1e_t vdda vssa sg13g2_inv_4 ; 60 fF load
xdphi1e_b phi1e_b phi1e_c vdda vssa sg13g2_inv_4
cphi1e phi1e vssa 10f ; estimated wire load
cphi1e_b phi1e_b vssa 10f ; estimated wire load

* PHI1
xdlrun run_late run vdda vssa sg13g2_dlygate4sd1_1 ; phi1 trails phi1e by about 0.5 ns
xnphi1 phi1_y track run_late vdda vssa sg13g2_nand2_2
xtnphi1 phi1_t vdda phi1_y vssa sg13_lv_nmos w=1u l=0.13u
xtpphi1 phi1_t vssa phi1_y vdda sg13_lv_pmos w=1.5u l=0.13u
xiphi1_b1 phi1_c phi1_y vdda vssa sg13g2_inv_2
xdphi1 phi1 phi1_t vdda vssa sg13g2_inv_8 ; 150 fF load
xdphi1_b phi1_b phi1_c vdda vssa sg13g2_inv_8
cphi1 phi1 vssa 20f ; estimated wire load
cphi1_b phi1_b vssa 20f ; estimated wire load

* PHI2
* phi2 waits for phi1 and its delayed copy to be low, which gives the 1 ns non-overlap. It ends when evaluate rises
* at s2 + 20 ns, so that every window from the controller keeps to one clock edge.
xdlphi1a phi1_d1 phi1 vdda vssa sg13g2_dlygate4sd1_1
xdlphi1b phi1_late phi1_d1 vdda vssa sg13g2_dlygate4sd1_1
xnphi2 phi2_x phi1 phi1_late xfer_b evaluate vdda vssa sg13g2_nor4_2
xiphi2_a phi2_c phi2_x vdda vssa sg13g2_inv_2
xtnphi2 phi2_t vdda phi2_x vssa sg13_lv_nmos w=1u l=0.13u
xtpphi2 phi2_t vssa phi2_x vdda sg13_lv_pmos w=1.5u l=0.13u
xdphi2 phi2 phi2_c vdda vssa sg13g2_inv_8 ; 150 fF load
xdphi2_b phi2_b phi2_t vdda vssa sg13g2_inv_8
cphi2 phi2 vssa 20f ; estimated wire load
cphi2_b phi2_b vssa 20f ; estimated wire load

* EVALUATE WINDOW
xdlphi2 phi2_late phi2 vdda vssa sg13g2_dlygate4sd1_1
xnev ev_en phi2 phi2_late evaluate_b vdda vssa sg13g2_nor3_1
xiev ev_en_b ev_en vdda vssa sg13g2_inv_1

* CK_EVAL AND CK_REF
* Cross-coupled through their own outputs, so one phase rises only after the other has fallen.
xnckev ev_x ev_en_b ref_late vdda vssa sg13g2_nor2_1
xnckrf rf_x ev_en ev_late vdda vssa sg13g2_nor2_1
xbevl ev_late ck_eval vdda vssa sg13g2_buf_1
xbrfl ref_late ck_ref vdda vssa sg13g2_buf_1
xievc ev_c ev_x vdda vssa sg13g2_inv_1
xtnev ev_t vdda ev_x vssa sg13_lv_nmos w=0.6u l=0.13u
xtpev ev_t vssa ev_x vdda sg13_lv_pmos w=0.9u l=0.13u
xdev ck_eval ev_c vdda vssa sg13g2_inv_4 ; 40 fF load
xdev_b ck_eval_b ev_t vdda vssa sg13g2_inv_4
xirfc rf_c rf_x vdda vssa sg13g2_inv_1
xtnrf rf_t vdda rf_x vssa sg13_lv_nmos w=0.6u l=0.13u
xtprf rf_t vssa rf_x vdda sg13_lv_pmos w=0.9u l=0.13u
xdrf ck_ref rf_c vdda vssa sg13g2_inv_4 ; 40 fF load
xdrf_b ck_ref_b rf_t vdda vssa sg13g2_inv_4
cckev ck_eval vssa 10f ; estimated wire load
cckev_b ck_eval_b vssa 10f ; estimated wire load
cckrf ck_ref vssa 10f ; estimated wire load
cckrf_b ck_ref_b vssa 10f ; estimated wire load

* CK_CMP
* Gated by ck_eval rather than evaluate, because evaluate rises on the same edge as clk falls.
xncmp cmp_y ck_eval clk vdda vssa sg13g2_nand2_1
xdcmp ck_cmp cmp_y vdda vssa sg13g2_inv_2 ; 30 fF load
cckcmp ck_cmp vssa 10f ; estimated wire load
.ends phasegen
