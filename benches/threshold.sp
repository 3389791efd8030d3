nowtap threshold: comparator decision threshold from a slow ramp of its input across refp - refn
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../spice/bias.spice
.include ../spice/comparator.spice

.param tcyc=160n tedge=150p tstart=320n ncycles=64
.param vstep=0.25m vlow=-8m

* SUPPLIES
vsup vdda_s 0 pwl(0 0 50n {vdd})
rsup vdda_s vdda 0.5
vss vssa 0 0
vdig vddd 0 pwl(0 0 50n {vdd})

* BIAS
iref vddd ibias pwl(0 0 50n 10u)
xbias vdda vssa ibias vbp vbpc vbnc vbn vcmi vcmo vcmc idl bias
xdac vdda vssa idl vddd 0 vddd 0 vbndl delay_dac

* REFERENCES
vrefp refp_s 0 pwl(0 0 50n {0.5*vdd+0.2})
rrefp refp_s refp 50
vrefn refn_s 0 pwl(0 0 50n {0.5*vdd-0.2})
rrefn refn_s refn 50

* INPUT RAMP
* The differential input climbs by vstep each cycle from 0.4 V + vlow, around the integrator's output
* common mode. 1 kOhm and 300 fF stand for the integrator output, which settles the kickback within the hold phase.
vinp inp_s 0 pwl(0 0 50n {0.5*vdd+0.2+vlow/2} {tstart} {0.5*vdd+0.2+vlow/2} {tstart+ncycles*tcyc} {0.5*vdd+0.2+(vlow+ncycles*vstep)/2})
vinn inn_s 0 pwl(0 0 50n {0.5*vdd-0.2-vlow/2} {tstart} {0.5*vdd-0.2-vlow/2} {tstart+ncycles*tcyc} {0.5*vdd-0.2-(vlow+ncycles*vstep)/2})
rinp inp_s inp 1k
rinn inn_s inn 1k
cinp inp 0 300f
cinn inn 0 300f

* CLOCKS
* As phasegen makes them: ck_eval from s2 + 20 ns to s3 + 20 ns, ck_ref its complement with 0.5 ns of gap,
* ck_cmp from s3 to s3 + 20 ns.
vev ev_s 0 pulse(0 {vdd} {tstart+100.5n} {tedge} {tedge} 39n {tcyc})
vref ref_s 0 pulse({vdd} 0 {tstart+100n} {tedge} {tedge} 40n {tcyc})
vcmp cmp_s 0 pulse(0 {vdd} {tstart+120n} {tedge} {tedge} 19.8n {tcyc})
xb1 ck_eval ev_s vddd vssa sg13g2_buf_2
xb2 ck_eval_b ck_eval vddd vssa sg13g2_inv_2
xb3 ck_ref ref_s vddd vssa sg13g2_buf_2
xb4 ck_ref_b ck_ref vddd vssa sg13g2_inv_2
xb5 ck_cmp cmp_s vddd vssa sg13g2_buf_2

* DEVICE UNDER TEST
xcomp vdda vssa inp inn refp refn vcmc ck_ref ck_ref_b ck_eval ck_eval_b ck_cmp q comparator
xbq q_o q vddd vssa sg13g2_buf_1
cq q_o 0 5f

.csparam tstart={tstart}
.csparam tcyc={tcyc}
.csparam ncycles={ncycles}
.tran 1n {tstart+ncycles*tcyc+20n}

.control
save v(q_o) v(inp) v(inn) v(refp) v(refn) v(vddd)
run
rusage all
let vd = v(inp) - v(inn)
let vr = v(refp) - v(refn)
meas tran vtop max v(vddd)
let half = vtop / 2

* FIRST DECISION ABOVE THE THRESHOLD
* q is read 10 ns after ck_cmp falls, and the input at the instant ck_cmp rises.
let first = -1
let low_before = 0
let cycle = 0
while cycle < ncycles
  let t_read = tstart + cycle * tcyc + 150n
  meas tran qlevel find v(q_o) at=$&t_read
  if qlevel > half
    if first < 0
      let first = cycle
    end
  else
    if first < 0
      let low_before = low_before + 1
    end
  end
  let cycle = cycle + 1
end
if first < 1
  echo "threshold: no low decision before the first high one (first = $&first), the ramp starts above the threshold"
  quit 1
end
let t_high = tstart + first * tcyc + 120n
let t_low = t_high - tcyc
meas tran vd_high find vd at=$&t_high
meas tran vd_low find vd at=$&t_low
meas tran vref find vr at=$&t_high
let threshold_signed_mv = 1000 * ((vd_high + vd_low) / 2 - vref)
let threshold_error_mv = abs(threshold_signed_mv)
print first low_before vref threshold_signed_mv threshold_error_mv
.endc
.end
