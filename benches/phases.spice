* INTEGRATOR PHASES AT TAP CODE 0
* As phasegen makes them, from kit buffers on vddd. The first s0 edge is at 160 ns and every cycle is 160 ns:
* track from s3 + 20 ns, phi1e falls at s0 + tbase, phi1 0.5 ns later, phi2 1 ns after that until s2 + 20 ns,
* ck_eval to s3 + 20 ns with ck_ref its complement, ck_cmp from s3 to s3 + 20 ns.
.param tedge=150p tbase=2n
vp1e p1e_s 0 pulse(0 {vdd} 140n {tedge} {tedge} {20n+tbase} 160n)
vp1eb p1eb_s 0 pulse({vdd} 0 140n {tedge} {tedge} {20n+tbase} 160n)
vp1 p1_s 0 pulse(0 {vdd} 140n {tedge} {tedge} {20.5n+tbase} 160n)
vp1b p1b_s 0 pulse({vdd} 0 140n {tedge} {tedge} {20.5n+tbase} 160n)
vp2 p2_s 0 pulse(0 {vdd} {161.5n+tbase} {tedge} {tedge} {98.5n-tbase} 160n)
vp2b p2b_s 0 pulse({vdd} 0 {161.5n+tbase} {tedge} {tedge} {98.5n-tbase} 160n)
vev ev_s 0 pulse(0 {vdd} 100.5n {tedge} {tedge} 39n 160n)
vref ref_s 0 pulse({vdd} 0 100n {tedge} {tedge} 40n 160n)
vcmp cmp_s 0 pulse(0 {vdd} 120n {tedge} {tedge} 19.8n 160n)
xbp1e phi1e p1e_s vddd 0 sg13g2_buf_2
xbp1eb phi1e_b p1eb_s vddd 0 sg13g2_buf_2
xbp1 phi1 p1_s vddd 0 sg13g2_buf_2
xbp1b phi1_b p1b_s vddd 0 sg13g2_buf_2
xbp2 phi2 p2_s vddd 0 sg13g2_buf_2
xbp2b phi2_b p2b_s vddd 0 sg13g2_buf_2
xbev ck_eval ev_s vddd 0 sg13g2_buf_2
xbevb ck_eval_b ck_eval vddd 0 sg13g2_inv_2
xbref ck_ref ref_s vddd 0 sg13g2_buf_2
xbrefb ck_ref_b ck_ref vddd 0 sg13g2_inv_2
xbcmp ck_cmp cmp_s vddd 0 sg13g2_buf_2
