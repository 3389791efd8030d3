# nowtap

nowtap is a substrate-noise monitor IP for a 1.2 V microcontroller on IHP SG13G2. It samples a substrate tap beside the
analog blocks at a chosen instant, 0 to 31 ns after the 25 MHz core clock edge, and returns a calibrated reading, so that a
chip team can see how much core switching reaches its converters.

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
and base that the delay bench's search chooses at each corner.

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

## Results

The figures below come from two `.ci/run` runs on clean clones with an empty HOME, where every bench simulated the
extracted integrator core and the other blocks as schematics. The run of f459291 came before three repairs: the NMOS
booster's capacitor grew to 100 fF, the CMFB's refresh nodes are shielded in the layout, and the CMFB's switches are
twice as wide (doc/failures.md). The run of 3213bf2, with those repairs, took 81 minutes of wall time and ended with
SIGNOFF OPEN for the channel (every failure is on the pending list) and SIGNOFF PASS for the integrator core. The whole
channel runs with the controller in the loop through ngspice's d_cosim on Icarus.

| Row | Limit | CI run of f459291 | Corners | Bench | CI run of 3213bf2 |
|---|---|---|---|---|---|
| measure_typ: reading at +10 mV minus 10 mV | at most 1 mV | 0.078 (Ncal 129, Nraw 64, reading 10.078 mV) | tt | measure | 0.078 (Ncal 129, Nraw 64, reading 10.078 mV) |
| supply_current | at most 0.6 mA | 0.257 mA | tt | measure | 0.257 mA |
| channel_code: count at +100 mV | 11 to 13 | 12 at every corner | all five | channel | 12 at every corner |
| channel_count: count minus prediction | at most 1 | 0 at every corner | all five | channel | 0 at every corner |
| channel_clipping: last step ratio | at least 0.9 | 0.9979 (ff_hot) to 1.0002 (ff) | all five | channel | 0.9967 (ff) to 1.0011 |
| channel_first_step (own row) | 0.9 to 1.1 | 0.9972 (ss) to 1.0069 (ff_hot) | all five | channel | 0.9911 (ss) to 1.0082 |
| channel_step (own row): mean of four steps over the capacitor step | 0.95 to 1.05 | 1.0049 (ss) to 1.0076 (ff_hot) | all five | channel | 1.0040 to 1.0081 (ff) |
| ota_gain | at least 66 dB | 70.4 (ss) to 85.5 (ff) | all five | ota | 70.46 (ss) to 85.51 |
| ota_stability | at least 60 deg | 57.4 (ff), not met; 60.3 (ff_hot) to 66.7 (ss_cold) | all five | ota | 61.26 (ff) to 67.86 |
| cmfb_startup | at most 20 mV | 22.3 at ss_cold, not met; 1.9 (ff) to 2.9 (ss) | all five | startup | 2.14 to 4.89 (ss_cold) |
| cmfb_warmup (own row) | at most 24 cycles | 26 at ss_cold, not met; 1 elsewhere | all five | startup | 1 to 2 cycles |
| hold_sum_cm_drift (own row) | at most 20 mV | 1.60 (ss) to 7.51 (ff_hot) | all five | hold | 0.014 to 8.56 (ff_hot) |
| hold_minus5_step (own row) | at least 0.5 | 0.955 (ss_cold) to 0.983 (tt) | all five | hold | 0.948 (ff_hot) to 0.984 |
| comparator_threshold (own row) | at most 2 mV | 0.061 (ss) to 0.312 (ff) | all five | threshold | 0.061 to 0.312 (ff) |
| delay_step_min, delay_step_max | 0.85 to 1.15 ns | 0.917 (ss) to 1.093 (tt) | all five | delay | 0.917 (ss) to 1.093 (tt) |
| delay_monotonic | 1 | 1 | all five | delay | 1 |
| delay_code0 (own row): code 0 from s0 | at most 0.5 steps | 0.034 (ff) to 0.259 (ff_hot) | all five | delay | 0.034 to 0.259 (ff_hot) |
| delay_table (own row) | 1 | 1 | all five | delay | 1 |
| mc_zero: zero-input reading, 20 seeds | at most 0.5 mV | 0.043 to 0.093 | tt | mc | 0.050 to 0.181 |
| mc_10mv: 10 mV reading minus 10 mV, 20 seeds | at most 1 mV | 0.079 to 0.417 | tt | mc | 0.175 to 0.467 |
| mc_raw_offset (stretch) | reported | -2.52 to +0.82 mV | tt | mc | -1.91 to +2.08 mV |
| zero_residual (stretch) | at most 0.15 mV | 0.093 at worst | tt | mc | 0.181 at worst, not met (signoff/pending) |
| core_gain (drawn core) | at least 66 dB | 70.4 (ss) to 85.5 (ff) | all five | ota in signoff/nowtap_core.toml | 70.46 to 85.51, SIGNOFF PASS for the core |

