# nowtap

nowtap is a substrate-noise monitor IP for a 1.2 V microcontroller on IHP SG13G2. It samples a substrate tap beside the
analog blocks at a chosen instant, 0 to 31 ns after the 25 MHz core clock edge, and returns a calibrated reading, so that a
chip team can see how much core switching reaches its converters.

The channel integrates to a threshold. Every fourth core clock a bottom-plate-sampled front end takes the tap against a
quiet reference, and a fully differential switched-capacitor integrator adds that charge and a pedestal worth 10 mV. The
controller counts integrator cycles until a StrongARM comparator sees the output cross 0.4 V differential. A calibration
conversion with the inputs shorted gives Ncal, the raw conversion gives Nraw, and the reading is
1.28 V x (1/Nraw - 1/Ncal). A 10 mV input gives Nraw = 64 against Ncal = 128.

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

Every figure below comes from the schematic (no block is drawn yet). The whole channel runs with the controller in the
loop through ngspice's d_cosim on Icarus. The figures in this table are being renewed on the gain-boosted OTA and the
coarse pre-delay; rows without a CI run named below come from `signoff sim` runs of each bench at each corner.

| Row | Limit | Figure | Corners | Run |
|---|---|---|---|---|
| measure_typ: reading at +10 mV minus 10 mV | at most 1 mV | none yet, the run at tt needs over 60 CPU minutes | tt | bench measure |
| supply_current | at most 0.6 mA | none yet | tt | bench measure |
| channel_code: count at +100 mV | 11 to 13 | 12, and 13 at ss | all five | bench channel |
| channel_count: count minus prediction | at most 1 | 0, and 1 at ss | all five | bench channel |
| channel_clipping: last step ratio | at least 0.9 | 0.915 (ss) to 0.994 (ff) | all five | bench channel |
| channel_first_step (own row): first step over the next three | 0.9 to 1.1 | 1.0010 (ff) to 1.0035 (ss) | all five | bench channel |
| ota_gain | at least 66 dB | 70.6 (ss) to 85.4 (ff), at 0.2 V per side | all five | bench ota |
| ota_stability | at least 60 deg | 62.9 (ff) to 68.8 (ss_cold), worst of the differential, common-mode, CMFB and booster loops in transfer and hold | all five | bench ota |
| cmfb_startup | at most 20 mV | 0.81 (tt) to 6.3 (ss_cold) | all five | bench startup |
| hold_sum_cm_drift (own row): summing-node common mode over 130 zero-input cycles | at most 20 mV | 1.3 (ss_cold) to 11.3 (ff_hot) | all five | bench hold |
| hold_minus5_step (own row): -5 mV step near 0.4 V over the first | at least 0.5 | 0.987 (ss) to 1.003 (ff) | all five | bench hold |
| cmfb_warmup (own row): cycles until the common mode settles in reset | at most 24 | 1, and 4 at ss_cold | all five | bench startup |
| delay_step_min, delay_step_max | 0.85 to 1.15 ns | 0.918 (ss) to 1.086 (ff) | all five | bench delay |
| delay_monotonic | 1 | 1 | all five | bench delay |
| delay_code0 (own row): code 0 from s0 | at most 0.5 steps | 0.003 (ff_hot) to 0.478 (ff) | all five | bench delay |
| delay_table (own row): search equals benches/trim_codes.csv | 1 | 1 | all five | bench delay |

The first step at tap code 0 is within 0.4% of the next three at every corner, so no transfer is lost at reset release.
The start value after release (v0_mv, read 35 ns after int_reset falls, before the first transfer) is -0.005 mV at tt
and -0.002 mV at ss_cold.

The trim search chose these codes, which benches/trim_codes.csv keeps for the whole-channel benches:

| Corner | trim | base | step_min (ns) | step_max (ns) | code 0 (ns) | code 31 (ns) |
|---|---|---|---|---|---|---|
| tt | 6 | 3 | 0.929 | 1.066 | -0.415 | 30.235 |
| ss | 7 | 2 | 0.918 | 1.036 | -0.446 | 30.217 |
| ss_cold | 12 | 2 | 0.928 | 1.070 | -0.280 | 31.040 |
| ff | 4 | 3 | 0.970 | 1.086 | -0.488 | 31.149 |
| ff_hot | 4 | 5 | 0.958 | 1.054 | 0.003 | 30.617 |

Code 0 lies within 0.1 step of half a step from s0 at tt, ss and ff, because base moves it by whole taps. The fine
pre-delay had chosen base 3 or 4 at every corner, and the coarse one spreads the choice from 2 to 5.

