nowtap ota: DC gain and loop margins of the integrator around its settled transient
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../spice/bias.spice
.include ../spice/integrator.spice
.include ../spice/comparator.spice
.include ../spice/delay_dac.spice

.param tcyc=160n tedge=150p tbase=2n
.param nrel=3 trel={120n+nrel*tcyc} nswing=4
.option rshunt=1e12

* SUPPLIES
vsup vdda_s 0 {vdd}
rsup vdda_s vdda 0.5
vss vssa 0 0
vdig vddd 0 {vdd}
vmbias vdda vdda_bias 0
vmint vdda vdda_int 0
vtrim vtrim 0 {vdd}

* BIAS AND ITS LOADS
iref vddd ibias 10u
xbias vdda_bias vssa ibias vbp vbpc vbnc vbn vcmi vcmo vcmc idl bias
xdac vdda vssa idl vtrim vssa vtrim vssa vbn_dl delay_dac
cw_vbn_dl vbn_dl vssa 50f

* INPUTS
* 310 mV about 0 V brings the output to 0.4 V in four transfers and leaves the summing nodes' common mode.
vtap tap_s 0 155m
rtap tap_s tap 50
vtapref tapref_s 0 -155m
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
xb13 ck_cmp cmp_s vddd vssa sg13g2_buf_2

* DEVICE UNDER TEST
xint vdda_int vssa tap tapref cal int_reset int_reset_b phi1e phi1e_b phi1 phi1_b phi2 phi2_b refp refn vcmi vcmo vbp vbpc vbnc vbn outp outn integrator
xcmp vdda vssa outp outn refp refn vcmc ck_ref ck_ref_b ck_eval ck_eval_b ck_cmp q comparator

* AC COPY
* A second channel front, assembled from the integrator's own sub-blocks so that probes can break its loops. It
* has its own supply, bias and inputs, all at 0 V in the transient. The AC runs hold its phases, power it and
* take its operating point from the transient through the servos.
vsup_a vdda_a 0 0
vdig_a vddd_a 0 0
iref_a vddd_a ibias_a 0
xbias_a vdda_a vssa ibias_a vbp_a vbpc_a vbnc_a vbn_a vcmi_a vcmo_a vcmc_a idl_a bias
xdac_a vdda_a vssa idl_a vddd_a vssa vddd_a vssa vbn_dl_a delay_dac
cw_vbn_dl_a vbn_dl_a vssa 50f
vtap_a tap_a 0 0 ac 0
vtapref_a tapref_a 0 0
vrefp_a refp_a 0 0
vrefn_a refn_a 0 0
vphi1e_a phi1e_a 0 0
vphi1e_b_a phi1e_b_a 0 0
vphi1_a phi1_a 0 0
vphi1_b_a phi1_b_a 0 0
vphi2_a phi2_a 0 0
vphi2_b_a phi2_b_a 0 0
vev_a ck_eval_a 0 0
vevb_a ck_eval_b_a 0 0
vref_a ck_ref_a 0 0
vrefb_a ck_ref_b_a 0 0
vrst_a int_reset_a 0 0
vrstb_a int_reset_b_a 0 0
xfront_a vdda_a vssa tap_a tapref_a vssa phi1e_a phi1e_b_a phi1_a phi1_b_a phi2_a phi2_b_a refp_a refn_a vcmi_a sump_a sumn_a frontend
xcore_a vdda_a vssa sumn_a sump_a otap_a otan_a vbp_a vbnc_a vbn_a cmfb_g_a vref_a foldp_a foldn_a srcp_a srcn_a gncp_a gncn_a gpcp_a gpcn_a ota_core
xbnp_a vdda_a vssa foldp_a vbnc_a gncp_b_a vbp_a ota_boost_n
xbnn_a vdda_a vssa foldn_a vbnc_a gncn_a vbp_a ota_boost_n
xbpp_a vdda_a vssa srcp_a vbpc_a gpcp_b_a vbn_a ota_boost_p
xbpn_a vdda_a vssa srcn_a vbpc_a gpcn_a vbn_a ota_boost_p
xcmfb_a vdda_a vssa outp_a outn_a cmfb_a vref_a vcmo_a phi1_a phi1_b_a phi2_a phi2_b_a int_reset_a int_reset_b_a ota_cmfb
xfb_a vdda_a vssa sump_a sumn_a outp_a outn_a vcmi_a int_reset_a int_reset_b_a integrator_feedback
xcmp_a vdda_a vssa outp_a outn_a refp_a refn_a vcmc_a ck_ref_a ck_ref_b_a ck_eval_a ck_eval_b_a vssa q_a comparator

