# nowtap

nowtap is a substrate-noise monitor IP for a 1.2 V microcontroller on IHP SG13G2. It samples a substrate tap beside the
analog blocks at a chosen instant, 0 to 31 ns after the 25 MHz core clock edge, and returns a calibrated reading, so that a
chip team can see how much core switching reaches its converters. The datasheet is doc/datasheet.md.

The channel integrates to a threshold. Every fourth core clock a bottom-plate-sampled front end takes the tap against a
quiet reference, and a fully differential switched-capacitor integrator adds that charge and a pedestal worth 10 mV. The
controller counts integrator cycles until a StrongARM comparator sees the output cross 0.4 V differential. A calibration
conversion with the inputs shorted gives Ncal, the raw conversion gives Nraw, and the reading is
1.28 V x (1/Nraw - 1/Ncal). A 10 mV input gives Nraw = 64 against Ncal = 128. A start_raw request reuses the
stored Ncal, and before any calibration it sends Ncal = 1023, the overflow code, which the code reader (`make read`) refuses like a garbled or zero
code. After reset the controller runs the phases with the integrator held for 8 cycles while the CMFB, preset to its
replica reference, settles.

The sampling instant is the falling edge of phi1e, set by a strobe that leaves on the falling clock edge 20 ns ahead of
s0 and runs through a current-starved delay line. The line has a pre-delay of three coarse taps (each the fine tap
with inverters 5.5 times wider), three base stages (1, 2 and 4 taps) that put code 0 on the s0 edge, and five line
stages (1 to 16 taps) selected by the tap code. A stage whose bit is clear holds its chain, so only the taps in use
switch. trim[3:0] sets the starving current so that a tap is 1 ns at each corner. benches/trim_codes.csv holds the trim
and base that the delay bench's search chooses at each corner, and benches/instants.csv the 32 sampling instants that
those codes give, which the wave bench reads.

```
 clk ─┬──────────────────────────────► nowtap_ctrl (SystemVerilog) ──► busy, done, frame, dout, overflow
      │   sample_en xfer evaluate track int_reset cal sel[4:0] ◄──┘   ▲ comp_q
      ▼                                                               │
 phasegen ── strobe ──► delay_line (pre-delay, base[2:0], sel[4:0] stages, trim[3:0]) ── strobe_d ──► phasegen
      │ phi1e phi1 phi2                                   ck_ref ck_eval ck_cmp │
      ▼                                                                        ▼
 tap, tapref ──► integrator (front end, pedestal, folded-cascode OTA, SC CMFB, Cf, reset) ──► comparator ──► comp_q
 refp, refn ─────────────────────────────────────────────────────────────────────────────────┘
 ibias ──► bias ──► OTA bias, vcmi, vcmo, vcmc, delay-line current
```

## Integrator core layout

The integrator core (front end, OTA with its boosters and CMFB, the capacitor arrays and the reset switches) is drawn by
layout/integrator.py from kit PCells and its own wires, and every bench simulates its Magic extraction (capacitance
only). The 5 + 1 + 16 units of each side (Cs, pedestal and Cf) share one common-centroid array of 6 x 8 with a ring of
dummies, the input pair is interdigitated (ABBA | BAAB), the current sinks form a common-centroid checkerboard, and the
negative half of every row mirrors the positive half about a central trunk spine with vssa shields.

![Integrator core layout](doc/integrator_layout.png)

| Item | Figure (checks and extraction of the drawn core, CI run of 3213bf2) |
|---|---|
| Size | 141.0 x 422.0 um (59,497 um2) |
| DRC | no violation in the kit's KLayout decks |
| LVS | 167 devices and 23 ports match |
| Wiring capacitance | 2,048 fF in all |
| Extracted devices | 233 MOS (one a finger), 8 rppd, 91 cap_cmim of which 36 are dummies |

## Controller

rtl/nowtap_ctrl.sv sequences the conversions, counts the cycles and shifts the codes out. Every window that reaches
phasegen comes straight from a flip-flop, so a routed decode cannot glitch a phase. sample_en and xfer are rising-edge
flip-flops and evaluate and track falling-edge ones, phasegen ends phi2 when evaluate rises, and track closes at
s1 + 20 ns, after the latest strobe. doc/datasheet.md gives the windows, the pins and the request protocol.

