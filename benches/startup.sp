nowtap startup: supply ramp with int_reset asserted, CMFB settling and the start value at reset release
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../spice/bias.spice
.include ../spice/integrator.spice

.param tcyc=160n tedge=150p tbase=2n tramp=10u
.param trel={tramp+120n+24*tcyc} tcm={tramp+32*tcyc}

* SUPPLIES
vsup vdda_s 0 pwl(0 0 {tramp} {vdd})
rsup vdda_s vdda 0.5
vss vssa 0 0
vdig vddd 0 pwl(0 0 {tramp} {vdd})
vmbias vdda vdda_bias 0
vmint vdda vdda_int 0

* BIAS AND DELAY LINE LOAD
iref vddd ibias pwl(0 0 {tramp} 10u)
xbias vdda_bias vssa ibias vbp vbpc vbnc vbn vcmi vcmo vcmc idl bias
xmdl idl idl vdda vdda sg13_lv_pmos w=4u l=1u

* INPUTS
vtap tap_s 0 10m
rtap tap_s tap 50
vtapref tapref_s 0 0
rtapref tapref_s tapref 50
vrefp refp_s 0 pwl(0 0 {tramp} {0.46*vdd+0.2})
rrefp refp_s refp 50
vrefn refn_s 0 pwl(0 0 {tramp} {0.46*vdd-0.2})
rrefn refn_s refn 50
vcal cal 0 0

* PHASES
* Phases start at the end of the ramp. Track opens at s3 + 20 ns, phi1e falls at s0 + tbase, phi1 0.5 ns later
* and phi2 1 ns after that.
vp1e p1e_s 0 pulse(0 {vdd} {tramp+140n} {tedge} {tedge} {20n+tbase} {tcyc})
vp1eb p1eb_s 0 pulse({vdd} 0 {tramp+140n} {tedge} {tedge} {20n+tbase} {tcyc})
vp1 p1_s 0 pulse(0 {vdd} {tramp+140n} {tedge} {tedge} {20.5n+tbase} {tcyc})
vp1b p1b_s 0 pulse({vdd} 0 {tramp+140n} {tedge} {tedge} {20.5n+tbase} {tcyc})
vp2 p2_s 0 pulse(0 {vdd} {tramp+161.5n+tbase} {tedge} {tedge} {98.5n-tbase} {tcyc})
vp2b p2b_s 0 pulse({vdd} 0 {tramp+161.5n+tbase} {tedge} {tedge} {98.5n-tbase} {tcyc})
vev ev_s 0 pulse(0 {vdd} {tramp+101n} {tedge} {tedge} 38.5n {tcyc})
vref ref_s 0 pulse({vdd} 0 {tramp+100.5n} {tedge} {tedge} 40n {tcyc})
vrst rst_s 0 pwl(0 0 {tramp} {vdd} {trel} {vdd} {trel+tedge} 0)
vrstb rstb_s 0 pwl(0 0 {trel} 0 {trel+tedge} {vdd})
xb1 phi1e p1e_s vddd vssa sg13g2_buf_2
xb2 phi1e_b p1eb_s vddd vssa sg13g2_buf_2
xb3 phi1 p1_s vddd vssa sg13g2_buf_2
xb4 phi1_b p1b_s vddd vssa sg13g2_buf_2
xb5 phi2 p2_s vddd vssa sg13g2_buf_2
xb6 phi2_b p2b_s vddd vssa sg13g2_buf_2
xb7 ck_eval ev_s vddd vssa sg13g2_buf_2
xb8 ck_ref ref_s vddd vssa sg13g2_buf_2
xb9 int_reset rst_s vddd vssa sg13g2_buf_2
xb10 int_reset_b rstb_s vddd vssa sg13g2_buf_2
xb11 ck_eval_b ck_eval vddd vssa sg13g2_inv_1
xb12 ck_ref_b ck_ref vddd vssa sg13g2_inv_1

* DEVICE UNDER TEST
xint vdda_int vssa tap tapref cal int_reset int_reset_b phi1e phi1e_b phi1 phi1_b phi2 phi2_b refp refn vcmi vcmo vbp vbpc vbnc vbn outp outn integrator

* COMPARATOR LOAD
* 400 fF per side joins the output during ck_eval and is reset to vcmo during ck_ref.
xmlpn outp ck_eval loadp vssa sg13_lv_nmos w=2u l=0.13u
xmlpp outp ck_eval_b loadp vdda sg13_lv_pmos w=4u l=0.13u
xmlnn outn ck_eval loadn vssa sg13_lv_nmos w=2u l=0.13u
xmlnp outn ck_eval_b loadn vdda sg13_lv_pmos w=4u l=0.13u
xmrpn loadp ck_ref vcmo vssa sg13_lv_nmos w=1u l=0.13u
xmrpp loadp ck_ref_b vcmo vdda sg13_lv_pmos w=2u l=0.13u
xmrnn loadn ck_ref vcmo vssa sg13_lv_nmos w=1u l=0.13u
xmrnp loadn ck_ref_b vcmo vdda sg13_lv_pmos w=2u l=0.13u
xcloadp loadp vssa cap_cmim w=16.2u l=16.2u
xcloadn loadn vssa cap_cmim w=16.2u l=16.2u

* MEASUREMENTS
.csparam trel={trel}
.csparam tcm={tcm}
.save v(outp) v(outn) v(vcmo)
.tran 0.2n {tcm+2n}

.control
run
let vdiff = v(outp)-v(outn)
let vcm = (v(outp)+v(outn))/2-v(vcmo)
let t0 = trel+18e-9
* The common mode is read at the end of the 32nd cycle, during ck_eval with the comparator load on.
let t1 = tcm-21e-9
meas tran v0 find vdiff at=$&t0
meas tran cmerr find vcm at=$&t1
let v0_mv = v0*1e3
let cm_error_mv = abs(cmerr*1e3)
echo "cm_error_mv = $&cm_error_mv"
echo "v0_mv = $&v0_mv"
.endc
.end