* PROBES
* A series source with its + side toward the loop and a shunt current into the driving side: outputs
* (differential and common mode), CMFB gate, and one booster of each kind.
vprbp outp_a otap_a dc 0 ac 0
iprbp 0 otap_a dc 0 ac 0
vprbn outn_a otan_a dc 0 ac 0
iprbn 0 otan_a dc 0 ac 0
vprbc cmfb_g_a cmfb_a dc 0 ac 0
iprbc 0 cmfb_a dc 0 ac 0
vprbbn gncp_a gncp_b_a dc 0 ac 0
iprbbn 0 gncp_b_a dc 0 ac 0
vprbbp gpcp_a gpcp_b_a dc 0 ac 0
iprbbp 0 gpcp_b_a dc 0 ac 0

* SERVOS
* Inductors of 1e12 H hold the summing nodes, the outputs and the CMFB node at the values of the transient in the
* operating point and leave them free above a fraction of a hertz.
vtsp tsp 0 0 ac 0
vtsn tsn 0 0 ac 0
vtop top 0 0
vton ton 0 0
vtcf tcf 0 0
lsvp tsp sump_a 1e12
lsvn tsn sumn_a 1e12
lsvop top outp_a 1e12
lsvon ton outn_a 1e12
lsvc tcf cmfb_a 1e12

* MEASUREMENTS
.csparam trel={trel}
.csparam tcyc={tcyc}
.csparam nswing={nswing}
.csparam vdd_c={vdd}
.save v(vcmo) v(outp) v(outn) v(xint.sump) v(xint.sumn) v(xint.xota.cmfb) i(vmint) i(vmbias)
.save v(otap_a) v(otan_a) v(outp_a) v(outn_a) v(sump_a) v(sumn_a) v(cmfb_a) v(cmfb_g_a)
.save v(gncp_a) v(gncp_b_a) v(gpcp_a) v(gpcp_b_a) i(vprbp) i(vprbn) i(vprbc) i(vprbbn) i(vprbbp)
.tran 0.5n {trel+(nswing-1)*tcyc+200n}

.control
run

* SNAPSHOTS
let vdiff = v(outp) - v(outn)
let vcm = (v(outp) + v(outn)) / 2
* Near zero before the first transfer, then at 0.4 V at the end of the fourth transfer and in its hold phase,
* 1 ns before the comparator fires.
let t_z = trel + 38e-9
let t_x = trel + (nswing - 1) * tcyc + 139e-9
let t_h = trel + (nswing - 1) * tcyc + 158e-9
meas tran out_z find vdiff at=$&t_z
meas tran cm_z find vcm at=$&t_z
meas tran outp_z find v(outp) at=$&t_z
meas tran outn_z find v(outn) at=$&t_z
meas tran sump_z find v(xint.sump) at=$&t_z
meas tran sumn_z find v(xint.sumn) at=$&t_z
meas tran cmfb_z find v(xint.xota.cmfb) at=$&t_z
meas tran out_x find vdiff at=$&t_x
meas tran cm_x find vcm at=$&t_x
meas tran outp_x find v(outp) at=$&t_x
meas tran outn_x find v(outn) at=$&t_x
meas tran sump_x find v(xint.sump) at=$&t_x
meas tran sumn_x find v(xint.sumn) at=$&t_x
meas tran cmfb_x find v(xint.xota.cmfb) at=$&t_x
meas tran out_h find vdiff at=$&t_h
meas tran cm_h find vcm at=$&t_h
meas tran outp_h find v(outp) at=$&t_h
meas tran outn_h find v(outn) at=$&t_h
meas tran sump_h find v(xint.sump) at=$&t_h
meas tran sumn_h find v(xint.sumn) at=$&t_h
meas tran cmfb_h find v(xint.xota.cmfb) at=$&t_h
set outp_z = "$&outp_z"
set outn_z = "$&outn_z"
set sump_z = "$&sump_z"
set sumn_z = "$&sumn_z"
set cmfb_z = "$&cmfb_z"
set outp_x = "$&outp_x"
set outn_x = "$&outn_x"
set sump_x = "$&sump_x"
set sumn_x = "$&sumn_x"
set cmfb_x = "$&cmfb_x"
set outp_h = "$&outp_h"
set outn_h = "$&outn_h"
set sump_h = "$&sump_h"
set sumn_h = "$&sumn_h"
set cmfb_h = "$&cmfb_h"
set vdd_s = "$&vdd_c"