The logic bench (benches/logic.py) runs two Icarus testbenches. benches/logic/controller_tb.sv puts the controller
around the model. Its integrator counts a transfer each time evaluate ends phi2 after a sample, and its comparator
decides at the s3 edge from the model's integrator output after that many transfers, at the model's threshold. The
bench writes the model's outputs and counts at 0, +10, +100, +60, -5, -8 and -20 mV for a channel near the typical
one, and checks 24 cases: the calibration and raw counts at each input against the model's, overflow at 1023 with
done at -20 mV and with comp_q held low, comp_q held high, a request in the warm-up and one while busy (the running
conversion and sel unchanged), start_raw before any calibration (Ncal = 1023) and after a tap-code change (the stored
Ncal, with no calibration run), reset in the middle of a conversion, the 20-bit frame and its end, the four windows at
the eight half clocks of a cycle, track never opening while xfer is high, and int_reset released on an s3 edge after
two whole cycles. benches/logic/reset_tb.sv holds rst_n low with every input unknown and counts each output bit that
is unknown during reset or in the 200 clocks after its release. The planted fault calibrate_on_any_request takes cal
from either request, and the controller bench fails six cases under it.

flow/run.py takes the controller through the kit's stock OpenROAD flow for ihp-sg13g2 (flow/config.mk,
flow/constraint.sdc at 25 MHz with a 5% derate, repair at the slow and fast corners), then times the routed design
in one OpenROAD session per corner with the flow's extracted parasitics and counts the router's DRC violations, the
antenna violations and the unrouted nets. A report that is missing or cannot be read fails the bench.

![Routed controller](doc/controller_layout.png)

doc/controller_layout.png was drawn by flow/draw.py from the flow bench of the CI run of 703a2d3.

## Results

The figures below come from the clean-clone `.ci/run` of 703a2d3 (empty HOME), where every bench simulated the
extracted integrator core and the other blocks as schematics, with the controller in the loop through ngspice's
d_cosim on Icarus. It ended with SIGNOFF PASS for the channel and for the integrator core, with all four planted
faults caught. The stretch row zero_residual is printed as unmet (signoff/pending). tools/datasheet.py writes this
table and the datasheet's from that run's folders (`make datasheet`), so the two agree.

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

The channel's prediction is the model's count at +100 mV with the parameters that the corner's netlist gives: the
sampling, pedestal and feedback capacitors and the parasitics of the summing nodes, found by the nets that they join
and valued at the corner by a small AC deck of the kit's cap_cmim, and the pedestal divider. The channel bench does
not characterise the OTA's gain, the offset or the comparator's threshold, which the model bench shows to move the
count at +100 mV by far less than a step. The mc figures come from the same conversion equations fed with each seed's
integrator steps, start values, OTA gain and comparator threshold from transistor runs of the extracted core, each
reading at its worst over start values spread across one integrator step. The OTA draws 167 uA (ss_cold) to 184 uA
(ff_hot) in the ota bench of the run of 3213bf2, against its 200 uA budget.

### Model

The model (model/) is the conversion of integrate-to-threshold written out as its equations, one module a concern:
the capacitors found by net (capacitors.py), the pedestal divider (pedestal.py), the charge balance of a transfer
(step.py), finite gain as a step loss and an output leak each transfer (gain.py), the settling of a two-pole loop over
the 65 ns transfer window of tap code 31 (settling.py), the count and the reading over the start-value phase
(conversion.py), the noise (noise.py) and the assembly of one corner's channel (parameters.py). The model bench
(benches/model_bench.py) takes every parameter from its own block decks at the corner: the OTA's gain, unity-gain
frequency and phase margin from the ota bench's transfer-state AC loop gain, the start value and the input offset
from an integrator run at 0 V (a calibration segment and a zero-input segment of four transfers each, with the real
comparator as load), the threshold error from a slow ramp of the comparator, and the capacitors from the netlist.
The reference for model_agreement is a third segment of the same deck, 16 transfers at 10 mV after its own reset,
whose outputs feed nothing but the comparison.

The noise figures are estimates, because ngspice has no periodic noise analysis. Each sample carries kT/C of the
sampling and pedestal capacitors at the corner's temperature and the OTA's output noise from .noise in the transfer
state, integrated over the loop's bandwidth and referred to the input, and each decision carries kT/C of the
comparator's coupling capacitors. The StrongARM's own input-pair noise is not estimated. A check deck
(tests/test_rppd_noise.py, run in every CI) found that the kit's rppd gives the thermal noise of its resistance in
.noise (12.74 nV/sqrt(Hz) for 9.79 kohm at 27 C). The table comes from the model bench in the CI run of 703a2d3, with
the model's parameters and the reference taken from the extracted integrator core.

