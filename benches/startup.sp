nowtap startup: supply ramp with int_reset asserted, CMFB settling and the start value at reset release
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../spice/bias.spice
.include ../spice/integrator.spice
.include ../spice/comparator.spice
.include ../spice/delay_dac.spice

.param tcyc=160n tedge=150p tbase=2n tramp=1u
.param nrel=24 trel={tramp+120n+nrel*tcyc} tcm={tramp+32*tcyc}

* Trapezoidal integration with KLU took 13 to 19% of the CPU time away at tt and ss_cold, with the common mode within
* 0.006 mV and the start value within 0.002 mV of the gear run. A 20 ns step limit saved less and moved both by up
* to 0.04 mV, so the 1 ns print step stays the limit.
.option method=trap klu

* SUPPLIES
* The common mode at cycle 32 depends a little on the ramp. At ss_cold a 1 us ramp reads it 0.4 mV above a 10 us
* one, and at tt both read the same.
vsup vdda_s 0 pwl(0 0 {tramp} {vdd})
rsup vdda_s vdda 0.5
vss vssa 0 0
vdig vddd 0 pwl(0 0 {tramp} {vdd})
vmbias vdda vdda_bias 0
vmint vdda vdda_int 0
vtrim vtrim 0 pwl(0 0 {tramp} {vdd})

* BIAS AND ITS LOADS
iref vddd ibias pwl(0 0 {tramp} 10u)
xbias vdda_bias vssa ibias vbp vbpc vbnc vbn vcmi vcmo vcmc idl bias
xdac vdda vssa idl vtrim vssa vtrim vssa vbn_dl delay_dac
cw_vbn_dl vbn_dl vssa 50f

* INPUTS
vtap tap_s 0 10m
rtap tap_s tap 50
vtapref tapref_s 0 0
rtapref tapref_s tapref 50
vrefp refp_s 0 pwl(0 0 {tramp} {0.5*vdd+0.2})
rrefp refp_s refp 50
vrefn refn_s 0 pwl(0 0 {tramp} {0.5*vdd-0.2})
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
vcmp cmp_s 0 pulse(0 {vdd} {tramp+120n} {tedge} {tedge} 20n {tcyc})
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
xb13 ck_cmp cmp_s vddd vssa sg13g2_buf_2

* DEVICE UNDER TEST
xint vdda_int vssa tap tapref cal int_reset int_reset_b phi1e phi1e_b phi1 phi1_b phi2 phi2_b refp refn vcmi vcmo vbp vbpc vbnc vbn outp outn integrator

* COMPARATOR LOAD
xcmp vdda vssa outp outn refp refn vcmc ck_ref ck_ref_b ck_eval ck_eval_b ck_cmp q comparator

* MEASUREMENTS
.csparam trel={trel}
.csparam nrel_c={nrel}
.csparam tcm={tcm}
.csparam tcyc_c={tcyc}
.save v(outp) v(outn) v(vcmo) v(xint.sump) v(xint.sumn)
.tran 1n {tcm+2n}

.control
run
let vdiff = v(outp) - v(outn)
let vcm = (v(outp) + v(outn)) / 2 - v(vcmo)

* START VALUE
* Read 38 ns after the release, when the comparator has fired and before the first transfer.
let t0 = trel + 38e-9
meas tran v0 find vdiff at=$&t0
let v0_mv = v0 * 1e3
echo "v0_mv = $&v0_mv"

* INPUT OFFSET
* The OTA's differential input while it holds the start value, positive where inp (sumn) sits above inn.
let vin_ota = v(xint.sumn) - v(xint.sump)
meas tran vos find vin_ota at=$&t0
let vos_mv = vos * 1e3
echo "vos_mv = $&vos_mv"

* COMMON MODE
* Read in every cycle in the hold phase with the comparator load on, 1 ns before the comparator fires at s3.
let ncyc = 32
let cm_cycle = vector(ncyc + 1) * 0
let k = 1
while k <= ncyc
  let tk = tcm - (ncyc - k) * tcyc_c - 41e-9
  meas tran cmk find vcm at=$&tk
  let cm_cycle[k] = cmk
  let k = k + 1
end
let cm_error_mv = abs(cm_cycle[ncyc]) * 1e3
echo "cm_error_mv = $&cm_error_mv"

* WARM-UP
* Cycles after the ramp until the common mode stays within 5 mV of its value at cycle 32, up to the last read
* before the release, which falls in cycle nrel + 1.
let nrel = nrel_c + 1
let warm_cycles = nrel + 1
let k = nrel
while k >= 1
  if abs(cm_cycle[k] - cm_cycle[ncyc]) < 5e-3
    let warm_cycles = k
    let k = k - 1
  else
    let k = 0
  end
end
echo "warm_cycles = $&warm_cycles"

* RELEASE STEP
* Largest common-mode move after the release, against the last cycle in reset.
let cm_release_mv = 0
let k = nrel + 1
while k <= ncyc
  if abs(cm_cycle[k] - cm_cycle[nrel]) * 1e3 > cm_release_mv
    let cm_release_mv = abs(cm_cycle[k] - cm_cycle[nrel]) * 1e3
  end
  let k = k + 1
end
echo "cm_release_mv = $&cm_release_mv"
print cm_cycle
rusage all
.endc
.end
