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
| refp, refn | input | threshold reference, 0.4 V differential, common mode near vdda / 2 |
| ibias | input | 10 uA bias current, sunk by the IP |
| clk | input | 25 MHz core clock, 50% duty cycle |
| rst_n | input | reset, active low, asserted asynchronously and released synchronously to a rising clk edge |
| start | input | calibration and then raw conversion |
| start_raw | input | raw conversion with the stored Ncal |
| tap_sel[4:0] | input | tap code, the sampling instant in steps of about 1 ns after the s0 edge |
| trim[3:0], base[2:0] | input | delay-line trim and base codes, set for the corner (table below) |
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
(benches/trim_codes.csv). The instants of every code at each corner are in benches/instants.csv.

<!-- trim: generated by tools/datasheet.py -->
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

<!-- rows: generated by tools/datasheet.py -->
<!-- end of rows -->

## Noise

ngspice has no periodic noise analysis and its devices are silent in transient, so the noise figures are estimates.
Each sample carries kT/C of the sampling and pedestal capacitors at the corner's temperature and the OTA's output
noise from .noise in the transfer state, integrated over the loop's bandwidth and referred to the input. Each
decision carries kT/C of the comparator's coupling capacitors. The StrongARM's own input-pair noise is not estimated.

<!-- noise: generated by tools/datasheet.py -->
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

Rows not met, and parts not built, are listed in signoff/pending, which CI prints.
