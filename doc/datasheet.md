# nowtap datasheet

nowtap measures the voltage of a substrate tap beside the analog blocks of a 1.2 V microcontroller on IHP SG13G2, at
one instant 0 to 31 ns after the rising edge of the 25 MHz core clock. It returns a pair of 10-bit codes, Ncal and
Nraw, from which the reading is

    reading = 1.28 V x (1/Nraw - 1/Ncal)

A 10 mV tap gives Nraw = 64 against Ncal = 128. Offsets, leakage, the pedestal and the first-order loss of finite OTA
gain add a constant to 1/N and cancel in the difference. `make read RAW=64 CAL=128` gives the reading from a code pair
and refuses a pair that carries no reading.

The channel integrates to a threshold. Every fourth clock a bottom-plate-sampled front end takes the tap against
tapref, and a fully differential switched-capacitor integrator (Cs = 5 units, Cf = 16 units of 50 fF a side) adds
that charge and a pedestal worth 10 mV of input. The controller counts integrator cycles until a StrongARM comparator
sees the output cross refp - refn (0.4 V). A calibration conversion with both inputs on tapref gives Ncal, and the raw
conversion gives Nraw.

```
 clk ─┬──────────────────────────────► nowtap_ctrl (SystemVerilog) ──► busy, done, frame, dout, overflow, cal
      │   sample_en xfer evaluate track int_reset cal sel[4:0] ◄──┘   ▲ comp_q
      ▼                                                               │
 phasegen ── strobe ──► delay_line (pre-delay, base[2:0], sel[4:0] stages, trim[3:0]) ── strobe_d ──► phasegen
      │ phi1e phi1 phi2                                   ck_ref ck_eval ck_cmp │
      ▼                                                                        ▼
 tap, tapref ──► integrator (front end, pedestal, folded-cascode OTA, SC CMFB, Cf, reset) ──► comparator ──► comp_q
 refp, refn ─────────────────────────────────────────────────────────────────────────────────┘
 ibias ──► bias ──► OTA bias, vcmi, vcmo, vcmc, delay-line current
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdda, vssa | supply | analog supply and ground, 1.08 to 1.32 V |
| tap | input | substrate tap to be measured |
| tapref | input | quiet reference, against which the tap is read |
| refp, refn | input | threshold reference, 0.4 V differential, common mode near vdda / 2. The pedestal divider between them, eight rppd units of 9.79 kohm at 27 C (the rppd check of tests/test_rppd_noise.py), is 78 kohm and draws about 5 uA. The reading scales with refp - refn at the pins, so drive each pin from a low impedance; the whole-channel benches drive each through 50 ohm (benches/rig.spice) |
| ibias | input | 10 uA bias current, sunk by the IP |
| clk | input | 25 MHz core clock, 50% duty cycle |
| rst_n | input | reset, active low, asserted asynchronously and released synchronously to a rising clk edge |
| start | input | calibration and then raw conversion |
| start_raw | input | raw conversion with the stored Ncal |
| tap_sel[4:0] | input | tap code, the sampling instant in steps of about 1 ns after the s0 edge |
| trim[3:0], base[2:0] | input | delay-line trim and base codes (Trim and base, below) |
| busy | output | high during the warm-up after reset and during a conversion |
| done | output | high from the end of the frame until the next request is taken |
| frame | output | high while the 20 bits of {Ncal, Nraw} go out on dout |
| dout | output | serial codes, MSB first, one bit a clock |
| overflow | output | the last conversion reached 1023 without a decision |
| cal | output | high during a calibration conversion, the request to hold the core quiet |

The controller's logic runs from the microcontroller's digital supply. Every controller output that reaches the
analog blocks comes from a flip-flop and is rebuffered at the analog edge. The controller has no reset synchronizer
of its own, so rst_n must come from the microcontroller's reset synchronizer on the same clock. start, start_raw and
tap_sel must also come from flip-flops on clk, because the flow times them with 12 ns of input delay.

## Operating conditions

| Quantity | Range |
|---|---|
| Supply vdda | 1.08 to 1.32 V |
| Temperature | -40 to 105 C |
| Clock | 25 MHz, 50% duty cycle |
| Bias current | 10 uA |
| Input, tap minus tapref | -5 to +100 mV |
| Threshold reference | 0.4 V differential |

The corners of sign-off are tt (1.2 V, 27 C), ss (1.08 V, 105 C), ss_cold (1.08 V, -40 C), ff (1.32 V, -40 C) and
ff_hot (1.32 V, 105 C), with the slow and fast kit models and the matching passive corners.

## Operation

After reset the controller runs the integrator phases with the integrator held in reset and busy high for 8
integrator cycles (1.28 us) while the CMFB settles, and takes no request until busy falls. A request is sampled on a
rising clock edge while busy is low, and tap_sel is latched on the same edge. A request while busy is high is
ignored and leaves the running conversion intact.

start runs 2 reset cycles and the calibration conversion with cal high, then 2 reset cycles and the raw conversion.
start_raw runs the raw conversion alone with the stored Ncal, for sweeps over the 32 codes. Before any calibration,
and after reset, the frame carries Ncal = 1023. A conversion that reaches 1023 ends there with overflow set, so done
always comes. After the conversion the controller shifts {Ncal, Nraw} out MSB first, one bit a clock. dout and frame
change after the rising clock edge, so they are read on the falling edge. done rises with the end of the frame and
busy falls with it.

| Input | Nraw (nominal) | Counting time, N x 160 ns |
|---|---|---|
| +100 mV | 12 | 1.9 us |
| +10 mV | 64 | 10.2 us |
| 0 V | 128 | 20.5 us |
| -5 mV | 256 | 41 us |
| below about -10 mV | overflow (1023) | 164 us |

Each conversion adds 2 to 3 reset cycles and one decision cycle, and the frame takes 0.8 us. A calibration and a raw
conversion at 10 mV together take about 33 us.

## Sampling instant

One integrator cycle is four clocks, s0 to s3 (160 ns). The aggressor, the core's switching, starts on the rising
edge of s0. phasegen launches a strobe on the falling clock edge in s3, 20 ns before s0, through a current-starved
delay line. The line's pre-delay and its base stages absorb the fixed delay of the gate and the muxes, so code 0
samples at the s0 edge and code k about k ns later. The instant is the falling edge of phi1e.

| Window | From the controller | On | Off |
|---|---|---|---|
| sample_en | rising-edge flip-flop | s3 rising edge | s0 rising edge |
| track | falling-edge flip-flop | s3 + 20 ns | s1 + 20 ns |
| xfer | rising-edge flip-flop | s0 rising edge | s3 rising edge |
| evaluate | falling-edge flip-flop | s2 + 20 ns | s3 + 20 ns |

phasegen ends phi1e at the strobe, phi1 0.5 ns later, and opens phi2 1 ns after phi1 falls. phi2 closes when evaluate
rises at s2 + 20 ns. The comparator decides from s3 to s3 + 20 ns, and the controller reads comp_q at the next s0
edge.

The instants are referred to the rising edge through a 50% clock, because the strobe leaves on the falling edge. A
duty-cycle error of the core clock moves every instant by 0.4 ns for each percent, so a 47/53 clock puts code 0 1.2 ns
off the edge.

### Trim and base

trim[3:0] sets the starving current so that one step is about 1 ns, and base[2:0] puts code 0 on the s0 edge. The
delay bench searches both at each corner, and the whole-channel benches run with the codes that it finds
(benches/trim_codes.csv). The instants of every code at each corner are in benches/instants.csv. The table below
gives the codes at the five sign-off corners only, and the IP does not find a part's own codes.

<!-- trim: generated by tools/datasheet.py from the clean-clone CI run of 703a2d3 -->
| Corner | trim | base | Step min (ns) | Step max (ns) | Mean step (ns) | Code 0 (ns) | Code 31 (ns) |
|---|---|---|---|---|---|---|---|
| tt | 6 | 3 | 0.950 | 1.088 | 0.991 | -0.158 | 30.567 |
| ss | 7 | 2 | 0.925 | 1.044 | 0.993 | -0.237 | 30.530 |
| ss_cold | 12 | 2 | 0.950 | 1.069 | 1.014 | -0.089 | 31.337 |
| ff | 5 | 4 | 0.953 | 1.039 | 0.986 | +0.034 | 30.605 |
| ff_hot | 4 | 5 | 0.964 | 1.059 | 0.989 | +0.256 | 30.910 |
<!-- end of trim -->

The trim and base codes must follow temperature. At ss the search chooses trim 7 at 105 C and trim 12 at -40 C,
21% apart in starving current. A part trimmed at one end of the range and used at the other samples code 0 about
2.5 ns from the s0 edge, five times further than the half step that the delay bench holds. Trimmed at 105 C and
used at -40 C, code 0 falls 2.59 ns after s0 with a mean step of 1.16 ns. Trimmed at -40 C and used at 105 C, it
falls 2.50 ns before s0 with a mean step of 0.87 ns. These figures come from two runs of the delay bench's search deck
with the trim fixed, made for the design review of the channel on the extracted core.

![Sampling instant against tap code](instants.png)

## Input range and resolution

The specified input range is -5 to +100 mV. Each cycle adds Cs/Cf x (Vin + 10 mV), so a tap below about -10 mV never
reaches the threshold and the conversion overflows at 1023 after 164 us. A ringing substrate overflows at its
negative points, and the wave bench counts those points. Above about 60 mV one code spans several mV (9.45 mV at
+100 mV), so one conversion per point cannot resolve a large waveform to 1 mV.

The picture below gives the model's reading minus the input, from least to greatest over start values spread across
one integrator step for the calibration and the raw conversion independently, with the parameters that the model
bench takes from the extracted core at the corner. The spread is the quantization of the two codes, so it grows with
the input, and one pair reads within 1 mV up to about 20 mV.

![Reading error against input](reading.png)

## Specification rows

Every row of the specification and every own row, with the figure of each corner or seed. Source says whether the
figure comes from the model, a schematic or the extracted integrator core.

<!-- rows: generated by tools/datasheet.py from the clean-clone CI run of 703a2d3 -->
| Row | Limit | Figure | Where | Source | Status |
|---|---|---|---|---|---|
| channel_count | at most 1 | 0 (every corner) | all five corners | transistors, extracted core, controller in Icarus | met |
| channel_clipping | at least 0.9 | 0.9983 (ff) to 1.001 (ss) | all five corners | transistors, extracted core, controller in Icarus | met |
| channel_code | 11 to 13 | 12 (every corner) | all five corners | transistors, extracted core, controller in Icarus | met |
| measure_typ | at most 1 mV | 0.07752 (tt) | tt | transistors, extracted core, controller in Icarus | met |
| supply_current | at most 0.6 mA | 0.257 (tt) | tt | transistors, extracted core, controller in Icarus | met |
| ota_gain | at least 66 dB | 70.46 (ss) to 85.51 (ff) | all five corners | transistors, extracted core | met |
| ota_stability | at least 60 deg | 61.26 (ff) to 67.86 (ss_cold) | all five corners | transistors, extracted core | met |
| cmfb_startup | at most 20 mV | 2.144 (ss) to 4.888 (ss_cold) | all five corners | transistors, extracted core | met |
| delay_trim_code | reported | 4 (ff_hot) to 12 (ss_cold) | all five corners | transistors, delay line and phasegen schematics | reported |
| delay_step_min | at least 0.85 ns | 0.9251 (ss) to 0.9638 (ff_hot) | all five corners | transistors, delay line and phasegen schematics | met |
| delay_step_max | at most 1.15 ns | 1.039 (ff) to 1.088 (tt) | all five corners | transistors, delay line and phasegen schematics | met |
| delay_monotonic | at least 1 | 1 (every corner) | all five corners | transistors, delay line and phasegen schematics | met |
| reading_10mv | at most 1 mV | 0.2302 (every corner) | all five corners | model, parameters from the extracted core | met |
| range_minus5mv | at most 1022 | 262 (ss_cold) to 265 (ff_hot) | all five corners | model, parameters from the extracted core | met |
| model_agreement | at most 2 mV | 0.007916 (ff_hot) to 1.066 (ss) | all five corners | model, parameters from the extracted core | met |
| mc_zero | at most 0.5 mV | 0.0503 (tt sample 14) to 0.1808 (tt sample 6) | tt, 20 seeds | model, parameters from extracted-core runs of each seed | met |
| mc_10mv | at most 1 mV | 0.1749 (tt sample 15) to 0.4668 (tt sample 7) | tt, 20 seeds | model, parameters from extracted-core runs of each seed | met |
| mc_raw_offset | reported | -1.906 (tt sample 14) to 2.084 (tt sample 4) | tt, 20 seeds | model, parameters from extracted-core runs of each seed | reported |
| zero_residual | at most 0.15 mV | 0.0503 (tt sample 14) to 0.1808 (tt sample 6) | tt, 20 seeds | model, parameters from extracted-core runs of each seed | not met (stretch) |
| reconstruction | at most 2 mV | 0.1329 (ff) to 0.2509 (ss) | all five corners | model, tap from the front end's schematic | met (stretch) |
| logic_bench | at most 0 | 0 (tt) | tt | RTL in Icarus | met |
| logic_reset | at most 0 | 0 (tt) | tt | RTL in Icarus | met |
| flow_slack | at least 0 ns | 0.1139 (tt) | tt | routed controller (OpenROAD) | met |
| flow_violations | at most 0 | 0 (tt) | tt | routed controller (OpenROAD) | met |
| delay_code0 | at most 0.5 | 0.0343 (ff) to 0.2584 (ff_hot) | all five corners | transistors, delay line and phasegen schematics | met |
| delay_table | at least 1 | 1 (every corner) | all five corners | transistors, delay line and phasegen schematics | met |
| delay_instants | at least 1 | 1 (every corner) | all five corners | transistors, delay line and phasegen schematics | met |
| channel_step | 0.95 to 1.05 | 0.9996 (ss) to 1.003 (ff) | all five corners | transistors, extracted core, controller in Icarus | met |
| channel_first_step | 0.9 to 1.1 | 0.9911 (ss) to 1.008 (ff_hot) | all five corners | transistors, extracted core, controller in Icarus | met |
| comparator_threshold | at most 2 mV | 0.0613 (ss) to 0.3116 (ff) | all five corners | transistors, comparator schematic | met |
| cmfb_warmup | at most 24 cycles | 1 (tt) to 2 (ss) | all five corners | transistors, extracted core | met |
| hold_sum_cm_drift | at most 20 mV | 0.01433 (ss_cold) to 8.562 (ff_hot) | all five corners | transistors, extracted core | met |
| hold_minus5_step | at least 0.5 | 0.9476 (ff_hot) to 0.9835 (tt) | all five corners | transistors, extracted core | met |
| core_gain (drawn core) | at least 66 dB | 70.46 (ss) to 85.51 (ff) | all five corners | transistors, extracted core | met |
<!-- end of rows -->

## Noise

ngspice has no periodic noise analysis and its devices are silent in transient, so the noise figures are estimates.
Each sample carries kT/C of the sampling and pedestal capacitors at the corner's temperature and the OTA's output
noise from .noise in the transfer state, integrated over the loop's bandwidth and referred to the input. Each
decision carries kT/C of the comparator's coupling capacitors. The StrongARM's own input-pair noise is not estimated.

<!-- noise: generated by tools/datasheet.py from the clean-clone CI run of 703a2d3 -->
| Corner | Per sample, input-referred (mV rms) | Per decision (mV rms) | 10 mV reading (mV rms) | Codes at 10 mV (Nraw, Ncal) |
|---|---|---|---|---|
| tt | 0.258 | 0.144 | 0.040 | 65, 129 |
| ss | 0.281 | 0.154 | 0.043 | 65, 129 |
| ss_cold | 0.218 | 0.121 | 0.034 | 65, 129 |
| ff | 0.241 | 0.134 | 0.037 | 65, 129 |
| ff_hot | 0.309 | 0.170 | 0.048 | 65, 129 |
<!-- end of noise -->

## OTA

The OTA is a PMOS-input folded cascode with both cascodes gain-boosted and a switched-capacitor CMFB, loaded by the
comparator. Its loop gain is measured with the phases held in the transfer state, from an operating point taken from
a settled transient.

![OTA loop gain](ota_loop.png)

## Aggressor reconstruction

benches/aggressor.sp drives the core's supply current through package and substrate values from the reference paper
"Substrate noise coupling: a pain for mixed-signal systems" into the tap, and the wave bench reconstructs the tap at
the 32 instants through the model. The picture comes from `make wave CORNER=ss`.

![Reconstruction at ss](wave_ss.png)

## Layout

The integrator core is drawn from kit PCells by layout/integrator.py and every bench simulates its extraction. It
measures 141.0 x 422.0 um.

![Integrator core](integrator_layout.png)

The controller is synthesized, placed and routed by the kit's stock OpenROAD flow (flow/), on a 140 x 140 um die
with a 100 x 100 um core. The flow repairs timing at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) corners of the
kit's standard cells with a 5% derate, and the rows flow_slack and flow_violations above come from its routed result.

![Routed controller](controller_layout.png)

## Open items

Every specification row above is met in the clean-clone CI run of 703a2d3 except the stretch goal zero_residual,
which reads 0.181 mV at its worst seed against 0.15 mV. At 0 V one code is 0.078 mV of reading, so a seed whose raw
and calibration code edges fall a code apart reads two codes. The delay bench's instants lie within 48 ps of a
four-strobe reference at reltol 1e-5 and a 10 ps step limit at tt. These items and the simulation budgets that are
not met are listed in signoff/pending, which CI prints.