let tsa = trel + 20e-9
let tsb = trel + (nswing - 1) * tcyc + 20e-9
meas tran idd_int avg i(vmint) from=$&tsa to=$&tsb
meas tran idd_bias avg i(vmbias) from=$&tsa to=$&tsb
let idd_ota_ua = idd_int * 1e6
let idd_bias_ua = idd_bias * 1e6
echo "idd_ota_ua = $&idd_ota_ua"
echo "idd_bias_ua = $&idd_bias_ua"
print out_z out_x out_h cm_x cm_h sump_x sumn_x sump_h sumn_h cmfb_x cmfb_h

* AC COPY ON
alter vsup_a dc = $vdd_s
alter vdig_a dc = $vdd_s
alter iref_a dc = 10u
alter vtapref_a dc = -155m
alter vtap_a dc = 155m
let vrp = $vdd_s / 2 + 0.2
let vrn = $vdd_s / 2 - 0.2
alter vrefp_a dc = $&vrp
alter vrefn_a dc = $&vrn
alter vphi1e_b_a dc = $vdd_s
alter vphi1_b_a dc = $vdd_s
alter vrstb_a dc = $vdd_s

set pm_min = 1000
set pm_ok = 1

* OPERATING POINT: near zero, transfer state
alter vtsp dc = $sump_z
alter vtsn dc = $sumn_z
alter vtop dc = $outp_z
alter vton dc = $outn_z
alter vtcf dc = $cmfb_z
alter vphi2_a dc = $vdd_s
alter vphi2_b_a dc = 0
alter vev_a dc = 0
alter vevb_a dc = $vdd_s
alter vref_a dc = $vdd_s
alter vrefb_a dc = 0

* GAIN
alter @vtsp[acmag] = 0.5
alter @vtsn[acmag] = 0.5
alter @vtsn[acphase] = 180
ac dec 20 1 10g
let gain_zero_db = db((v(otap_a) - v(otan_a)) / (v(sumn_a) - v(sump_a)))[0]
set gain_zero_s = "$&gain_zero_db"

* OPERATING POINT: 0.4 V, transfer state
alter vtsp dc = $sump_x
alter vtsn dc = $sumn_x
alter vtop dc = $outp_x
alter vton dc = $outn_x
alter vtcf dc = $cmfb_x
alter vphi2_a dc = $vdd_s
alter vphi2_b_a dc = 0
alter vev_a dc = 0
alter vevb_a dc = $vdd_s
alter vref_a dc = $vdd_s
alter vrefb_a dc = 0

ac dec 20 1 10g
let gain_swing_db = db((v(otap_a) - v(otan_a)) / (v(sumn_a) - v(sump_a)))[0]
let gain_zero_db = $gain_zero_s
alter @vtsp[acmag] = 0
alter @vtsn[acmag] = 0
alter @vtsn[acphase] = 0
echo "gain_zero_db = $&gain_zero_db"
echo "gain_swing_db = $&gain_swing_db"
let dc_gain_db = gain_zero_db
if gain_swing_db < dc_gain_db
  let dc_gain_db = gain_swing_db
end
echo "dc_gain_db = $&dc_gain_db"