The mc figures use the model's start-value spread up to the end of the step, where a seed whose raw and
calibration code edges lie a code apart reads two codes at its worst (doc/failures.md).

The channel's prediction is the closed-form count from the capacitors and the pedestal divider in the simulated
netlist, n (Cs Vin + Cp Vped) / Cf reaching 0.4 V, with the capacitors found by the nets they join, so it reads the
extraction as well as the schematic. The model bench is not built yet. The mc figures come from the model's conversion
equations fed with each seed's integrator steps, start values, OTA gain and comparator threshold from transistor runs
of the extracted core, each reading at its worst over start values spread across one integrator step. The OTA draws
167 uA (ss_cold) to 184 uA (ff_hot) in the ota bench, against its 200 uA budget.

The trim search chose the codes of benches/trim_codes.csv again after the delay line's change:

| Corner | trim | base | step_min (ns) | step_max (ns) | code 0 (ns) | code 31 (ns) |
|---|---|---|---|---|---|---|
| tt | 6 | 3 | 0.954 | 1.093 | -0.160 | 30.588 |
| ss | 7 | 2 | 0.917 | 1.044 | -0.238 | 30.550 |
| ss_cold | 12 | 2 | 0.941 | 1.061 | -0.086 | 31.303 |
| ff | 5 | 4 | 0.947 | 1.068 | +0.034 | 30.605 |
| ff_hot | 4 | 5 | 0.957 | 1.065 | +0.256 | 30.898 |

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
model, then `signoff run` whole on each configuration in signoff/ (signoff/nowtap.toml for the channel, then
signoff/nowtap_core.toml for the integrator core), and prints signoff/pending.

Other targets:

| Target | What it does |
|---|---|
| `make corners` | the channel and block benches at every corner, without signing off |
| `make read RAW=64 CAL=128` | the reading in mV from a code pair; a garbled, zero or overflow code (1023) gives no reading |
| `make mc SEEDS=20` | the mismatch bench at typical with fixed seeds |
| `make crossings` | the ota, startup, hold and threshold benches with passives and transistors at opposite extremes, at 1.08 V and both ends of the temperature range (benches/crossings.toml) |
| `make layout` | draws the integrator core into build/layout/integrator.gds with the kit's KLayout PCells |
| `make png` | redraws doc/integrator_layout.png |

## Sign-off

The project needs `signoff`, the sign-off command installed on the build machines (`signoff help`). It judges every row
of signoff/nowtap.limits.toml, an exact copy of the locked specification rows, over the corners and the benches that
signoff/nowtap.toml names, and signoff/nowtap_core.toml holds the drawn integrator core to its own locked row
(signoff/nowtap_core.limits.toml). Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that
all that failed is on the pending list. The planted faults are [[fault]] entries in the configurations, with their
patches in tests/faults/: latch_half_width (one latch NMOS at half width, caught by comparator_threshold),
sampling_unit_missing (a sampling unit left out of each side in the schematic and the array, caught by mc_10mv at
2.1 mV in a two-seed run) and tap_via_missing (the n-taps' vias left out of the core's layout, caught by LVS).

## Run times

The whole-channel decks (channel and measure), the startup and hold decks and the mc bench's integrator deck run
trapezoidal integration with KLU at reltol 1e-4, and the delay, ota and threshold decks keep gear at reltol 1e-4. The
rig ramps the supply in 200 ns and releases reset at 400 ns, and the controller warms up for 8 integrator cycles, where
the startup bench needs 2 at worst. Each whole-channel deck stops once the frame has gone out. The channel deck caps
its step with a temporary breakpoint every 200 ps from s0 - 2 ns to s0 + 0.5 ns and from s0 + 14 ns to s0 + 19 ns,
where the strobe leaves the base stages, because without a cap it stopped with 'timestep too small' at ff
(doc/failures.md). The extraction holds one transistor a finger (233 in the integrator against 84 instances in its
schematic), and every transistor is evaluated at every Newton iteration. CPU times are ngspice's (`rusage all`) from
the clean-clone CI runs, with up to eight runs sharing the machine's eight cores. The run of f459291 had the settings
noted in its column, and the run of 3213bf2 those of the second column.