<!-- noise: generated by tools/datasheet.py from the clean-clone CI run of 703a2d3 -->
| Corner | Per sample, input-referred (mV rms) | Per decision (mV rms) | 10 mV reading (mV rms) | Codes at 10 mV (Nraw, Ncal) |
|---|---|---|---|---|
| tt | 0.258 | 0.144 | 0.040 | 65, 129 |
| ss | 0.281 | 0.154 | 0.043 | 65, 129 |
| ss_cold | 0.218 | 0.121 | 0.034 | 65, 129 |
| ff | 0.241 | 0.134 | 0.037 | 65, 129 |
| ff_hot | 0.309 | 0.170 | 0.048 | 65, 129 |
<!-- end of noise -->

The model and the transistors differ most at ss (1.07 mV), where the zero-input segment's start value reads 1.12 mV
against 0.29 to 0.40 mV at the other corners. The model uses that start value for the reference segment too, so a
start value that differs from one reset to the next shows up here. Its cause was not isolated. At ss_cold the
calibration segment, which follows a warm-up of four cycles, starts at -0.48 mV against +0.40 mV for the zero-input
segment, and the mc bench has the same order of segments.

### Aggressor waveform

benches/aggressor.sp drives the core's supply current as triangular pulses (1 ns rise, 3 ns fall) on every rising
clock edge through the package inductance and resistance of the core's supply and ground and the on-chip decoupling,
into a lumped substrate RC network from the core's ground ties to the tap, which the front end's schematic loads in
its track phase. The switched charge follows equation 1 of "Substrate noise coupling: a pain for mixed-signal systems"
(Section 2) with an activity of 0.15, and the package resonance lies at 56 MHz by its equation 2 (Section 4), beside
the 55 MHz of the paper's test chip. The substrate's resistivity (18 ohm cm) is the paper's, and the core and package
values are chosen and give their reasons in the deck. The waveform is what the network gives. It swings the tap from
-7.3 to +9.0 mV at tt and -8.1 to +10.0 mV at ff in the CI run of 703a2d3, so no point of this bench overflows.

The wave bench (benches/wave.py) takes each code's sampling instant at the corner from benches/instants.csv, which the
delay bench writes and checks in every run, reads the tap across Cs at that instant, converts each point through the
model with a fixed-seed start value, and reads it back. The tap is sampled through the front end's schematic, and the
model's capacitors come from the extracted core. In the CI run of 703a2d3 the reconstruction error was 0.13 (ff) to
0.25 mV (ss) rms, most of it the tap's change across the sampling network. The
charge injection when phi1e opens is not modelled.

![Reconstruction of the aggressor waveform at ss](doc/wave_ss.png)

doc/wave_ss.png and doc/wave_tt.png were drawn by tools/plot_wave.py from `make wave` runs of the tree of b1c2d8a,
which regenerated benches/instants.csv on the changed phasegen, and `make wave CORNER=ss` on a fresh clone of c913ee2
redrew doc/wave_ss.png unchanged.

The trim search chose the codes of benches/trim_codes.csv again in the CI run of 703a2d3 (delay bench, schematic
line and phasegen):

<!-- trim: generated by tools/datasheet.py from the clean-clone CI run of 703a2d3 -->
| Corner | trim | base | Step min (ns) | Step max (ns) | Mean step (ns) | Code 0 (ns) | Code 31 (ns) |
|---|---|---|---|---|---|---|---|
| tt | 6 | 3 | 0.950 | 1.088 | 0.991 | -0.158 | 30.567 |
| ss | 7 | 2 | 0.925 | 1.044 | 0.993 | -0.237 | 30.530 |
| ss_cold | 12 | 2 | 0.950 | 1.069 | 1.014 | -0.089 | 31.337 |
| ff | 5 | 4 | 0.953 | 1.039 | 0.986 | +0.034 | 30.605 |
| ff_hot | 4 | 5 | 0.964 | 1.059 | 0.989 | +0.256 | 30.910 |
<!-- end of trim -->

