# Design failures

Each entry is a failure met while building nowtap, with its cause and fix.

## Measure bench decoded 885 for a code of 128

- Seen in: the decode test of the measure bench (tests/test_measure_decode.py), on a synthetic frame.
- Cause: ngspice's `vector(20)` holds 0 to 19, not zeros, so bits that read 0 kept their index as a weight.
- Fix: the bit vector starts as `0 * vector(20)`, and each bit is set to 1 only where dout is above half the supply.

## Front end read a step of 19.2 mV at +10 mV

- Seen in: the integrator step bench at tt.
- Cause: the raw-side input mux device had its gate and source swapped, so tap reached the plate through the wrong path.
- Fix: pin order of the mux device corrected, after which the step read 6.18 mV against 6.25 mV.

## Summing nodes drifted to 0.5 V after reset release

- Seen in: the integrator step bench at tt.
- Cause: the bottom plates float in phi2, so nothing restores the summing nodes' common mode after reset. It followed the
  output common mode while the CMFB was still settling.
- Fix: CMFB refresh capacitors raised from 50 fF to 100 fF, and the release comes only after the CMFB has settled (the
  controller's 32-cycle warm-up). Junction leakage of those nodes over a long count at ff_hot is not simulated yet.

## Output common mode 20 to 40 mV under vcmo

- Seen in: the startup bench at tt and ss_cold.
- Cause: the CMFB-controlled PMOS sources had only 0.14 V across them.
- Fix: vbpc lowered and the sources widened from 24 um to 28 um. The error is 11 mV at tt and about 25 mV at ss_cold,
  which still misses the cmfb_startup row there.

## OTA gain 52 dB at tt

- Seen in: the ota bench at tt (held output over the summing-node difference), and as a step that shrinks from 6.19 mV
  to 6.12 mV over 16 cycles in the integrator step bench.
- Cause: not isolated yet. The folded branches are likely short of headroom, so a cascode or a current source sits near
  triode.
- Fix: open. Gain boosting of the NMOS cascodes is the planned fallback. The row is listed in signoff/pending.

## AC deck of the OTA found no operating point

- Seen in: a first ota deck that froze the switches and broke the loop with a large L and C.
- Cause: the frozen netlist's operating point did not converge under gmin or source stepping. The cause is not known.
- Fix: the ota bench now takes the gain and the phase margin from a transient of the integrator with its real phases
  and loads, after the CMFB has settled. The margin is estimated from the overshoot of the loop's step response.

## Comparator offset of +75 mV at tt

- Seen in: the comparator threshold bench at tt.
- Cause: a fast tail (4u/0.13u) pulled both StrongARM gates down by 0.3 V in 100 ps. That charge flowed back through
  input switches passing 0.75 V on one side and 0.35 V on the other, whose resistances differ, so the common-mode kick
  became differential.
- Fix: a weak long tail and wide input switches with the PMOS three times the NMOS. The residual is 0 to 0.5 mV at tt and
  1 to 1.5 mV at ss_cold.

## Comparator disturbed the held integrator outputs by 30 mV

- Seen in: the comparator threshold bench at tt, 1 ns after ck_eval.
- Cause: ck_cmp reset the StrongARM on the edge that opens the input switches, so the gates and bottom plates were
  bootstrapped above vdda and the switch junctions leaked.
- Fix: the StrongARM clock is held by a NOR latch until ck_ref rises, then delayed by a kit delay cell. The disturbance
  1 ns after ck_eval is now 0.14 mV or less at every corner.

## Strobe lost inside the delay line

- Seen in: the delay bench at tt, after about 22 taps.
- Cause: only one of the two inverters of each tap was starved, so the falling edge ran about ten times faster than the
  rising edge and caught it.
- Fix: the NMOS of every inverter is starved, so each edge passes one starved stage per tap.

## Delay step of 0.55 ns at mid trim

- Seen in: the delay bench at tt.
- Cause: the starved nodes were too lightly loaded.
- Fix: inverters doubled to 2u/1u, which gave 1.07 ns at trim 8 and 0.995 ns at trim 10.

## Whole-channel transient slower than planned

- Seen in: the first timed channel runs at tt, and the first CI run, where the channel bench (45 minutes) and the
  measure bench (100 minutes) timed out at every corner.
- Cause: ngspice reduces trtol from 7 to 1 once XSPICE devices (the d_cosim bridges) are present. The tapped delay line
  held 689 of the channel's 1009 transistors, and its whole length of 55 taps switched twice in every cycle. A 3 us
  probe at tt took 103 CPU seconds with the line left out and over 600 with it.
- Fix: xtrtol=7 in the simulator options and a new delay line. Its base and line are binary stages whose unused
  chains are held, so at code 0 only the pre-delay and the base taps switch. The line is down to about 450
  transistors. At reltol 1e-3 the same 3 us probe took 91 CPU seconds with a line of this kind, against 436 with the
  old line, but see the next entry.

## Whole channel stopped with 'timestep too small'

- Seen in: the measure bench at tt and the channel bench at tt, ss_cold, ff and ff_hot, all run at reltol 1e-3, and
  two direct runs of the measure deck at reltol 1e-4 at tt, which stopped at 5.2 us (an earlier line variant) and
  25.5 us (the current netlist). With the shortened rig (200 ns ramp, release at 400 ns) a direct run of the channel
  deck at tt with gear at reltol 1e-4 stopped at 0.5786 us, and a derived measure deck on the old rig timing at
  reltol 1e-3 with trap stopped at 1.1796 us.
- Cause: not isolated. Both short stops came as the strobe's rising edge left base stage 1 (bo1 rising through 0.2 to
  0.5 V) 0.4 to 1.4 ns before an s0 edge, with the step at 100 to 600 ps. At that instant the held NAND2 xgb2d of the
  line charges its stack node net1 (0.24 to 0.33 V) through its top device, and the PMOS stack nodes net2 and net3 of
  phasegen's NOR3 xnphi2 sit at 1.34 and 1.36 V, 0.15 V above vdda. At reltol 1e-3 with trap the base-stage nodes
  (pt14, pt15, b0_d, b1_d, bo0) alternate by 30 to 50 mV from point to point, and bo0 overshoots to 1.24 V. Newton
  then fails at every step down to 6e-21 s with no trouble node named, so a device or a stored charge, not a node
  tolerance, refuses the step. A 1 Meg resistor from each of the line's NAND2 stack nodes to ground, or from each of
  phasegen's NOR3 stack nodes to vdda, let the gear run pass 1.2 us, so neither set of nodes is the cause by itself.