| Run | Options | Simulated | CPU time, CI run of f459291 | CPU time, CI run of 3213bf2 | Budget |
|---|---|---|---|---|---|
| measure bench at tt | trap, KLU | 34.4 us, to the end of the frame | 4,548 s (132 s a us), 219,327 points | 4,238 s (123 s a us), 219,656 points | 45 minutes, not met |
| channel bench, each corner | trap, KLU, 200 ps breakpoints in two windows a cycle | 4.94 us | 1,096 (ss) to 1,220 s (ff) with a 100 ps limit | 675 (ss) to 799 s (ff), 33,390 to 38,203 points | 12 minutes, not met at ff |
| delay bench, each corner (search and 32 codes) | gear, 0.25 ns limit | two transients | 659 (ss) to 742 s (tt) | 598 (ss) to 700 s (ff_hot) | 10 minutes, not met at four corners |
| ota bench, each corner | gear | transient, then 22 AC runs of the probed copy | 61 to 74 s | 66 to 81 s | 3 minutes |
| startup bench, each corner | trap, KLU, 1 ns limit | 1 us ramp and 32 cycles | 175 (ss) to 211 s (ff_hot) with gear and a 10 us ramp | 89 (ss) to 133 s (ff) | 3 minutes |
| hold bench, each corner | trap, KLU, trtol 20, 20 ns limit | 149 cycles (23.8 us) | 279 (ss) to 339 s (ff) | 288 (ss_cold) to 351 s (ff) | 5 minutes, not met at tt, ff and ff_hot |
| threshold bench, each corner | gear | 64 comparator cycles | 44 to 52 s | 52 to 60 s | 2 minutes |
| mc bench, each seed | trap and KLU in the integrator deck, gear in the threshold deck, 1 ns limit | integrator 24 cycles and threshold 48 cycles | about 125 and 37 s, both with gear | 105 to 125 s (integrator 68 to 83 s, threshold 37 to 47 s) | 2 minutes, not met at 4 of 20 seeds |

The same three benches read less in the CI run of 3f3c9f3, with the settings above: the measure 3,720 s, the channel
528 to 597 s and the delay 482 to 573 s a corner, all three within budget except the measure. The measure run had
219,656 time points in both, so there the difference lies in the CPU time per iteration, whose cause was not isolated.

Against gear at reltol 1e-4 on the extracted core, the startup deck read the common mode within 0.006 mV and the start
value within 0.002 mV, and the mc integrator deck the step ratio within 0.013%, the start value within 0.04 mV and the
raw offset within 0.0043 mV. The hold deck's trtol=20 reads the drift 0.96 mV off gear at ff and the near-threshold
step within 0.05 mV. trtol=40 stopped at a crossing, and trapezoidal integration in the mc bench's threshold deck at
one seed, so both went back. The channel deck's breakpoints read the settled output within 0.012 mV of gear, and the
first step, read inside the comparator's kickback, 0.24 mV above it. Looser settings on the whole channel stopped with
'timestep too small' (reltol 1e-3, trtol=20 and chgtol=1e-13 on the measure deck). The whole `.ci/run` of 3213bf2 took
4,837 s (81 minutes) of wall time on eight cores, against the 30-minute aim, most of it the measure run, which no other
bench shares.

## Repository

| Folder | Contents |
|---|---|
| spice/ | one block a file, and nowtap_analog, the analog top level |
| rtl/ | nowtap_ctrl.sv, the controller |
| benches/ | ngspice decks and command benches, the d_cosim wrapper, the crossing corners |
| model/ | the conversion equations of integrate-to-threshold and the code reader |
| signoff/ | the two configurations, their locked rows and the pending list |
| tests/ | pytest tests of the bench measurements and the model, and the planted faults (tests/faults/) |
| layout/ | integrator.py, the KLayout script that draws the integrator core |
| tools/ | the generator of the delay line netlist, and flatten_cell.py, which writes a flat stand-in for a cell's extraction into build/ |
| doc/ | design review table, design failures and the layout picture |

The Python packages (numpy, scipy, pytest) come from PyPI and are listed in requirements.txt.
