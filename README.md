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
| measure_typ: reading at +10 mV minus 10 mV | at most 1 mV | none yet, the run exceeds its time limit and a direct run stopped at 25.5 us | tt | bench measure |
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

The whole channel runs at reltol 1e-4 with gear, as the block benches do. At reltol 1e-3 it was four to five times
faster but stopped with 'timestep too small' within a few microseconds at most corners. A direct run of the measure
deck at reltol 1e-4 and tt also stopped, at 25.5 us of its 41 us (doc/failures.md). CPU times
are ngspice's, taken while eight to ten runs shared the machine's eight cores.

| Run | Simulated | CPU time |
|---|---|---|
| channel deck at tt, run directly on the previous line variant | 10.5 us | 1897 s |
| channel deck at ss_cold, run directly on the previous line variant | 10.5 us | 2350 s |
| channel bench in CI, each corner | 10.5 us | 33 (ss) to 43 (ss_cold) minutes of wall time |
| delay bench, one corner (two runs, 36 to 37 strobes) | 0.75 us and 4.2 us | 580 (ss) to 668 (ss_cold) s |
| measure deck at tt, run directly | 41 us | stopped at 25.5 us after 4698 s; about 7500 s at that rate, over its 60 minutes in CI |

The delay bench's cost check (`DELAY_TRIM_COST=trim,base,code`) runs four real 160 ns cycles of the line, phasegen,
the bias block, the front end and the comparator at tt, once with the strobe running and once with sample_en held low,
and takes the difference as the line's cost. At code 0 it was run on the fine pre-delay and on the coarse one:

| Line | strobe running | strobe held | line's cost per cycle | line's supply current |
|---|---|---|---|---|
| 15 fine pre-delay taps (trim 5, base 3) | 9556 points, 137.5 s | 7263 points, 79.8 s | 573 points, 14.4 s | 25.8 uA |
| 3 coarse pre-delay taps (trim 6, base 3) | 8647 points, 102.0 s | 7262 points, 69.7 s | 346 points, 8.1 s | 27.2 uA |

The CI plan follows these rates: the channel bench has 90 minutes at each corner, the delay bench 20 and the measure
bench 60. The delay bench's budget is 10 CPU minutes a corner, which it misses by up to 11% (ss_cold). The whole `.ci/run` on a clean clone with an empty HOME took 4429 s (74 minutes) of wall time on eight cores,
well over the 30-minute aim, and ended with SIGNOFF OPEN.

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