* differential loop, xfer state
alter @vprbp[acmag] = 0.5
alter @vprbn[acmag] = 0.5
alter @vprbn[acphase] = 180
ac dec 20 1 10g
let tv = -(v(otap_a) - v(otan_a)) / (v(outp_a) - v(outn_a))
set vrun = $curplot
alter @vprbp[acmag] = 0
alter @vprbn[acmag] = 0
alter @vprbn[acphase] = 0
alter @iprbp[acmag] = 0.5
alter @iprbn[acmag] = 0.5
alter @iprbn[acphase] = 180
ac dec 20 1 10g
alter @iprbp[acmag] = 0
alter @iprbn[acmag] = 0
alter @iprbn[acphase] = 0
let ti = ((0.5 + i(vprbp)) - (-0.5 + i(vprbn))) / (-(i(vprbp) - i(vprbn)))
let tl = ({$vrun}.tv * ti - 1) / ({$vrun}.tv + ti + 2)
let tmag = abs(tl)
let tph = cph(tl) * 180 / pi
let fr = real(frequency)
let pm = -1
let ugf = 0
let k = 0
let kmax = length(tmag) - 1
while k < kmax
  if pm < 0 & fr[k] > 1e3 & tmag[k] >= 1 & tmag[k+1] < 1
    let x = ln(tmag[k]) / (ln(tmag[k]) - ln(tmag[k+1]))
    let phc = tph[k] + x * (tph[k+1] - tph[k])
    let phc = phc - 360 * floor((phc + 180) / 360)
    let pm = 180 + phc
    let ugf = fr[k] * exp(x * ln(fr[k+1] / fr[k]))
  end
  let k = k + 1
end
if pm < 0
  echo "no crossover in the dm loop, xfer state"
  set pm_ok = 0
else
  let ugf_mhz = ugf / 1e6
  echo "pm_dm_xfer_deg = $&pm"
  echo "ugf_dm_xfer_mhz = $&ugf_mhz"
  if pm < $pm_min
    set pm_min = "$&pm"
  end
end

* CM loop, xfer state
alter @vprbp[acmag] = 0.5
alter @vprbn[acmag] = 0.5
ac dec 20 1 10g
let tv = -(v(otap_a) + v(otan_a)) / (v(outp_a) + v(outn_a))
set vrun = $curplot
alter @vprbp[acmag] = 0
alter @vprbn[acmag] = 0
alter @iprbp[acmag] = 0.5
alter @iprbn[acmag] = 0.5
ac dec 20 1 10g
alter @iprbp[acmag] = 0
alter @iprbn[acmag] = 0
let ti = ((0.5 + i(vprbp)) + (0.5 + i(vprbn))) / (-(i(vprbp) + i(vprbn)))
let tl = ({$vrun}.tv * ti - 1) / ({$vrun}.tv + ti + 2)
let tmag = abs(tl)
let tph = cph(tl) * 180 / pi
let fr = real(frequency)
let pm = -1
let ugf = 0
let k = 0
let kmax = length(tmag) - 1
while k < kmax
  if pm < 0 & fr[k] > 1e3 & tmag[k] >= 1 & tmag[k+1] < 1
    let x = ln(tmag[k]) / (ln(tmag[k]) - ln(tmag[k+1]))
    let phc = tph[k] + x * (tph[k+1] - tph[k])
    let phc = phc - 360 * floor((phc + 180) / 360)
    let pm = 180 + phc
    let ugf = fr[k] * exp(x * ln(fr[k+1] / fr[k]))
  end
  let k = k + 1
end
if pm < 0
  echo "no crossover in the cm loop, xfer state"
  set pm_ok = 0
else
  let ugf_mhz = ugf / 1e6
  echo "pm_cm_xfer_deg = $&pm"
  echo "ugf_cm_xfer_mhz = $&ugf_mhz"
  if pm < $pm_min
    set pm_min = "$&pm"
  end
end

* CMFB loop, xfer state
alter @vprbc[acmag] = 1
ac dec 20 1 10g
let tv = -v(cmfb_a) / v(cmfb_g_a)
set vrun = $curplot
alter @vprbc[acmag] = 0
alter @iprbc[acmag] = 1
ac dec 20 1 10g
alter @iprbc[acmag] = 0
let ti = (1 + i(vprbc)) / (-i(vprbc))
let tl = ({$vrun}.tv * ti - 1) / ({$vrun}.tv + ti + 2)
let tmag = abs(tl)
let tph = cph(tl) * 180 / pi
let fr = real(frequency)
let pm = -1
let ugf = 0
let k = 0
let kmax = length(tmag) - 1
while k < kmax
  if pm < 0 & fr[k] > 1e3 & tmag[k] >= 1 & tmag[k+1] < 1
    let x = ln(tmag[k]) / (ln(tmag[k]) - ln(tmag[k+1]))
    let phc = tph[k] + x * (tph[k+1] - tph[k])
    let phc = phc - 360 * floor((phc + 180) / 360)
    let pm = 180 + phc
    let ugf = fr[k] * exp(x * ln(fr[k+1] / fr[k]))
  end
  let k = k + 1
