* SUPPLY, BIAS AND REFERENCES
* The supply ramps up from zero, so the operating point is trivial and the CMFB starts from where power-up leaves it.
vsup vdda_s 0 pwl(0 0 200n {vdd})
rsup vdda_s vdda 0.5
cdec vdda 0 100p
iib vdda_s ibias 10u
vrefp refp_s 0 {0.5*vdd + 0.2}
vrefn refn_s 0 {0.5*vdd - 0.2}
rrefp refp_s refp 50
rrefn refn_s refn 50

* TAP AGAINST A QUIET REFERENCE
vtap tap_s 0 {tap_volts}
vtapref tapref_s 0 0
rtap tap_s tap 50
rtapref tapref_s tapref 50

* CORE CLOCK AND RESET
* Reset is released on a falling clock edge, 200 ns after the supply has reached vdd.
.param release=400n
vclk clk_s 0 pulse(0 {vdd} 20n 100p 100p 19.9n 40n)
rclk clk_s clk 50
vrst rst_s 0 pwl(0 0 {release} 0 {release+0.2n} {vdd})
rrst rst_s rst_n 50

* TAP CODE 0
vsel4 tap_sel4 0 0
vsel3 tap_sel3 0 0
vsel2 tap_sel2 0 0
vsel1 tap_sel1 0 0
vsel0 tap_sel0 0 0

* TRIM AND BASE CODES
* The deck sets trim_code and base_code from the corner's row of trim_codes.csv.
vtrim3 trim3 0 {vdd*(floor(trim_code/8)-2*floor(trim_code/16))}
vtrim2 trim2 0 {vdd*(floor(trim_code/4)-2*floor(trim_code/8))}
vtrim1 trim1 0 {vdd*(floor(trim_code/2)-2*floor(trim_code/4))}
vtrim0 trim0 0 {vdd*(trim_code-2*floor(trim_code/2))}
vbase2 base2 0 {vdd*(floor(base_code/4)-2*floor(base_code/8))}
vbase1 base1 0 {vdd*(floor(base_code/2)-2*floor(base_code/4))}
vbase0 base0 0 {vdd*(base_code-2*floor(base_code/2))}

* STEP PACER
* Without a step limit the channel deck stopped with 'timestep too small' as the strobe left the base stages, at ss
* on its rising edge (up to 1.4 ns before s0) and at ff on its falling edge (17 ns after s0), and the measure deck at
* tt 18 ns after s0. A 100 ps limit on the whole channel run cost 1.3 to 1.8 times the CPU time, so a triangle source
* puts a temporary breakpoint every 200 ps in short windows of each cycle only. The s0 edges fall at
* release + 20 ns + k * 160 ns, and pacer_phase is the fraction of the cycle since the last one. Temporary breakpoints,
* unlike those of a PWL source, do not cut the next step to a tenth. The origin is a parameter because ngspice expands
* a brace expression in a B source without brackets. Each deck gives the windows in its model pacer_clock: the
* channel deck, which runs at every corner, from s0 - 2 ns to s0 + 0.5 ns and from s0 + 14 ns to s0 + 19 ns, and the
* measure deck, which runs at tt only, in the second window alone.
.param pacer_origin={release + 20n}
bphase pacer_phase 0 v = (time - pacer_origin) / 160n - floor((time - pacer_origin) / 160n)
apacer pacer_phase pacer pacer_clock
rpacer pacer 0 1meg

* CHANNEL
xdut vdda 0 tap tapref refp refn ibias clk trim0 trim1 trim2 trim3 base0 base1 base2
+ sel0 sel1 sel2 sel3 sel4 sample_en xfer evaluate track int_reset cal comp_q nowtap_analog

* CONTROLLER
* Bridge delays: 20 ps input threshold, 200 ps clock to output (a kit flip-flop at tt), 100 ps output edges.
aadc [clk rst_n start start_raw tap_sel4 tap_sel3 tap_sel2 tap_sel1 tap_sel0 comp_q]
+ [d_clk d_rst_n d_start d_start_raw d_sel4 d_sel3 d_sel2 d_sel1 d_sel0 d_comp_q] to_logic
actrl [d_clk d_rst_n d_start d_start_raw d_sel4 d_sel3 d_sel2 d_sel1 d_sel0 d_comp_q]
+ [o_sel4 o_sel3 o_sel2 o_sel1 o_sel0 o_sample_en o_xfer o_evaluate o_track o_int_reset o_cal o_busy o_done o_frame
+ o_dout o_overflow] controller
adac [o_sel4 o_sel3 o_sel2 o_sel1 o_sel0 o_sample_en o_xfer o_evaluate o_track o_int_reset o_cal o_busy o_done
+ o_frame o_dout o_overflow]
+ [sel4 sel3 sel2 sel1 sel0 sample_en xfer evaluate track int_reset cal busy done frame dout overflow] to_analog
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/nowtap_ctrl.vvp"] delay=200p
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

* OUTPUT PINS
xbbusy busy_o busy vdda 0 sg13g2_buf_1
xbdone done_o done vdda 0 sg13g2_buf_1
xbframe frame_o frame vdda 0 sg13g2_buf_1
xbdout dout_o dout vdda 0 sg13g2_buf_1
xbovf overflow_o overflow vdda 0 sg13g2_buf_1
cbusy busy_o 0 5f
cdone done_o 0 5f
cframe frame_o 0 5f
cdout dout_o 0 5f
covf overflow_o 0 5f

