.subckt comparator vdda vssa inp inn refp refn vcmc ck_ref ck_ref_b ck_eval ck_eval_b ck_cmp q

* COUPLING CAPACITORS
* Eight separate units per side for about 2 mV of offset, each with its own mismatch draw.
xccp1 gp bp cap_cmim w=5.72u l=5.72u
xccp2 gp bp cap_cmim w=5.72u l=5.72u
xccp3 gp bp cap_cmim w=5.72u l=5.72u
xccp4 gp bp cap_cmim w=5.72u l=5.72u
xccp5 gp bp cap_cmim w=5.72u l=5.72u
xccp6 gp bp cap_cmim w=5.72u l=5.72u
xccp7 gp bp cap_cmim w=5.72u l=5.72u
xccp8 gp bp cap_cmim w=5.72u l=5.72u
xccn1 gn bn cap_cmim w=5.72u l=5.72u
xccn2 gn bn cap_cmim w=5.72u l=5.72u
xccn3 gn bn cap_cmim w=5.72u l=5.72u
xccn4 gn bn cap_cmim w=5.72u l=5.72u
xccn5 gn bn cap_cmim w=5.72u l=5.72u
xccn6 gn bn cap_cmim w=5.72u l=5.72u
xccn7 gn bn cap_cmim w=5.72u l=5.72u
xccn8 gn bn cap_cmim w=5.72u l=5.72u

* BOTTOM PLATE SWITCHES
* The StrongARM common-mode kick flows through the input gates while it decides,
* so any difference in their on-resistance becomes offset. They are wide, and the
* PMOS is three times the NMOS so the gate passing 0.75 V (mostly PMOS) matches
* the one passing 0.35 V (mostly NMOS) at tt.
xsip bp ck_eval inp vssa sg13_lv_nmos w=6u l=0.13u ng=3
xsipp bp ck_eval_b inp vdda sg13_lv_pmos w=18u l=0.13u ng=9
xsin bn ck_eval inn vssa sg13_lv_nmos w=6u l=0.13u ng=3
xsinp bn ck_eval_b inn vdda sg13_lv_pmos w=18u l=0.13u ng=9

* half-size dummies absorb the channel charge the input gates release
xdip inp ck_eval_b inp vssa sg13_lv_nmos w=3u l=0.13u ng=3
xdipp inp ck_eval inp vdda sg13_lv_pmos w=9u l=0.13u ng=9
xdin inn ck_eval_b inn vssa sg13_lv_nmos w=3u l=0.13u ng=3
xdinp inn ck_eval inn vdda sg13_lv_pmos w=9u l=0.13u ng=9

* reference gates, open while deciding
xsrp bp ck_ref refp vssa sg13_lv_nmos w=2u l=0.13u ng=1
xsrpp bp ck_ref_b refp vdda sg13_lv_pmos w=4u l=0.13u ng=2
xsrn bn ck_ref refn vssa sg13_lv_nmos w=2u l=0.13u ng=1
xsrnp bn ck_ref_b refn vdda sg13_lv_pmos w=4u l=0.13u ng=2

* TOP PLATE RESET
* PMOS carries most of it near 0.7 vdda, 120 ns to settle
xstp gp ck_ref vcmc vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
xstpp gp ck_ref_b vcmc vdda sg13_lv_pmos w=1u l=0.13u ng=1
xstn gn ck_ref vcmc vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
xstnp gn ck_ref_b vcmc vdda sg13_lv_pmos w=1u l=0.13u ng=1

* STRONGARM CLOCK
* ck_sa rises with ck_cmp and falls only after ck_ref has closed the top and
* reference switches. Resetting while the bottom plates float drove them above
* vdda and kicked the integrator outputs through the open input gates.
xsahold sa_hold ck_cmp sa_set vdda vssa sg13g2_nor2_1
xsaset sa_set ck_ref sa_hold vdda vssa sg13g2_nor2_1
xdelay ck_sa sa_set vdda vssa sg13g2_dlygate4sd1_1

* STRONGARM
* The tail is weak on purpose. A fast tail pulled both gates down by 0.3 V in
* 100 ps, and the kick through the input gates gave 75 mV of offset. The slow
* tail spreads that kick over the 5 ns decision.
xtail tail ck_sa vssa vssa sg13_lv_nmos w=0.5u l=4u ng=1
* input pair, long and wide for offset
xinp dp gp tail vssa sg13_lv_nmos w=12u l=1u ng=6
xinn dn gn tail vssa sg13_lv_nmos w=12u l=1u ng=6

* cross-coupled pairs, moderate length for offset
xlnp outn outp dp vssa sg13_lv_nmos w=2u l=0.5u ng=1
xlnn outp outn dn vssa sg13_lv_nmos w=2u l=0.5u ng=1
xlpp outn outp vdda vdda sg13_lv_pmos w=2u l=0.5u ng=1
xlpn outp outn vdda vdda sg13_lv_pmos w=2u l=0.5u ng=1

* precharge, light nodes
xrop outp ck_sa vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1
xron outn ck_sa vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1
xrdp dp ck_sa vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1
xrdn dn ck_sa vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1

* OUTPUT INVERTERS
* Inverters keep the StrongARM loads equal whatever the latch holds.
xinvn set outn vdda vssa sg13g2_inv_1
xinvp clear outp vdda vssa sg13g2_inv_1

* SR LATCH
xlatq q clear qb vdda vssa sg13g2_nor2_1
xlatqb qb set q vdda vssa sg13g2_nor2_1

* ESTIMATED WIRE LOADS
cwref ck_ref vssa 15f
cwrefb ck_ref_b vssa 15f
cweval ck_eval vssa 15f
cwevalb ck_eval_b vssa 15f
cwcmp ck_cmp vssa 15f
cwsa ck_sa vssa 5f
cwset sa_set vssa 2f
cwbp bp vssa 5f
cwbn bn vssa 5f
cwgp gp vssa 3f
cwgn gn vssa 3f
cwop outp vssa 2f
cwon outn vssa 2f
cwq q vssa 5f

.ends comparator
