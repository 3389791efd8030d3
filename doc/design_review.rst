Design review
=============

The plan was read against the specification before any circuit was drawn. The reviews worked concrete cases through the
plan by hand (headroom, range, stability and start-up at the worst corner, the controller's sequences and the CPU time of
the longest run) and reported only faults with a failing case. A second reading of the plan added cases C1 to C3. The table
keeps each finding with its fix and the test or run that covers it. Rows D0 to D4 come from a review of the
binary-stage delay line that replaced the tapped line after the first CI run, and D5 from the coarse pre-delay that
followed. Rows S1 to S7 and m6 to m10 come from a review of the first cut of the whole channel, checked by short runs of
single blocks. Rows T1 and t1 to t5 come from a review of the channel with its integrator core drawn and extracted.
Rows W1 and W2 come from a review of the controller's flip-flop windows and phasegen's new phi2 gate (t2), which
traced the windows in Icarus and drove phasegen from them in four ngspice runs at tt, with the front end, the
comparator and the bias block as its load.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The s0 edge crossed the clock gate, tap 0, a buffer, five mux levels and the phi1e driver, so code 0 sampled 2 to
       5 ns late and the first bounce of the tap was never seen.
     - serious
     - The strobe leaves on the falling clock edge 20 ns ahead of s0, through a trimmed pre-delay and an 8:1 base select.
       The trim search sets trim and base.
     - delay bench at every corner (code0_ns, code31_ns)
   * - R2
     - Reset held the summing nodes at vcmi with the OTA open loop, so V0 = (1 + gm R) Vos, 6 to 9 Vos at ss_cold through
       weakly inverted short switches.
     - serious
     - Long-channel output short whose conductance exceeds gm at every corner. V0 has its own 0.6% line in the scale
       budget.
     - startup bench (v0_mv) at every corner; channel bench (v0_mv)
   * - R3
     - With sigma(Vos) near 1.5 mV and the pedestal 10% low, about 14% of parts overflowed at -5 mV.
     - serious
     - Input pair and sinks sized together for sigma(Vos) of 0.5 mV. The pedestal is one unit switched across rppd taps
       50 mV apart.
     - model bench at every corner (range_minus5mv, the largest raw code at -5 mV over the start-value phase); mc
       bench (code_minus5mv for each seed)
   * - R4
     - Only comp_q ended a conversion, so an input below range or a dead comparator left busy high for good.
     - serious
     - A conversion ends at 1023 with overflow set, and done always comes.
     - logic bench (overflow_minus_20mv, overflow_comp_q_low and comp_q_high, each with done)
   * - R5
     - Calibrating before every +100 mV channel run gave about 250 CPU-minutes per CI run.
     - serious
     - start_raw runs the raw conversion alone with the stored Ncal. The CI plan follows the timed first runs.
     - channel bench (start_raw); run times in the README
   * - R6
     - The SC CMFB node has no DC path, so .op and .ac decks stop or settle at a wrong point. The hold phase, where the
       comparator evaluates, has the higher feedback factor and was not checked.
     - serious
     - Gain and phase margin are taken in the integrator after a transient has settled the CMFB, in both phases.
       ota.pm_deg is the worse of the two.
     - ota bench at every corner
   * - m1
     - Cc of 2 units could not reach 3 mV of comparator offset.
     - minor
     - Cc is 8 units per side.
     - threshold bench at every corner (comparator_threshold); mc bench (threshold_offset_mv for each seed)
   * - m2
     - The noise estimate counted only the sampling kT/C at 27 C.
     - minor
     - Transfer and comparator noise at 105 C are counted, about 75 uV rms per reading.
     - model bench at every corner: kT/C of the sampling and pedestal capacitors at the corner's temperature, the
       OTA's .noise in the transfer state and kT/C of the comparator's coupling capacitors, each printed as an
       estimate (noise_rms_mv)
   * - m3
     - vcmi made as 10 uA through rppd rose to 0.33 V at wcs and left 50 mV of tail headroom at ss_cold.
     - minor
     - vcmi is 0.25 V.
     - ota and startup benches at ss_cold
   * - m4
     - The StrongARM input common mode at vcmo was below the threshold of short NMOS devices at ss_cold.
     - minor
     - The Cc top plates reset to vcmc, about 0.7 vdda.
     - channel bench at ss_cold
   * - m5
     - The last code's instant assumed exact 1.0 ns steps.
     - minor
     - At 1.15 ns, code 31 samples at s0 + 35.7 ns, inside the track window.
     - delay bench (code31_ns)
   * - C1
     - The phases stop in reset, so the CMFB starts from an undefined state. A start right after reset calibrated while
       the outputs were still stuck, so Ncal came out high with no flag, and every later start_raw reused it.
     - serious
     - After reset the controller runs the phases with int_reset and busy high for 32 integrator cycles and accepts no
       start until busy falls.
     - measure bench, started at the first clock that the controller accepts; logic bench
       (request_in_warmup_ignored)
   * - C2
     - int_reset had no timing. Released on an s0 edge through the controller's clock tree and drivers, it could end
       after phi2 had opened at tap code 0, so the first packet was lost but counted.
     - serious
     - int_reset is released on the s3 edge of the last reset cycle, after phi2 has closed and before the first counted
       transfer.
     - channel bench at tap code 0 (channel_first_step, 1.0015 at tt and ss_cold)
   * - C3
     - Nothing held code 0 to the clock edge. With a trimmed step of 0.88 ns and 1 ns of fixed delay, base 7 still
       sampled 1.4 ns early, and every delay row passed.
     - serious
     - The pre-delay is 15 taps, so base 0 to 7 puts code 0 15 to 22 trimmed steps after the strobe, which absorbs
       the fixed delay of the clock gate, the eight stages and the phi1e driver. The delay bench's delay_code0 row
       fails where base cannot reach.
     - delay bench (delay_code0)
   * - D0
     - The tapped line with its balanced 32:1 mux held 689 of the channel's 1009 transistors and switched all 55 taps
       twice a cycle, so neither whole-channel bench finished in CI.
     - serious
     - Binary stages (base 1, 2 and 4 taps, line 1 to 16 taps), each with a chain path and a bypass through the same
       NAND2 gates, and the unused chain held quiet. A path difference adds once per set bit, so the worst step is at a
       major carry such as code 15 to 16.
     - delay bench at every corner (step_min_ns, step_max_ns, monotonic)
   * - D1
     - The delay bench limited its time step only by its 100 ps print step. Code 17 at tt read 16.556 ns against
       16.429 ns in a run at 10 ps and reltol 1e-5, so the step figures carried up to 0.13 ns of solver error.
     - serious
     - A 50 ps step limit, which puts codes 17 and 18 within 5 ps of the tight runs.
     - delay bench at every corner
   * - D2
     - With 14 fixed DAC units, ss_cold needed trim 15 and still gave a 1.025 ns mean step, while trims 0 to 5 were
       never chosen.
     - serious
     - 17 fixed units.
     - delay bench (trim_code) at every corner
   * - D3
     - Base moves code 0 by whole taps, so with the best base code 0 can still lie half a step from s0. At ss_cold a
       further 0.83 ns of fixed delay would leave both neighbouring bases 0.508 steps away.
     - minor
     - A half-tap base stage is planned. It needs a fourth base pin, so it waits for the next interface change, and
       the README lists it with the later additions.
     - delay bench (delay_code0, which holds code 0 within half a step at every corner)
   * - D4
     - Only bases 1 to 3 were chosen at any corner, so about 1.9 ns of extra fixed delay at ss left no base within half
       a step.
     - minor
     - The pre-delay went from 16 to 15 taps.
     - delay bench (base_code) at every corner
   * - D5
     - The 15 pre-delay taps and the base taps switched on both strobe edges in every cycle, the largest single cost of
       a whole-channel run, and the delay bench spent about 2500 CPU s a corner on 38 separate runs.
     - serious
     - The pre-delay is three coarse taps, each the fine tap with inverters 5.5 times wider and the same starving
       device. The held input of each stage's NAND gates drives the upper NMOS, so the stack node is not left near
       vdda. The delay bench measures many strobes per transient, biased by the bias block and loading phasegen with
       the front end, and its search result is kept in benches/trim_codes.csv.
     - delay bench at every corner (delay_* rows, delay_table) and its cost check (DELAY_TRIM_COST)
   * - S1
     - The whole channel cost 120 to 180 CPU s per simulated microsecond, over half of each run was ramp, reset and
       warm-up, and the 41 us measure run stopped with 'timestep too small' or ran out of time.
     - serious
     - The rig ramps the supply in 200 ns and releases reset at 400 ns. The controller warms up for 8 cycles (the CMFB
       is preset in reset). The whole-channel decks run trapezoidal integration with KLU at reltol 1e-4 and stop once
       the frame has gone out. The coarse pre-delay (D5) cuts the line's cost by about 40%. The last coarse tap
       drives a dummy inverter in place of rail-tied gate loads, after which the measure run at tt on the extracted
       core went through. On the extracted core the channel deck caps its step in two windows a cycle only, the
       startup deck ramps in 1 us, and the startup and hold decks and the mc integrator deck run trapezoidal
       integration. In the CI run of 3213bf2 the measure, hold and mc budgets were missed, and the channel and delay
       budgets at some corners (signoff/pending).
     - measure bench at tt, channel bench at every corner, run-time table in the README
   * - S2
     - Four stacked saturation voltages left 0.28 V of the 1.08 V supply for 0.4 V of swing per side, so the plain
       folded cascode gave 52 dB at tt and 40 dB at ss.
     - serious
     - Both cascodes gain-boosted. The fold nodes sit at 5/24, the PMOS cascode sources at 19/24 and the output common
       mode at 1/2 of the supply, from the bias block's divider.
     - ota bench at every corner (dc_gain_db at zero and at 0.2 V per side)
   * - S3
     - At the slow corner -5 mV barely reached the threshold, and no row looked at -5 mV near 0.4 V.
     - serious
     - The gain of S2, and an own row for the -5 mV step with the output near 0.4 V.
     - hold bench at every corner (hold_minus5_step)
   * - S4
     - A count of 11 to 13 at +100 mV passes any scale error from -10.5% to +16.4%, so no transistor figure held the
       7% scale budget.
     - serious
     - Own rows for the mean step against the netlist's capacitor step (5% of the budget) and for the comparator's
       threshold error (0.5%, from the margin).
     - channel bench (channel_step) and threshold bench (comparator_threshold) at every corner
   * - S5
     - Shorted bottom plates in phi2 gave the summing nodes no common-mode reference, and switch charge walked them up
       by 86 mV over a calibration at ss_cold.
     - serious
     - The bottom plates go to tapref in phi2. The summing nodes then settle toward vcmi less half the differential
       input.
     - hold bench (sum_cm_drift_mv)
   * - S6
     - The phase margin came from an overshoot estimate that clamped at 74.9 deg, and the benches loaded the outputs
       with a stand-in for the comparator.
     - serious
     - The ota bench writes a copy of the integrator cell as signoff supplies it (the schematic or the flat
       extraction), with Middlebrook probes placed by net name, and takes its operating point from the transient of
       that same cell. The differential, common-mode, CMFB and booster loops are measured in the transfer and the hold
       state, with the real comparator as load.
     - ota bench at every corner on the extracted core (pm_deg and each loop's margin), and core_gain in
       signoff/nowtap_core.toml; the NMOS booster loop, 57.4 deg at ff on the first extraction, reads 61.3 deg with
       its capacitor at 100 fF
   * - S7
     - The SC CMFB refreshed against vbp, which does not give the top devices their real current, so 24.6 mV of common
       mode error remained at ss_cold.
     - serious
     - The CMFB refreshes against the top gate of eighth-scale replicas of the half circuit at its real node voltages,
       and is preset to it during reset.
     - startup bench at every corner (cm_error_mv, warm_cycles); on the extracted core the refresh nodes are shielded
       and the CMFB's switches sized for ss_cold, after which ss_cold reads 4.89 mV and 2 cycles
   * - m6
     - The channel bench read v0_mv 5 ns before reset release.
     - minor
     - v0_mv is read 35 ns after release, before the first transfer.
     - channel bench (v0_mv)
   * - m7
     - Every corner ran the whole channel with the trim and base chosen at tt.
     - minor
     - Each corner reads its own codes from benches/trim_codes.csv, which the delay bench checks against its search.
     - delay bench (delay_table), channel bench
   * - m8
     - The delay bench was biased by a stand-in mirror, and the ota and startup benches loaded idl with a diode.
     - minor
     - The delay bench uses the bias block, and idl is loaded by the line's trim DAC (delay_dac) in the block benches.
     - delay, ota and startup benches
   * - m9
     - start_raw before any start shifted out Ncal = 0, which no reading can use.
     - minor
     - With no calibration stored the controller sends Ncal = 1023, the code that the code reader refuses.
     - logic bench (start_raw_without_calibration, reset_clears_calibration); tests/test_read.py (make read refuses
       Ncal = 0 and 1023)
   * - m10
     - The measure deck's 41 us ended before the frame if Ncal + Nraw exceeded about 206.
     - minor
     - The stop time follows from the warm-up and the largest counts allowed (192 and 96), and the run stops once
       done has risen.
     - measure bench; tests/test_measure_decode.py
   * - T1
     - The trim search chooses trim and base knowing the corner. At ss, a part trimmed at 105 C (trim 7, base 2) and
       used at -40 C samples code 0 2.59 ns after s0 with a mean step of 1.159 ns, and one trimmed at -40 C (trim 12)
       and used at 105 C samples code 0 2.50 ns before s0 with 0.866 ns. Every delay row passes, because each corner
       runs its own searched codes.
     - serious
     - The rows stand as the specification writes them (a per-corner trim with its code reported). The datasheet
       states the trim table and that the trim must follow temperature. An on-chip trim loop that refers the
       instants to rising clock edges is the first addition after the specification stands.
     - delay bench at every corner (trim_code, base_code, delay_table, and delay_instants, which holds the 32 instants
       of each corner in benches/instants.csv); the datasheet's section on the sampling instant gives the trim table
       and the figures of a part trimmed at the other end of the range
   * - t1
     - The strobe leaves on the falling clock edge, so every instant moves 0.4 ns for each percent of duty-cycle
       error. The benches run a 50.0% clock.
     - minor
     - The datasheet states the sensitivity. The trim loop will refer the instants to rising edges.
     - the datasheet's section on the sampling instant
   * - t2
     - xfer is a combinational decode of the slot counter, so a routed controller can pass through 11 between s1 and
       s2 and drop phi2 in the middle of a transfer. The co-simulation's single 200 ps delay cannot show it.
     - minor
     - Every controller output that drives the channel comes from a flop: sample_en and xfer from rising-edge
       flip-flops, evaluate and track from falling-edge ones. phasegen ends phi2 when evaluate rises, so xfer can keep
       to one clock edge, and track closes at s1 + 20 ns, after the latest strobe.
     - the logic bench's windows check (the four windows at the eight half clocks of a cycle) and the channel, measure
       and delay benches, which run the changed controller and phasegen
   * - t3
     - A bounce rings both ways, and a tap below about -10 mV never reaches the threshold, so an aggressor shaped to
       stay inside -5 to +100 mV would hide the overflows of a real tap.
     - minor
     - The aggressor testbench takes its package and substrate values from the reference paper "Substrate noise
       coupling: a pain for mixed-signal systems" and is not shaped. A polarity-swap mode comes after the
       specification stands.
     - wave bench at every corner (overflow_points); the datasheet's section on the input range
   * - t4
     - Above about 60 mV one code is several mV wide (9.45 mV at +100 mV), so one conversion per point cannot
       reconstruct a large waveform within 2 mV rms.
     - minor
     - Averaging conversions with independent start values is a later mode.
     - wave bench at every corner (recon_rms_mv, the stretch row reconstruction); the datasheet's section on the
       input range
   * - t5
     - The remaining benches add about 15,000 CPU s, which seven cores absorb beside the single-threaded measure run,
       with no room for a second whole-channel deck.
     - minor
     - No whole-channel deck is added. The new benches have budgets (model 5 minutes, wave 3 minutes a corner), the
       planted sampling fault reruns the model bench instead of 20 mc seeds, and the core's configuration runs beside
       the channel's.
     - CI's wall and CPU times, printed by .ci/run and recorded in the README
   * - W1
     - On the first rising edge after reset release xfer rose while track, a falling-edge flip-flop, was still low, so
       phasegen raised phi2 and then phi1e and phi1 on top of it 20 ns later. phi1e and phi2 overlapped by 244 ps
       above 0.6 V at tt, once after every release. int_reset held every node that the overlap joined, so no charge
       was left behind.
     - minor
     - xfer is gated by running, so it first rises at the s1 edge of the first cycle, after track has opened.
     - logic bench (track_opens_with_xfer_closed, over every track opening from reset on)
   * - W2
     - The architecture's cycle table still gives the old closing edges of track (s1 rising edge) and phi2 (xfer
       closing).
     - minor
     - The datasheet's section on the sampling instant gives the windows as the controller and phasegen now make them.
     - the datasheet; the logic bench's windows check holds the controller to that table