### Crossings

`make crossings` ran the ota, startup, hold and threshold benches on the extracted core of 3f3c9f3 (outside CI), with
the passives at the other extreme from the transistors, at 1.08 V and both ends of the temperature range. Every row
that those benches feed was met. The hold deck of that commit (trtol=40) stopped with 'timestep too small' at the ff,
wcs, 105 C crossing, so its figures there come from the same deck at trtol=20, the setting that the bench now has.

| Crossing | dc_gain_db | pm_deg | cm_error_mv | warm_cycles | sum_cm_drift_mv | minus5_step_ratio | threshold_error_mv |
|---|---|---|---|---|---|---|---|
| ss devices, bcs passives, -40 C | 82.9 | 66.5 | 3.75 | 1 | 1.14 | 0.979 | 0.062 |
| ss devices, bcs passives, 105 C | 70.5 | 66.0 | 2.10 | 1 | 3.14 | 0.954 | 0.061 |
| ff devices, wcs passives, -40 C | 82.8 | 66.0 | 1.89 | 1 | 2.59 | 0.992 | 0.188 |
| ff devices, wcs passives, 105 C | 70.1 | 67.1 | 1.69 | 1 | 5.30 (trtol=20) | 0.961 (trtol=20) | 0.061 |

Rows that are not met, and every part that is not built yet, are listed in signoff/pending, which CI prints.

## Commands

The main job, the whole channel at typical on a +100 mV conversion:

    make typ

The tests, as CI runs them (`.ci/run` installs the Python packages and then calls this):

    make test

`make test` builds the controller for d_cosim from source, runs the pytest tests of the bench measurements and the
model, then `signoff run` whole on each configuration in signoff/ (signoff/nowtap.toml for the channel, and beside it
signoff/nowtap_core.toml for the integrator core, whose log is printed after the channel's), and prints
signoff/pending. `.ci/run` prints the wall and CPU time of `make test` on its last line.

Other targets:

| Target | What it does |
|---|---|
| `make corners` | the channel, block, model and wave benches at every corner, without signing off |
| `make read RAW=64 CAL=128` | the reading in mV from a code pair; a garbled, negative, fractional, zero, overflowed (1023) or out-of-range (1024 and above) code, or a pair with no calibration (Ncal 0 or 1023), gives a message, a non-zero exit and no reading |
| `make wave CORNER=ss` | the wave bench at one corner (tt by default) and its picture, doc/wave_CORNER.png |
| `make mc SEEDS=20` | the mismatch bench at typical with fixed seeds |
| `make crossings` | the ota, startup, hold and threshold benches with passives and transistors at opposite extremes, at 1.08 V and both ends of the temperature range (benches/crossings.toml) |
| `make logic` | the controller's self-checking testbench and reset test in Icarus |
| `make flow` | the controller through the stock OpenROAD flow, timed at the slow and fast corners; redraw its picture with `KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r flow/draw.py` |
| `make datasheet SIGNOFF_BUILD=... RUN="..."` | the generated tables of the datasheet and this README, and the datasheet's curves, from a whole run's folders |
| `make layout` | draws the integrator core into build/layout/integrator.gds with the kit's KLayout PCells |
| `make png` | redraws doc/integrator_layout.png |

On a fresh clone of 703a2d3, alone on the machine, `make corners` exited 0 in 1,353 s of wall time with its 23 rows
met on the schematic at every corner (`signoff sim` judges the schematic, not the extracted core).

## Sign-off

The project needs `signoff`, the sign-off command installed on the build machines (`signoff help`). It judges every row
of signoff/nowtap.limits.toml, an exact copy of the locked specification rows, over the corners and the benches that
signoff/nowtap.toml names, and signoff/nowtap_core.toml holds the drawn integrator core to its own locked row
(signoff/nowtap_core.limits.toml). Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that
all that failed is on the pending list. The planted faults are [[fault]] entries in the configurations, with their
patches in tests/faults/: latch_half_width (one latch NMOS at half width, caught by comparator_threshold),
sampling_unit_missing (a sampling unit left out of each side in the schematic and the array, caught by
reading_10mv, which read 2.14 mV at tt in a signoff sim run of the patched tree), calibrate_on_any_request (cal
taken from start_raw too, caught by logic_bench, with six failed cases in a signoff sim run of the patched tree)
and tap_via_missing (the n-taps' vias left out of the core's layout, caught by LVS).

## Run times

The whole-channel decks (channel and measure), the startup and hold decks and the integrator decks of the mc and
model benches run trapezoidal integration with KLU at reltol 1e-4, and the delay, ota, threshold and aggressor decks
keep gear at reltol 1e-4. The rig ramps the supply in 200 ns and releases reset at 400 ns, and the controller warms up
for 8 integrator cycles, where the startup bench needs 2 at worst. Each whole-channel deck stops once the frame has
gone out. The whole-channel decks cap their step with a temporary breakpoint every 200 ps where the strobe leaves
the base stages, because without a cap the channel deck stopped with 'timestep too small' at ss and ff and the
measure deck at tt (doc/failures.md): the channel deck, which runs at every corner, from s0 - 2 ns to s0 + 0.5 ns and
from s0 + 14 ns to s0 + 19 ns, and the measure deck, which runs at tt only, from s0 + 14 ns to s0 + 19 ns alone. The
extraction holds one transistor a finger (233 in the integrator against 84 instances in its schematic), and every transistor is evaluated at every Newton iteration. CPU times are
ngspice's (`rusage all`, or the children's CPU time in a command bench) from the clean-clone CI runs, with up to ten
runs sharing the machine's eight cores, where the core's configuration ran beside the channel's. In the run of
c913ee2 three delay bench runs outside CI shared the machine for its first seven minutes, and a fresh clone's
`make wave` and two-seed `make mc` for ten minutes later on, so its CPU times are inflated by that load. The run of
703a2d3 had the machine to itself. Its channel deck made exactly the time points of the runs of b1c2d8a and c913ee2.

