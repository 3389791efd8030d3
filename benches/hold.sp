nowtap hold: summing-node common mode over a zero-input calibration, and the -5 mV step near the threshold
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../spice/bias.spice
.include ../spice/integrator.spice
.include ../spice/comparator.spice
.include ../spice/delay_dac.spice

.param tcyc=160n tedge=150p tbase=2n
.param nzero=130 nup=11
.param trel={120n+3*tcyc} treset={trel+nzero*tcyc} trel2={treset+2*tcyc}
.param tup={trel2+100n} tdown={trel2+nup*tcyc+100n}

* The SC CMFB node and the floating plates have no DC path, and without rshunt the operating point at full
* supply failed at ss_cold.
.option rshunt=1e12

* On the schematic, trapezoidal integration alone ran the 24 us in 336 CPU s at tt against 436 with gear, with the
* drift 0.06 mV and the steps 0.0002 mV from the gear run.
.option method=trap

* Almost every time point sits on a phase edge, where the truncation error sets the step. Three times the default
* trtol, KLU and a 20 ns step limit take 30% of the Newton iterations away. On the extracted core the drift then reads
* within 0.10 mV of the gear run at tt, ss_cold and ff_hot and 0.96 mV off at ff, and the near-threshold step within
* 0.05 mV. trtol=40 saved another 10 to 22% but stopped with 'timestep too small' at ff with wcs passives at 105 C.
.option trtol=20 klu

* SUPPLIES
vsup vdda_s 0 {vdd}
rsup vdda_s vdda 0.5
vss vssa 0 0
vdig vddd 0 {vdd}
vtrim vtrim 0 {vdd}

* BIAS AND ITS LOADS
iref vddd ibias 10u
xbias vdda vssa ibias vbp vbpc vbnc vbn vcmi vcmo vcmc idl bias
xdac vdda vssa idl vtrim vssa vtrim vssa vbn_dl delay_dac
cw_vbn_dl vbn_dl vssa 50f

* INPUTS
* 0 V until the second reset, -5 mV for the first transfer after it, +100 mV for the next nup transfers and -5 mV
* again. The tap moves 60 ns after the sampling instant.
vtap tap_s 0 pwl(0 0 {trel2-20n} 0 {trel2-19n} -5m {tup} -5m {tup+1n} 100m {tdown} 100m {tdown+1n} -5m)
rtap tap_s tap 50
vtapref tapref_s 0 0
rtapref tapref_s tapref 50
vrefp refp_s 0 {0.5*vdd+0.2}
rrefp refp_s refp 50
vrefn refn_s 0 {0.5*vdd-0.2}
rrefn refn_s refn 50
vcal cal 0 0

* PHASES
* Slot s0 starts at every multiple of tcyc. Track opens at s3 + 20 ns, phi1e falls at s0 + tbase, phi1 0.5 ns
* later and phi2 1 ns after that, until s2 + 20 ns. ck_eval runs from s2 + 20 ns to s3 + 20 ns and ck_cmp from s3
* to s3 + 20 ns.
vp1e p1e_s 0 pulse(0 {vdd} 140n {tedge} {tedge} {20n+tbase} {tcyc})
vp1eb p1eb_s 0 pulse({vdd} 0 140n {tedge} {tedge} {20n+tbase} {tcyc})
vp1 p1_s 0 pulse(0 {vdd} 140n {tedge} {tedge} {20.5n+tbase} {tcyc})
vp1b p1b_s 0 pulse({vdd} 0 140n {tedge} {tedge} {20.5n+tbase} {tcyc})
vp2 p2_s 0 pulse(0 {vdd} {161.5n+tbase} {tedge} {tedge} {98.5n-tbase} {tcyc})
vp2b p2b_s 0 pulse({vdd} 0 {161.5n+tbase} {tedge} {tedge} {98.5n-tbase} {tcyc})
vev ev_s 0 pulse(0 {vdd} 101n {tedge} {tedge} 38.5n {tcyc})
vref ref_s 0 pulse({vdd} 0 100.5n {tedge} {tedge} 40n {tcyc})
vcmp cmp_s 0 pulse(0 {vdd} 120n {tedge} {tedge} 20n {tcyc})
vrst rst_s 0 pwl(0 {vdd} {trel} {vdd} {trel+tedge} 0 {treset} 0 {treset+tedge} {vdd} {trel2} {vdd} {trel2+tedge} 0)
vrstb rstb_s 0 pwl(0 0 {trel} 0 {trel+tedge} {vdd} {treset} {vdd} {treset+tedge} 0 {trel2} 0 {trel2+tedge} {vdd})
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
xb13 ck_cmp cmp_s vddd vssa sg13g2_buf_2

* DEVICE UNDER TEST
xint vdda vssa tap tapref cal int_reset int_reset_b phi1e phi1e_b phi1 phi1_b phi2 phi2_b refp refn vcmi vcmo vbp vbpc vbnc vbn outp outn integrator
xcmp vdda vssa outp outn refp refn vcmc ck_ref ck_ref_b ck_eval ck_eval_b ck_cmp q comparator

* MEASUREMENTS
.csparam trel={trel}
.csparam trel2={trel2}
.csparam tcyc_c={tcyc}
.csparam nzero_c={nzero}
.csparam nup_c={nup}
.save v(outp) v(outn) v(xint.sump) v(xint.sumn) v(vcmi)
.tran 2n {trel2+(nup+1)*tcyc+150n} 0 20n

.control
run
let vdiff = v(outp) - v(outn)
let sumcm = (v(xint.sump) + v(xint.sumn)) / 2 - v(vcmi)

* SUMMING-NODE COMMON MODE
* Read at the end of the first and the last transfer at 0 V.
let ta = trel + 139e-9
let tb = trel + (nzero_c - 1) * tcyc_c + 139e-9
meas tran cm_first find sumcm at=$&ta
meas tran cm_last find sumcm at=$&tb
meas tran cm_low min sumcm from=$&ta to=$&tb
meas tran cm_high max sumcm from=$&ta to=$&tb
let sum_cm_shift_mv = (cm_last - cm_first) * 1e3
let sum_cm_drift_mv = abs(sum_cm_shift_mv)
let sum_cm_start_mv = cm_first * 1e3
let sum_cm_span_mv = (cm_high - cm_low) * 1e3
echo "sum_cm_start_mv = $&sum_cm_start_mv"
echo "sum_cm_shift_mv = $&sum_cm_shift_mv"
echo "sum_cm_drift_mv = $&sum_cm_drift_mv"
echo "sum_cm_span_mv = $&sum_cm_span_mv"

* -5 MV STEPS
* The first step leaves the start value after the second release, the second follows nup transfers at +100 mV.
let t0 = trel2 + 38e-9
let t1 = trel2 + 139e-9
let t2 = trel2 + nup_c * tcyc_c + 139e-9
let t3 = trel2 + (nup_c + 1) * tcyc_c + 139e-9
meas tran out0 find vdiff at=$&t0
meas tran out1 find vdiff at=$&t1
meas tran out2 find vdiff at=$&t2
meas tran out3 find vdiff at=$&t3
let first_step_mv = (out1 - out0) * 1e3
let near_step_mv = (out3 - out2) * 1e3
let near_out_mv = out2 * 1e3
let minus5_step_ratio = near_step_mv / first_step_mv
echo "first_step_mv = $&first_step_mv"
echo "near_out_mv = $&near_out_mv"
echo "near_step_mv = $&near_step_mv"
echo "minus5_step_ratio = $&minus5_step_ratio"
rusage all
.endc
.end