The delay bench's instants at tt (trim 6, base 3) were checked against a run at reltol 1e-5 with a 10 ps step limit.
In a four-strobe run at the bench's settings codes 0, 15, 16 and 31 read 8.7 ps early to 29.6 ps late, and the same
codes in the bench's own 32-code sweep read 43.5 ps early (code 31) to 33.2 ps late (code 16). The step from code 15
to 16, which sets step_max at tt, reads 1.066 ns in the sweep against 1.007 ns in the reference.

The channel's prediction is still the closed-form count from the capacitors and the pedestal divider in the simulated
netlist, n (Cs Vin + Cp Vped) / Cf reaching 0.4 V, because the Python model is not built yet. Rows that are not met, and
every part that is not built yet, are listed in signoff/pending, which CI prints.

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

## Sign-off

The project needs `signoff`, the sign-off command installed on the build machines (`signoff help`). It judges every row
of signoff/nowtap.limits.toml, an exact copy of the locked specification rows, over the corners and the benches that
signoff/nowtap.toml names. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that
failed is on the pending list.

## Run times

The whole-channel decks (channel and measure) run trapezoidal integration with KLU at reltol 1e-4 through a
deck-level `.options` line, and every other bench keeps gear at reltol 1e-4. The rig ramps the supply in 200 ns and
releases reset at 400 ns. The controller's warm-up stays at 32 cycles, because the CMFB needs them at ss_cold (below).
Each deck stops when done rises, and its stop time covers the largest codes it accepts (Ncal up to 192 and Nraw up to
96 in the measure deck, a count of 20 in the channel deck). CPU times are ngspice's (`rusage all`), taken with four to
seven other runs on the machine's eight cores.

| Run | Options | Simulated | CPU time | CPU per us | Budget |
|---|---|---|---|---|---|
| channel bench at tt | trap, KLU, reltol 1e-4 | 8.78 us | 1045 s | 119 s | 12 minutes, not met |
| channel bench at ss | trap, KLU, reltol 1e-4 | 8.94 us | 921 s | 103 s | 12 minutes, not met |
| channel bench at ss_cold | trap, KLU, reltol 1e-4 | 8.78 us | about 1050 s (process time; the log was overwritten) | 120 s | 12 minutes, not met |
| channel deck at tt, run directly | gear, reltol 1e-4 | 0.579 us | 46 s, stopped with 'timestep too small' | 80 s | |
| channel deck at tt, run directly, 1 Meg from phasegen's NOR3 stack nodes to vdda | gear, reltol 1e-4 | 8.78 us | 1549 s | 176 s | |
| measure bench at tt | trap, KLU, reltol 1e-4 | about 38 us to done at Ncal = 128, Nraw = 64 | over 3600 s, stopped by the 60-minute time-out; a second run at 120 minutes had used 3810 s and not finished | | 45 minutes, not met |
| delay bench, one corner (38 points) | gear, reltol 1e-4 | 38 x 0.3 us | 2430 to 2600 s | | |

The gear run with the four diagnostic resistors counted 12, as trap did, and its held integrator outputs over the 13
cycles from release differed from the trap run's by at most 0.006 mV (start value -0.007 mV against -0.005 mV), so
trap with KLU stands in for gear on the whole channel. It took 1.48 times the CPU of trap.

The channel bench has 40 minutes at each corner and the measure bench 120 in signoff/nowtap.toml, the measured time
with a margin for a loaded CI machine. Neither meets its CPU budget while the warm-up is 32 cycles, which is 58%
of the channel run.

### Warm-up

A derived startup deck (integrator and bias only, 100 ns supply ramp, phases from 200 ns, int_reset held) printed the
output common-mode error during ck_eval of each cycle. The warm-up must leave it within 0.5 mV of its settled value.

| Corner | Error after 8 cycles | 16 cycles | 24 cycles | 32 cycles | 40 cycles | Cycles needed |
|---|---|---|---|---|---|---|
| tt | -28.9 mV | -11.0 mV | -10.6 mV | -10.5 mV | -10.6 mV | 16 |
| ss_cold | -108.4 mV | -40.0 mV | -26.3 mV | -23.8 mV | -23.4 mV | 32 |

## Repository

| Folder | Contents |
|---|---|
| spice/ | one block a file, and nowtap_analog, the analog top level |
| rtl/ | nowtap_ctrl.sv, the controller |
| benches/ | ngspice decks and command benches, the d_cosim wrapper, the crossing corners |
| model/ | the conversion equations of integrate-to-threshold and the code reader |
| signoff/ | the two configurations, their locked rows and the pending list |
| tests/ | pytest tests of the bench measurements and the model, and the planted faults (tests/faults/) |
| tools/ | the generator of the delay line netlist |
| doc/ | design review table and design failures |

The Python packages (numpy, scipy, pytest) come from PyPI and are listed in requirements.txt.