end
if pm < 0
  echo "no crossover in the cmfb loop, xfer state"
  set pm_ok = 0
else
  let ugf_mhz = ugf / 1e6
  echo "pm_cmfb_xfer_deg = $&pm"
  echo "ugf_cmfb_xfer_mhz = $&ugf_mhz"
  if pm < $pm_min
    set pm_min = "$&pm"
  end
end

* BN loop, xfer state
alter @vprbbn[acmag] = 1
ac dec 20 1 10g
let tv = -v(gncp_b_a) / v(gncp_a)
set vrun = $curplot
alter @vprbbn[acmag] = 0
alter @iprbbn[acmag] = 1
ac dec 20 1 10g
alter @iprbbn[acmag] = 0
let ti = (1 + i(vprbbn)) / (-i(vprbbn))
let tl = ({$vrun}.tv * ti - 1) / ({$vrun}.tv + ti + 2)
let tmag = abs(tl)
let tph = cph(tl) * 180 / pi
let fr = real(frequency)
let pm = -1
let ugf = 0
let k = 0
let kmax = length(tmag) - 1
while k < kmax
  if pm < 0 & fr[k] > 1e3 & tmag[k] >= 1 & tmag[k+1] < 1
    let x = ln(tmag[k]) / (ln(tmag[k]) - ln(tmag[k+1]))
    let phc = tph[k] + x * (tph[k+1] - tph[k])
    let phc = phc - 360 * floor((phc + 180) / 360)
    let pm = 180 + phc
    let ugf = fr[k] * exp(x * ln(fr[k+1] / fr[k]))
  end
  let k = k + 1
end
if pm < 0
  echo "no crossover in the bn loop, xfer state"
  set pm_ok = 0
else
  let ugf_mhz = ugf / 1e6
  echo "pm_bn_xfer_deg = $&pm"
  echo "ugf_bn_xfer_mhz = $&ugf_mhz"
  if pm < $pm_min
    set pm_min = "$&pm"
  end
end

* BP loop, xfer state
alter @vprbbp[acmag] = 1
ac dec 20 1 10g
let tv = -v(gpcp_b_a) / v(gpcp_a)
set vrun = $curplot
alter @vprbbp[acmag] = 0
alter @iprbbp[acmag] = 1
ac dec 20 1 10g
alter @iprbbp[acmag] = 0
let ti = (1 + i(vprbbp)) / (-i(vprbbp))
let tl = ({$vrun}.tv * ti - 1) / ({$vrun}.tv + ti + 2)
let tmag = abs(tl)
let tph = cph(tl) * 180 / pi
let fr = real(frequency)
let pm = -1
let ugf = 0
let k = 0
let kmax = length(tmag) - 1
while k < kmax
  if pm < 0 & fr[k] > 1e3 & tmag[k] >= 1 & tmag[k+1] < 1
    let x = ln(tmag[k]) / (ln(tmag[k]) - ln(tmag[k+1]))
    let phc = tph[k] + x * (tph[k+1] - tph[k])
    let phc = phc - 360 * floor((phc + 180) / 360)
    let pm = 180 + phc
    let ugf = fr[k] * exp(x * ln(fr[k+1] / fr[k]))
  end
  let k = k + 1
end
if pm < 0
  echo "no crossover in the bp loop, xfer state"
  set pm_ok = 0
else
  let ugf_mhz = ugf / 1e6
  echo "pm_bp_xfer_deg = $&pm"
  echo "ugf_bp_xfer_mhz = $&ugf_mhz"
  if pm < $pm_min
    set pm_min = "$&pm"
  end
end

* In the hold state both plates of the sampling and refresh capacitors and the comparator's top plates float, and
* at ff the operating point failed with 1e12 Ohm of rshunt.
option rshunt = 1e9

* OPERATING POINT: 0.4 V, hold state
alter vtsp dc = $sump_h
alter vtsn dc = $sumn_h
alter vtop dc = $outp_h
alter vton dc = $outn_h
alter vtcf dc = $cmfb_h
alter vphi2_a dc = 0
alter vphi2_b_a dc = $vdd_s
alter vev_a dc = $vdd_s
alter vevb_a dc = 0
alter vref_a dc = 0
alter vrefb_a dc = $vdd_s

