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

## Results

Every figure below comes from the schematic (no block is drawn yet), from one `.ci/run` on a clean clone of commit
b8c34f7 with an empty HOME, which ended with SIGNOFF OPEN. The whole channel runs with the controller in the loop
through ngspice's d_cosim on Icarus.

| Row | Limit | Figure | Corners | Bench |
|---|---|---|---|---|
| measure_typ: reading at +10 mV minus 10 mV | at most 1 mV | none, the run stopped with 'timestep too small' at 3.96 us, not met | tt | measure |
| supply_current | at most 0.6 mA | none (same run), not met | tt | measure |
| channel_code: count at +100 mV | 11 to 13 | 12 at every corner | all five | channel |
| channel_count: count minus prediction | at most 1 | 0 at every corner | all five | channel |
| channel_clipping: last step ratio | at least 0.9 | 0.9995 (ss) to 1.0001 (ff) | all five | channel |
| channel_first_step (own row): first step over the next three | 0.9 to 1.1 | 0.9994 (ss) to 1.0005 (ff_hot) | all five | channel |
| channel_step (own row): mean of four steps over the capacitor step | 0.95 to 1.05 | 0.9975 (ss) to 0.9980 (ff) | all five | channel |
| ota_gain | at least 66 dB | 70.6 (ss) to 85.4 (ff), at 0.2 V per side | all five | ota |
| ota_stability | at least 60 deg | 62.9 (ff) to 68.8 (ss_cold), the worst of the differential, common-mode, CMFB and booster loops in transfer and hold | all five | ota |
| cmfb_startup | at most 20 mV | 0.81 (tt) to 6.34 (ss_cold) | all five | startup |
| cmfb_warmup (own row): cycles until the common mode settles in reset | at most 24 | 1, and 4 at ss_cold | all five | startup |
| hold_sum_cm_drift (own row): summing-node common mode over 130 zero-input cycles | at most 20 mV | 1.27 (ss_cold) to 11.3 (ff_hot) | all five | hold |
| hold_minus5_step (own row): -5 mV step near 0.4 V over the first | at least 0.5 | 0.987 (ss) to 1.003 (ff) | all five | hold |
| comparator_threshold (own row): threshold minus refp - refn | at most 2 mV | 0.061 (ss) to 0.312 (ff) | all five | threshold |
| delay_step_min, delay_step_max | 0.85 to 1.15 ns | 0.913 (tt) to 1.098 (tt) | all five | delay |
| delay_monotonic | 1 | 1 | all five | delay |
| delay_code0 (own row): code 0 from s0 | at most 0.5 steps | 0.071 (ff_hot) to 0.397 (ss) | all five | delay |
| delay_table (own row): search equals benches/trim_codes.csv | 1 | 1 | all five | delay |
| mc_zero: zero-input reading, 20 seeds | at most 0.5 mV | 0 to 0.094 | tt | mc |
| mc_10mv: 10 mV reading minus 10 mV, 20 seeds | at most 1 mV | 0.191 to 0.393 | tt | mc |
| mc_raw_offset (stretch): offset before calibration | reported | -2.19 to +1.04 mV | tt | mc |
| zero_residual (stretch) | at most 0.15 mV | 0.094 at worst | tt | mc |
| core_gain (drawn core) | at least 66 dB | 70.6 (ss) to 85.4 (ff) on the schematic core, no layout yet | all five | ota in signoff/nowtap_core.toml |

The mc figures come from the model's conversion equations fed with each seed's integrator steps, start values, OTA gain
and comparator threshold from transistor runs. Each reading is taken at its worst over start values spread across one
integrator step, because reset and sampling noise set where the threshold falls between two steps. The start value
after release (v0_mv, read 35 ns after int_reset falls) is within 0.003 mV of zero at every corner without mismatch.
The OTA draws 168 uA (ss_cold) to 185 uA (ff_hot) in the ota bench, against its 200 uA budget.

The trim search chose these codes (benches/trim_codes.csv):

| Corner | trim | base | step_min (ns) | step_max (ns) | code 0 (ns) | code 31 (ns) |
|---|---|---|---|---|---|---|
| tt | 6 | 3 | 0.913 | 1.098 | -0.339 | 30.364 |
| ss | 7 | 2 | 0.924 | 1.046 | -0.394 | 30.342 |
| ss_cold | 12 | 2 | 0.939 | 1.065 | -0.212 | 31.166 |
| ff | 5 | 4 | 0.951 | 1.030 | -0.127 | 30.475 |
| ff_hot | 4 | 5 | 0.954 | 1.057 | +0.070 | 30.724 |

