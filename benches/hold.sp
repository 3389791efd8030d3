nowtap hold: summing-node common mode over 130 cycles at 0 V, and the -5 mV step near the threshold
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../spice/bias.spice
.include ../spice/integrator.spice
.include ../spice/comparator.spice
.include ../spice/delay_dac.spice
.include phases.spice

* TIMELINE
* Cycle c starts at its s0 edge, (c + 1) x 160 ns into the run. After the warm-up the integrator takes three
* transfers at -5 mV from reset, is reset for two cycles, takes 130 transfers at 0 V, which bring its output to
* about 0.4 V, and then two more at -5 mV.
.param warm=24 nzero=130
.param rel1={(warm+1)*160n-40n} ret1={(warm+3)*160n+120n} rel2={(warm+5)*160n+120n}
.param tzero={(warm+4)*160n} tback={(warm+nzero+5)*160n+50n} tend={(warm+nzero+7)*160n+125n}

* SUPPLIES AND BIAS
vsup vdda_s 0 pwl(0 0 50n {vdd})
rsup vdda_s vdda 0.5
vdig vddd 0 pwl(0 0 50n {vdd})
iref vddd ibias pwl(0 0 50n 10u)
xbias vdda 0 ibias vbp vbpc vbnc vbn vcmi vcmo vcmc idl bias
xdac vdda 0 idl vddd 0 vddd 0 vbndl delay_dac

* INPUTS
vtap tap_s 0 pwl(0 -5m {tzero} -5m {tzero+150p} 0 {tback} 0 {tback+150p} -5m)
rtap tap_s tap 50
vtapref tapref_s 0 0
rtapref tapref_s tapref 50
vrefp refp_s 0 pwl(0 0 50n {0.46*vdd+0.2})
rrefp refp_s refp 50
vrefn refn_s 0 pwl(0 0 50n {0.46*vdd-0.2})
rrefn refn_s refn 50
vcal cal 0 0

* RESET
vrst rst_s 0 pwl(0 {vdd} {rel1} {vdd} {rel1+150p} 0 {ret1} 0 {ret1+150p} {vdd} {rel2} {vdd} {rel2+150p} 0)
xbrst int_reset rst_s vddd 0 sg13g2_buf_2
xbrstb int_reset_b int_reset vddd 0 sg13g2_inv_2

* INTEGRATOR AND ITS COMPARATOR
xint vdda 0 tap tapref cal int_reset int_reset_b phi1e phi1e_b phi1 phi1_b phi2 phi2_b refp refn vcmi vcmo
+ vbp vbpc vbnc vbn outp outn integrator
xcomp vdda 0 outp outn refp refn vcmc ck_ref ck_ref_b ck_eval ck_eval_b ck_cmp q comparator

.csparam warm={warm}
.csparam nzero={nzero}
.tran 1n {tend}

.control
save v(outp) v(outn) v(xint.sump) v(xint.sumn) v(vcmi)
run
rusage all
let vdiff = v(outp) - v(outn)
let vsumcm = (v(xint.sump) + v(xint.sumn)) / 2 - v(vcmi)

* Held values are read 5 ns ahead of the comparator clock, in the cycle of each transfer.
let t1 = (warm + 1) * 160n + 115n
let t2 = (warm + 2) * 160n + 115n
let t3 = (warm + 3) * 160n + 115n
meas tran first_a find vdiff at=$&t1
meas tran first_b find vdiff at=$&t2
meas tran first_c find vdiff at=$&t3
let first_step = (first_c - first_a) / 2

let tz1 = (warm + 7) * 160n + 115n
let tz2 = (warm + nzero + 5) * 160n + 115n
meas tran cm_start find vsumcm at=$&tz1
meas tran cm_end find vsumcm at=$&tz2
meas tran near_start find vdiff at=$&tz2
let tn2 = (warm + nzero + 7) * 160n + 115n
meas tran near_b find vdiff at=$&tn2
let near_step = (near_b - near_start) / 2

let sum_cm_drift_mv = abs(cm_end - cm_start) * 1000
let first_step_mv = first_step * 1000
let near_output_mv = near_start * 1000
let minus5_step_ratio = near_step / first_step
print first_step_mv near_output_mv sum_cm_drift_mv minus5_step_ratio
.endc
.end