* differential loop, hold state
alter @vprbp[acmag] = 0.5
alter @vprbn[acmag] = 0.5
alter @vprbn[acphase] = 180
ac dec 20 1 10g
let tv = -(v(otap_a) - v(otan_a)) / (v(outp_a) - v(outn_a))
set vrun = $curplot
alter @vprbp[acmag] = 0
alter @vprbn[acmag] = 0
alter @vprbn[acphase] = 0
alter @iprbp[acmag] = 0.5
alter @iprbn[acmag] = 0.5
alter @iprbn[acphase] = 180
ac dec 20 1 10g
alter @iprbp[acmag] = 0
alter @iprbn[acmag] = 0
alter @iprbn[acphase] = 0
let ti = ((0.5 + i(vprbp)) - (-0.5 + i(vprbn))) / (-(i(vprbp) - i(vprbn)))
let tl = ({$vrun}.tv * ti - 1) / ({$vrun}.tv + ti + 2)
let tmag = abs(tl)
let tph = cph(tl) * 180 / pi
let fr = real(frequency)
let pm = -1
let ugf = 0
let k = 0
let kmax = length(tmag) - 1
while k < kmax
  if pm < 0 & fr[k] > 1e3 & tmag[k] >= 1 & tmag[k+1] < 1
    let x = ln(tmag[k]) / (ln(tmag[k]) - ln(tmag[k+1]))
    let phc = tph[k] + x * (tph[k+1] - tph[k])
    let phc = phc - 360 * floor((phc + 180) / 360)
    let pm = 180 + phc
    let ugf = fr[k] * exp(x * ln(fr[k+1] / fr[k]))
  end
  let k = k + 1
end
if pm < 0
  echo "no crossover in the dm loop, hold state"
  set pm_ok = 0
else
  let ugf_mhz = ugf / 1e6
  echo "pm_dm_hold_deg = $&pm"
  echo "ugf_dm_hold_mhz = $&ugf_mhz"
  if pm < $pm_min
    set pm_min = "$&pm"
  end
end

* CM loop, hold state
alter @vprbp[acmag] = 0.5
alter @vprbn[acmag] = 0.5
ac dec 20 1 10g
let tv = -(v(otap_a) + v(otan_a)) / (v(outp_a) + v(outn_a))
set vrun = $curplot
alter @vprbp[acmag] = 0
alter @vprbn[acmag] = 0
alter @iprbp[acmag] = 0.5
alter @iprbn[acmag] = 0.5
ac dec 20 1 10g
alter @iprbp[acmag] = 0
alter @iprbn[acmag] = 0
let ti = ((0.5 + i(vprbp)) + (0.5 + i(vprbn))) / (-(i(vprbp) + i(vprbn)))
let tl = ({$vrun}.tv * ti - 1) / ({$vrun}.tv + ti + 2)
let tmag = abs(tl)
let tph = cph(tl) * 180 / pi
let fr = real(frequency)
let pm = -1
let ugf = 0
let k = 0
let kmax = length(tmag) - 1
while k < kmax
  if pm < 0 & fr[k] > 1e3 & tmag[k] >= 1 & tmag[k+1] < 1
    let x = ln(tmag[k]) / (ln(tmag[k]) - ln(tmag[k+1]))
    let phc = tph[k] + x * (tph[k+1] - tph[k])
    let phc = phc - 360 * floor((phc + 180) / 360)
    let pm = 180 + phc
    let ugf = fr[k] * exp(x * ln(fr[k+1] / fr[k]))
  end
  let k = k + 1
end
if pm < 0
  echo "no crossover in the cm loop, hold state"
  set pm_ok = 0
else
  let ugf_mhz = ugf / 1e6
  echo "pm_cm_hold_deg = $&pm"
  echo "ugf_cm_hold_mhz = $&ugf_mhz"
  if pm < $pm_min
    set pm_min = "$&pm"
  end
end

