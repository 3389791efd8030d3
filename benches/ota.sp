nowtap ota: open-loop gain and settling of the integrator's loop in the transfer and hold phases
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../spice/bias.spice
.include ../spice/integrator.spice

.param tcyc=160n tedge=150p tbase=2n
.param nrel=10 trel={120n+nrel*tcyc}
.csparam nrel_c={nrel}

* SUPPLIES
vsup vdda_s 0 {vdd}
rsup vdda_s vdda 0.5
vss vssa 0 0
vdig vddd 0 {vdd}

* BIAS AND DELAY LINE LOAD
iref vddd ibias 10u
xbias vdda vssa ibias vbp vbpc vbnc vbn vcmi vcmo vcmc idl bias
xmdl idl idl vdda vdda sg13_lv_pmos w=4u l=1u

* INPUTS
vtap tap_s 0 100m
rtap tap_s tap 50
vtapref tapref_s 0 0
rtapref tapref_s tapref 50
vrefp refp_s 0 {0.46*vdd+0.2}
rrefp refp_s refp 50
vrefn refn_s 0 {0.46*vdd-0.2}
rrefn refn_s refn 50
vcal cal 0 0

* PHASES
* Track opens at s3 + 20 ns; phi1e falls at strobe_d (s0 + tbase), phi1 0.5 ns later, phi2 1 ns after that.
vp1e p1e_s 0 pulse(0 {vdd} 140n {tedge} {tedge} {20n+tbase} {tcyc})
vp1eb p1eb_s 0 pulse({vdd} 0 140n {tedge} {tedge} {20n+tbase} {tcyc})
vp1 p1_s 0 pulse(0 {vdd} 140n {tedge} {tedge} {20.5n+tbase} {tcyc})
vp1b p1b_s 0 pulse({vdd} 0 140n {tedge} {tedge} {20.5n+tbase} {tcyc})
vp2 p2_s 0 pulse(0 {vdd} {161.5n+tbase} {tedge} {tedge} {98.5n-tbase} {tcyc})
vp2b p2b_s 0 pulse({vdd} 0 {161.5n+tbase} {tedge} {tedge} {98.5n-tbase} {tcyc})
vev ev_s 0 pulse(0 {vdd} 101n {tedge} {tedge} 38.5n {tcyc})
vref ref_s 0 pulse({vdd} 0 100.5n {tedge} {tedge} 40n {tcyc})
vrst rst_s 0 pwl(0 {vdd} {trel} {vdd} {trel+tedge} 0)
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
xint vdda vssa tap tapref cal int_reset int_reset_b phi1e phi1e_b phi1 phi1_b phi2 phi2_b refp refn vcmi vcmo vbp vbpc vbnc vbn outp outn integrator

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
* The gain is the held differential output over the summing-node difference, between the first and the tenth
* transfer at +100 mV. The phase margin follows from the overshoot of the loop's own step response through the
* second-order relation, in the transfer phase (a charge packet) and in the hold phase (the comparator's load
* joining at ck_eval). It is an estimate of a linear margin from a large-signal transient.
.csparam trel={trel}
.csparam tcyc={tcyc}
.csparam tbase={tbase}
.save v(outp) v(outn) v(xint.sump) v(xint.sumn)
.tran 0.05n {trel+12*tcyc}

.control
run
let vdiff = v(outp) - v(outn)
let vsum = v(xint.sump) - v(xint.sumn)

* OPEN-LOOP GAIN
let ta = trel + 2*tcyc - 1e-9
let tb = trel + 10*tcyc - 1e-9
meas tran out_a find vdiff at=$&ta
meas tran out_b find vdiff at=$&tb
meas tran sum_a find vsum at=$&ta
meas tran sum_b find vsum at=$&tb
let dc_gain_db = 20 * log10(abs((out_b - out_a) / (sum_b - sum_a)))

* TRANSFER PHASE
let t2 = 161.5e-9 + tbase + (nrel_c + 4) * tcyc
let t2a = t2 - 0.5e-9
let t2z = t2 + 96e-9 - tbase
meas tran xfer_start find vdiff at=$&t2a
meas tran xfer_end find vdiff at=$&t2z
meas tran xfer_peak max vdiff from=$&t2 to=$&t2z
let overshoot_transfer = (xfer_peak - xfer_end) / (xfer_end - xfer_start)

* HOLD PHASE
let te = 101e-9 + (nrel_c + 5) * tcyc
let tea = te - 0.5e-9
let tez = te + 37e-9
let tep = te + 1e-9
meas tran hold_start find vdiff at=$&tea
meas tran hold_end find vdiff at=$&tez
meas tran hold_dip min vdiff from=$&te to=$&tez
meas tran hold_peak max vdiff from=$&tep to=$&tez
let overshoot_hold = (hold_peak - hold_end) / (hold_end - hold_dip)

* MARGIN FROM OVERSHOOT
let pm_transfer_deg = 0
let pm_hold_deg = 0
let index = 0
while index < 2
  let mp = overshoot_transfer
  if index eq 1
    let mp = overshoot_hold
  end
  if mp < 1e-4
    let mp = 1e-4
  end
  let zeta = -ln(mp) / sqrt(pi * pi + ln(mp) * ln(mp))
  let margin = 180 / pi * atan(2 * zeta / sqrt(sqrt(1 + 4 * zeta * zeta * zeta * zeta) - 2 * zeta * zeta))
  if index eq 0
    let pm_transfer_deg = margin
  else
    let pm_hold_deg = margin
  end
  let index = index + 1
end
let pm_deg = pm_transfer_deg
if pm_hold_deg < pm_deg
  let pm_deg = pm_hold_deg
end
print dc_gain_db overshoot_transfer overshoot_hold pm_transfer_deg pm_hold_deg pm_deg
.endc
.end