| Run | Options | Simulated | CPU time, CI run of c913ee2 | CPU time, CI run of 703a2d3 | Budget |
|---|---|---|---|---|---|
| measure bench at tt | trap, KLU, 200 ps breakpoints in the strobe's falling-edge window (both windows in c913ee2) | 34.4 us, to the end of the frame | 5,836 s (170 s a us), 260,871 points | 5,188 s (151 s a us), 239,763 points | 45 minutes, not met |
| channel bench, each corner | trap, KLU, 200 ps breakpoints in two windows a cycle | 4.94 us | 1,066 (ss) to 1,181 s (ff), 33,340 to 37,979 points | 796 (ss) to 892 s (ff), the same points | 12 minutes, not met at any corner |
| delay bench, each corner (search and 32 codes) | gear, 0.25 ns limit | two transients | 708 (ss) to 802 s (tt) | 598 (ss) to 731 s (ff_hot) | 10 minutes, not met at ss_cold, tt, ff and ff_hot in the run of 703a2d3 |
| ota bench, each corner | gear | transient, then 22 AC runs of the probed copy | 87 (ss) to 102 s (ff) | 66 (ff_hot) to 88 s (tt) | 3 minutes |
| startup bench, each corner | trap, KLU, 1 ns limit | 1 us ramp and 32 cycles | 142 (tt) to 186 s (ff) | 100 (ss) to 135 s (tt) | 3 minutes, met in the run of 703a2d3 |
| hold bench, each corner | trap, KLU, trtol 20, 20 ns limit | 149 cycles (23.8 us) | 315 (ss_cold) to 382 s (ff) | 289 (ss) to 365 s (ff) | 5 minutes, not met at ss_cold, tt, ff and ff_hot in the run of 703a2d3 |
| threshold bench, each corner | gear | 64 comparator cycles | 48 (ss) to 76 s (ff_hot) | 49 (ss) to 59 s (ff) | 2 minutes |
| model bench, each corner | the ota bench's transient and 4 AC runs, .noise without KLU, the threshold deck at 32 cycles, an integrator deck of 32 cycles with trap and KLU | three segments: 4 transfers each in calibration and at 0 V, 16 at 10 mV | 169 (ss) to 222 s (ff_hot) | 171 (ss_cold) to 215 s (ff_hot) | 5 minutes |
| wave bench, each corner | gear, 0.1 ns limit | 360 ns of the aggressor network with the front end tracking | 1.8 to 3.1 s | 1.5 to 1.6 s | 3 minutes |
| mc bench, each seed | trap and KLU in the integrator deck, gear in the threshold deck, 1 ns limit | integrator 24 cycles and threshold 48 cycles | 116 to 144 s | 109 to 133 s (integrator 70 to 90 s, threshold 37 to 52 s) | 2 minutes, not met at 15 of 20 seeds (c913ee2) and 9 of 20 (703a2d3) |
| logic bench | Icarus | the controller bench's 24 cases and the reset test | 0.5 s | 0.4 s | 1 minute |
| flow bench | OpenROAD flow on 2 cores, then one timing session a corner | synthesis to a routed, filled layout | 180 s | 165 s | 10 minutes |

