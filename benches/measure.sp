nowtap measure: start, calibration and raw conversions at +10 mV on the whole channel
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../spice/bias.spice
.include ../spice/integrator.spice
.include ../spice/comparator.spice
.include ../spice/delay_dac.spice
.include ../spice/delay_line.spice
.include ../spice/phasegen.spice
.include ../spice/nowtap_analog.spice
.include rig.spice

.param tap_volts=10m

* TRIM AND BASE CODES AT TT
.param trim_code=6 base_code=3

* STEP PACER WINDOW (rig.spice)
* Only the strobe's falling edge, from s0 + 14 ns to s0 + 19 ns, where this deck stopped at tt. The rising-edge
* window that the channel deck needs at ss added 9% to this run's time points at tt.
.model pacer_clock triangle(cntl_array=[0 0.0874 0.0875 0.11875 0.1188 1]
+ freq_array=[1e3 1e3 5e9 5e9 1e3 1e3] out_low=0 out_high=1 duty_cycle=0.5)

* SIMULATOR
* Trapezoidal integration with KLU is 1.36 times faster than gear on the whole channel at reltol 1e-4, with the
* same counts. The delay bench keeps gear.
.options method=trap klu

* The first start comes at the first clock that the controller accepts, when busy falls after the warm-up.
xstart start busy_o done_o vdda 0 sg13g2_nor2_1
vraw start_raw 0 0

* RUN LENGTH
* The stop time covers the warm-up and the largest codes the deck accepts, and the run ends early when done rises.
.param warm_cycles=8 ncal_max=192 nraw_max=96
.param cycle=160n
.param tstop={release + (warm_cycles + 2 + 3 + ncal_max + 3 + nraw_max + 2) * cycle + 22 * 40n}
.csparam tstop={tstop}
.tran 5n {tstop}

.control
save v(vdda_s) v(cal) v(frame_o) v(dout_o) v(done_o) v(overflow_o) vsup#branch
stop when v(done_o) > 0.6
run
rusage all

* CODES FROM DOUT
meas tran vtop max v(vdda_s)
let half = vtop / 2
meas tran t_start when v(cal)=$&half rise=1
meas tran t_frame when v(frame_o)=$&half rise=1
let codes = 0 * vector(20)
let missing = 0
let bit = 0
while bit < 20
  let t_bit = t_frame + 20n + 40n * bit
  let level = -1
  meas tran level find v(dout_o) at=$&t_bit
  if level < -0.5
    let missing = missing + 1
  end
  if level > half
    let codes[bit] = 1
  end
  let bit = bit + 1
end

* A bit that the run did not reach leaves level at -1, so no reading is printed from a cut frame. A low bit
* reads a few uV under ground, so the test is against -0.5 V.
if missing < 1
  let ncal = 0
  let nraw = 0
  let bit = 0
  while bit < 10
    let ncal = 2 * ncal + codes[bit]
    let nraw = 2 * nraw + codes[bit + 10]
    let bit = bit + 1
  end
  print ncal nraw

  * READING AND SUPPLY CURRENT
  let reading_mv = 1280 * (1 / nraw - 1 / ncal)
  let reading_error_mv = abs(reading_mv - 10)
  meas tran isup avg vsup#branch from=$&t_start to=$&t_frame
  let idd_ma = -1000 * isup
  meas tran overflow_v max v(overflow_o) from=$&t_start
  let overflow_flag = 0
  if overflow_v > half
    let overflow_flag = 1
  end
  print reading_mv reading_error_mv idd_ma overflow_flag
else
  echo "measure: $&missing bits of the frame are missing"
end
.endc
.end