- Fix: open. The whole-channel decks run trap with KLU at reltol 1e-4, which passed the channel bench at tt and
  ss_cold, and gear passed the channel deck at tt with the phasegen resistors in place. A stop remains possible in any
  run.

## Channel and measure benches over their CPU budgets

- Seen in: the channel bench at tt (trap with KLU, reltol 1e-4), 1045 CPU s for 8.78 us against 12 minutes.
- Cause: the warm-up after reset is 32 integrator cycles (5.1 us), over half of the run, and the CMFB needs them at
  ss_cold, where the output common mode comes within 0.5 mV of its settled value only after 32 cycles (16 at tt).
- Fix: open. A CMFB preset during reset is being added, after which the warm-up is set from the startup bench again.

## Delay instants 0.13 ns off at a 100 ps step limit

- Seen in: a review of the new delay line, code 17 at tt (trim 9, base 2), which read 16.556 ns in the delay bench and
  16.429 ns at reltol 1e-5 with a 10 ps step limit. The tt step_min of 0.893 ns came from that error.
- Cause: the bench's 100 ps print step was also its step limit, too coarse for the starved edges.
- Fix: a 50 ps step limit, which put codes 17 and 18 within 5 ps of the tight runs.

## Trim range ran out at ss_cold

- Seen in: the delay bench at ss_cold, which chose trim 15 with a mean step of 1.025 ns, while the other corners chose
  6 to 10.
- Cause: the DAC's 14 fixed units left too little current for the slowest corner.
- Fix: 17 fixed units. The pre-delay went from 16 to 15 taps at the same time, because bases 4 to 7 were never chosen.

## Pre-delay of slow taps did not follow the line

- Seen in: the delay bench at all five corners, with a pre-delay of eight taps starved through L = 4 um.
- Cause: the long starving device's current does not scale with the corner as the fine tap's does. Code 0 at base 0
  read +1.7 ns at ff_hot (trim 7) and -5.1 ns at ss_cold (trim 15), a spread the eight base taps could not cover.
- Fix: the pre-delay is made of the same taps as the line, 15 of them.

## Delay bench read code 31 at -9 ns

- Seen in: the delay bench at tt, with a 60 ns wait after the supply ramp.
- Cause: pulses left in the line by power-up were still running out when the s3 edge came, and phi1e fell on one of
  them.
- Fix: the wait is 200 ns, and the phi1e edge is taken only after the s3 falling edge.

## Delay bench found no operating point at ss_cold

- Seen in: the delay bench at ss_cold in the first CI run (trim 8, base 0, code 0).
- Cause: the deck started from an operating point at full supply, and gmin and source stepping both failed at -40 C.
- Fix: each point ramps the supply from zero and waits 60 ns before the s3 falling edge, so the power-up state
  washes out of the line. On the old line at tt, with a 120 ns wait, code 0 read -0.109 ns against -0.104 ns from
  the deck that started at full supply.