The model bench's integrator deck comes from the same deck builder as the mc bench's, whose trapezoidal integration
read within 0.013% of gear on the step ratio, 0.04 mV on the start value and 0.0043 mV on the raw offset. Against a
10 ps step limit the aggressor deck's 0.1 ns limit read the probed and the sampled tap within 0.014 mV at the 32
instants. The hold deck's trtol=20 reads the drift 0.96 mV off gear at ff and the near-threshold step within 0.05 mV,
and the startup deck read the common mode within 0.006 mV of gear. trtol=40 in the hold deck stopped at a crossing, and
trapezoidal integration in the mc bench's threshold deck at one seed, so both stay as above. The channel deck's
breakpoints read the settled output within 0.012 mV of gear, and the first step, read inside the comparator's
kickback, 0.24 mV above it. Looser settings on the whole channel stopped with 'timestep too small' (reltol 1e-3,
trtol=20 and chgtol=1e-13 on the measure deck).

The `make test` of the clean-clone `.ci/run` of 703a2d3, alone on the machine, took 5,706 s (95 minutes) of wall time
on eight cores and 20,591 s of CPU time (user and system, every process of `make test`), within CI's 100 minutes,
but in the clean-clone run of cc6aa93, also alone, the measure run took 5,509 CPU s for the same time points and the
spec step 5,515 s, and `make test` took 6,161 s (103 minutes). CI's wall time is listed in signoff/pending.
The measure run took 5,188 CPU s and the planted faults then ran for 496 s after it. In the run of c913ee2 `make test`
had taken 6,369 s (106 minutes) and 23,441 CPU s: the step pacer, which the measure deck then shared whole with the
channel deck, added 19% to the measure run's time points, and extra load slowed every point. The measure deck now
paces the strobe's falling edge alone, which gave the same codes, reading and supply current with 8% fewer time
points (doc/failures.md). The run before it, of b1c2d8a, stopped in the measure deck. On a machine with two cores the
same CPU time would need about three hours.

## Later additions

These come after the specification stands, and none is built:
- an on-chip trim loop in the controller that steps trim and base until a chosen code's edge falls on a rising clock
  edge, during the warm-up and on request, so that the instants follow temperature and refer to rising edges (T1, t1);
- a half-tap base stage, so that code 0 lies within a quarter step of s0 at every corner, which needs a fourth base
  pin (D3);
- a polarity-swap mode for taps below about -10 mV (t3), and averaging of conversions with independent start values
  for large waveforms (t4).

## Repository

| Folder | Contents |
|---|---|
| spice/ | one block a file, and nowtap_analog, the analog top level |
| rtl/ | nowtap_ctrl.sv, the controller |
| flow/ | the controller's OpenROAD flow: configuration, SDC, the flow script and its timing and check scripts, and the picture's script |
| benches/ | ngspice decks and command benches, their shared ngspice helpers (spicetools.py), the d_cosim wrapper, the controller's Icarus testbenches (logic/), the crossing corners, the trim codes and the sampling instants of each corner |
| model/ | the model of integrate-to-threshold, one module a concern, and the code reader |
| signoff/ | the two configurations, their locked rows and the pending list |
| tests/ | pytest tests of the bench measurements and the model, and the planted faults (tests/faults/) |
| layout/ | integrator.py, the KLayout script that draws the integrator core |
| tools/ | the generators of the delay line netlist, of benches/instants.csv and of the datasheet's tables (datasheet.py), flatten_cell.py, which writes a flat stand-in for a cell's extraction into build/, plot_wave.py, which draws the reconstruction, and plot_datasheet.py, which draws the datasheet's curves |
| doc/ | the datasheet, the design review table, design failures, the layout pictures, the datasheet's curves and the reconstructions at tt and ss |

The Python packages (numpy, scipy, matplotlib, pytest) come from PyPI and are listed in requirements.txt.