* CMFB loop, hold state
alter @vprbc[acmag] = 1
ac dec 20 1 10g
let tv = -v(cmfb_a) / v(cmfb_g_a)
set vrun = $curplot
alter @vprbc[acmag] = 0
alter @iprbc[acmag] = 1
ac dec 20 1 10g
alter @iprbc[acmag] = 0
let ti = (1 + i(vprbc)) / (-i(vprbc))
let tl = ({$vrun}.tv * ti - 1) / ({$vrun}.tv + ti + 2)
let tmag = abs(tl)
let tph = cph(tl) * 180 / pi
let fr = real(frequency)
let pm = -1
let ugf = 0
let k = 0
let kmax = length(tmag) - 1
while k < kmax
  if pm < 0 & fr[k] > 1e3 & tmag[k] >= 1 & tmag[k+1] < 1
    let x = ln(tmag[k]) / (ln(tmag[k]) - ln(tmag[k+1]))
    let phc = tph[k] + x * (tph[k+1] - tph[k])
    let phc = phc - 360 * floor((phc + 180) / 360)
    let pm = 180 + phc
    let ugf = fr[k] * exp(x * ln(fr[k+1] / fr[k]))
  end
  let k = k + 1
end
if pm < 0
  echo "no crossover in the cmfb loop, hold state"
  set pm_ok = 0
else
  let ugf_mhz = ugf / 1e6
  echo "pm_cmfb_hold_deg = $&pm"
  echo "ugf_cmfb_hold_mhz = $&ugf_mhz"
  if pm < $pm_min
    set pm_min = "$&pm"
  end
end

* BN loop, hold state
alter @vprbbn[acmag] = 1
ac dec 20 1 10g
let tv = -v(gncp_b_a) / v(gncp_a)
set vrun = $curplot
alter @vprbbn[acmag] = 0
alter @iprbbn[acmag] = 1
ac dec 20 1 10g
alter @iprbbn[acmag] = 0
let ti = (1 + i(vprbbn)) / (-i(vprbbn))
let tl = ({$vrun}.tv * ti - 1) / ({$vrun}.tv + ti + 2)
let tmag = abs(tl)
let tph = cph(tl) * 180 / pi
let fr = real(frequency)
let pm = -1
let ugf = 0
let k = 0
let kmax = length(tmag) - 1
while k < kmax
  if pm < 0 & fr[k] > 1e3 & tmag[k] >= 1 & tmag[k+1] < 1
    let x = ln(tmag[k]) / (ln(tmag[k]) - ln(tmag[k+1]))
    let phc = tph[k] + x * (tph[k+1] - tph[k])
    let phc = phc - 360 * floor((phc + 180) / 360)
    let pm = 180 + phc
    let ugf = fr[k] * exp(x * ln(fr[k+1] / fr[k]))
  end
  let k = k + 1
end
if pm < 0
  echo "no crossover in the bn loop, hold state"
  set pm_ok = 0
else
  let ugf_mhz = ugf / 1e6
  echo "pm_bn_hold_deg = $&pm"
  echo "ugf_bn_hold_mhz = $&ugf_mhz"
  if pm < $pm_min
    set pm_min = "$&pm"
  end
end

* BP loop, hold state
alter @vprbbp[acmag] = 1
ac dec 20 1 10g
let tv = -v(gpcp_b_a) / v(gpcp_a)
set vrun = $curplot
alter @vprbbp[acmag] = 0
alter @iprbbp[acmag] = 1
ac dec 20 1 10g
alter @iprbbp[acmag] = 0
let ti = (1 + i(vprbbp)) / (-i(vprbbp))
let tl = ({$vrun}.tv * ti - 1) / ({$vrun}.tv + ti + 2)
let tmag = abs(tl)
let tph = cph(tl) * 180 / pi
let fr = real(frequency)
let pm = -1
let ugf = 0
let k = 0
let kmax = length(tmag) - 1
while k < kmax
  if pm < 0 & fr[k] > 1e3 & tmag[k] >= 1 & tmag[k+1] < 1
    let x = ln(tmag[k]) / (ln(tmag[k]) - ln(tmag[k+1]))
    let phc = tph[k] + x * (tph[k+1] - tph[k])
    let phc = phc - 360 * floor((phc + 180) / 360)
    let pm = 180 + phc
    let ugf = fr[k] * exp(x * ln(fr[k+1] / fr[k]))
  end
  let k = k + 1
end
if pm < 0
  echo "no crossover in the bp loop, hold state"
  set pm_ok = 0
else
  let ugf_mhz = ugf / 1e6
  echo "pm_bp_hold_deg = $&pm"
  echo "ugf_bp_hold_mhz = $&ugf_mhz"
  if pm < $pm_min
    set pm_min = "$&pm"
  end
end

* WORST MARGIN
if $pm_ok > 0
  echo "pm_deg = $pm_min"
end
rusage all
.endc
.end