### Crossings

`make crossings` ran the ota, startup, hold and threshold benches once on the same blocks (commit b8c34f7, outside CI),
with the passives at the other extreme from the transistors, at 1.08 V and both ends of the temperature range. Every
row that those benches feed was met.

| Crossing | dc_gain_db | pm_deg | cm_error_mv | sum_cm_drift_mv | minus5_step_ratio | threshold_error_mv |
|---|---|---|---|---|---|---|
| ss devices, bcs passives, -40 C | 82.8 | 67.2 | 4.60 | 0.61 | 0.995 | 0.062 |
| ss devices, bcs passives, 105 C | 70.6 | 66.0 | 0.64 | 5.12 | 0.988 | 0.061 |
| ff devices, wcs passives, -40 C | 82.7 | 67.1 | 0.54 | 4.19 | 0.999 | 0.188 |
| ff devices, wcs passives, 105 C | 69.9 | 67.7 | 0.80 | 6.68 | 0.991 | 0.061 |

The channel's prediction is still the closed-form count from the capacitors and the pedestal divider in the simulated
netlist, n (Cs Vin + Cp Vped) / Cf reaching 0.4 V. The model bench at each corner is not built yet. Rows that are not
met, and every part that is not built yet, are listed in signoff/pending, which CI prints.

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
patches in tests/faults/.

## Run times

The whole-channel decks (channel and measure) run trapezoidal integration with KLU at reltol 1e-4 through a
deck-level `.options` line, and every other bench keeps gear at reltol 1e-4. The rig ramps the supply in 200 ns and
releases reset at 400 ns, and the controller warms up for 8 integrator cycles, twice the 4 that the startup bench
needs at ss_cold now that the CMFB is preset during reset. Each whole-channel deck stops once the frame has gone out.
The channel deck also limits its step to 100 ps, which carries it past the 'timestep too small' stop that it met at ss
without a limit (doc/failures.md). CPU times are ngspice's (`rusage all`) from the clean-clone CI run of b8c34f7, with
eight runs sharing the machine's eight cores most of the time.

| Run | Options | Simulated | CPU time | CPU per us | Budget |
|---|---|---|---|---|---|
| measure bench at tt | trap, KLU, reltol 1e-4 | stopped at 3.96 us of about 35 us | 405 s | 102 s | 45 minutes, no figure |
| channel bench, each corner | trap, KLU, reltol 1e-4, 100 ps limit | 4.94 us | 822 (ss) to 967 s (ff), 65,691 to 71,336 points | 166 to 196 s | 12 minutes, not met |
| channel bench at ss_cold, run 2d7c93a without the limit | trap, KLU, reltol 1e-4 | 4.94 us | 555 s, 30,294 points | 112 s | 12 minutes |
| delay bench, each corner (search and 32 codes) | gear, reltol 1e-4, 0.25 ns limit | two transients | 674 (ss) to 756 s (ss_cold) | | 10 minutes, not met |
| ota bench, each corner | gear, reltol 1e-4 | transient and AC copies | 76 to 97 s | | 3 minutes |
| startup bench, each corner | gear, reltol 1e-4 | 32 cycles after the ramp | 97 to 125 s | | 3 minutes |
| hold bench, each corner | trap, reltol 1e-4 | 163 cycles | 299 (ss) to 395 s (ff) | | 5 minutes, not met at tt, ss_cold, ff and ff_hot |
| threshold bench, each corner | gear, reltol 1e-4 | 64 comparator cycles | 49 to 60 s | | 2 minutes |
| mc bench, each seed | gear, reltol 1e-4 | integrator 29 cycles and threshold 48 cycles | about 80 and 40 s | | 2 minutes |

The channel deck with trap and KLU counted 12 where the gear deck with four diagnostic 1 Meg resistors on phasegen's NOR3
stack nodes did, and their held integrator outputs over 13 cycles differed by at most 0.006 mV, so trap with KLU stands
in for gear on the whole channel at 1.48 times less CPU. The whole `.ci/run` of b8c34f7 took 2186 s (36 minutes) of
wall time on eight cores, against the 30-minute aim, and ended with SIGNOFF OPEN for both configurations.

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
