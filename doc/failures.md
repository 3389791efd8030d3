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
  controller's 32-cycle warm-up). The bottom plates now go to tapref in phi2, so each transfer returns the summing
  nodes toward vcmi less half the differential input. Junction leakage of those nodes over a long count at ff_hot is
  not simulated yet.

## Output common mode 20 to 40 mV under vcmo

- Seen in: the startup bench at tt and ss_cold.
- Cause: the SC CMFB refreshed against vbp, while the top PMOS devices need the gate voltage that makes them carry
  the sink current less half the tail current at their own drain voltage. At ss_cold that gate sat 18 mV below vbp.
- Fix: the CMFB refreshes against vref, the top gate of two eighth-scale replicas of the half circuit, and is preset
  to it during reset. The startup bench reads 6.3 mV at ss_cold.

## OTA gain 52 dB at tt

- Seen in: the ota bench at tt (held output over the summing-node difference), and as a step that shrinks from 6.19 mV
  to 6.12 mV over 16 cycles in the integrator step bench.
- Cause: four stacked saturation voltages left 0.28 V of the 1.08 V supply for 0.4 V of swing per side, so a cascode
  entered triode early, and the plain cascodes' output resistance set 52 dB at tt and 40 dB at ss.
- Fix: both cascodes are gain-boosted, with the fold nodes held at 5/24 and the PMOS cascode sources at 19/24 of the
  supply, and the output common mode at 1/2. The ota bench reads 70.6 dB at ss at 0.2 V per side and 81 dB at tt.

## AC deck of the OTA found no operating point

- Seen in: a first ota deck that froze the switches and broke the loop with a large L and C, and later a deck whose
  servos fed the output difference back to the summing nodes through B sources with a gain of 100.
- Cause: the SC CMFB and the summing nodes have no DC path. The B-source servos drove the summing nodes to tens of
  volts while Newton searched, and gmin and source stepping both failed, after which ngspice ran a transient
  operating point.
- Fix: the AC copy in the ota bench holds its summing nodes, outputs and CMFB node through 1e12 H inductors at the
  values that the transient of the real integrator reached, and converges directly.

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
  ss_cold, and gear passed the channel deck at tt with the phasegen resistors in place. On the merged blocks (boosted
  OTA, coarse pre-delay, 8-cycle warm-up) the clean-clone CI run of 2d7c93a still stopped the channel bench at ss
  (1.716 us) and the measure bench at tt (3.956 us). A 100 ps step limit carried the ss channel deck through, at
  65,691 time points and 994 CPU s against 30,294 points and 555 s unlimited at ss_cold, so the channel deck keeps it.
  The measure deck would need about 105 CPU minutes at that limit, so it stays open.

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

## Batched delay bench spent 900 time points on a strobe

- Seen in: the first version of the batched delay bench at tt, a four-strobe check run (trim 5, base 3) with the
  25 MHz clock and the controller's windows running in every 160 ns cycle.
- Cause: every source edge restarts the step control from a small step, so each clock and window edge cost 30 to 100
  time points even where nothing else switched, and a strobe at code 0 took about 900.
- Fix: the bench keeps only the two clock edges around the strobe, moves the other window edges to the code change,
  holds xfer and evaluate low and packs the strobes 120 ns apart. The cost check keeps the real cycle.

## Delay instants 45 ps off at a 2 ns step limit

- Seen in: check runs of the batched delay bench at tt (trim 5, base 3, codes 0, 15, 16 and 31) against a run at
  reltol 1e-5 with a 10 ps step limit. Code 31 read 44.7 ps early, and 33 ps late with trtol=1 added.
- Cause: between edges the step grows to its limit on the slow starved ramps, and the truncation error adds up
  along the taps.
- Fix: a 0.5 ns step limit, within 7.5 ps of the reference at about the same CPU time (84 s against 80 s for the
  four strobes).

## Coarse pre-delay spread the base codes over 2.5 taps

- Seen in: search runs of the delay bench on the first coarse pre-delay, three taps of inverters five times wider.
  The base estimates were 3.6 at ss_cold, 4.7 at ff and 6.1 at ff_hot, and tt chose base 5, where the fine
  pre-delay had chosen 3 or 4 at every corner.
- Cause: not isolated. A coarse tap is shorter than five fine taps by an amount that changes with the corner, most
  at ff_hot. The likely reason is that the wider PMOS of the next coarse inverter switches earlier on the starved
  edge.
- Fix: every code stayed inside 0 to 7, so the tracking was kept and the coarse taps were made 5.5 times wider,
  which moves the base codes toward the middle of the range. Narrowing them to 4.5 times moved the tt estimate the
  wrong way, to 5.9.

## Delay bench stopped with 'timestep too small' at ff_hot

- Seen in: the search run of the delay bench at ff_hot with coarse taps 4.5 times wider, at 650.4 ns, 10 ns after
  the s0 edge of the strobe at trim 12, base 0 and code 0, with 983 of 4,246 time points rejected.
- Cause: not isolated. The stop came while the strobe's trailing edge left the pre-delay for the base stages, as in
  the whole-channel stops. With taps 5.5 times wider the run stopped at 274.1 ns instead, 5.9 ns ahead of the first
  s0 edge, and at 295.9 ns with the NAND inputs in the old order. Removing the line's current probe did not help.
  The same
  run with taps five times wider did not stop.
- Fix: a 0.25 ns step limit in place of 0.5 ns, with which the run completes in about the same CPU time (72.9 s
  against 74.2 s for the four search strobes), because it needs fewer iterations per point.

## Delay sweep instants up to 44 ps off the reference

- Seen in: the delay bench at tt (trim 6, base 3) against a run at reltol 1e-5 with a 10 ps step limit. In the
  32-code sweep code 31 read 43.5 ps early and code 16 33.2 ps late, so the step from code 15 to 16 read 1.066 ns
  against 1.007 ns. A four-strobe run with the same settings read the same codes within 29.6 ps, and code 31 in the two
  runs differed by 58 ps.
- Cause: not isolated. Code 0, the first strobe of both runs, read the same in both, so the error depends on the
  strobes that went before it. Solver error of the 0.25 ns step limit at reltol 1e-4 is the likely cause.
- Fix: open. A tighter step limit costs CPU time that the bench does not have. The step rows hold with 64 ps of margin
  or more at every corner.
- Seen again in: a tighter comparison at tt against a four-strobe run at reltol 1e-5 with a 10 ps step limit (codes 0,
  15, 16 and 31 at -0.330, 14.499, 15.509 and 30.438 ns). A four-strobe run at the bench's settings read within 31 ps
  of it, but the 32-code sweep read code 31 73 ps early and the step from code 15 to 16 88 ps high. Still open.
- Seen again after phasegen's phi2 gate became a NOR4, in signoff sim runs of c913ee2's tree at tt: the reference
  (reltol 1e-5, 10 ps limit) read codes 0, 15, 16 and 31 at -0.1656, 14.6611, 15.6725 and 30.6009 ns, and the
  bench's sweep read them 7.7, -28.2, +48.1 and -33.4 ps off, with the step from code 15 to 16 1.0877 ns against
  1.0114 ns.
- Attempts at tt, each a whole delay bench run: a 0.1 ns step limit read within 29.5 ps of the reference and the step
  from code 15 to 16 within 7 ps, but took 957 CPU s against the 10-minute budget; reltol 2e-5 and a 0.05 ns step
  limit had not finished after 20 minutes. None is kept, so the bench stays at 0.25 ns, and the step rows keep at
  least 62 ps of margin at every corner.

## CMFB preset pulled vcmo 270 mV low

- Seen in: the first transient of the boosted OTA at tt, in its initial operating point with int_reset high.
- Cause: the CMFB replica used other finger widths than the main devices (a single 7.5 um sink finger against 10 um
  fingers, 4 um tail fingers against 8 um), so the top devices at vref carried about 6 uA per side less than the sinks
  took, and the preset switches drew the difference from the vcmo divider.
- Fix: every mirror on vbn and vbp and every replica use the main devices' finger widths (2.5 um for vbn, 4 um for
  vbp). vcmo then sits within 4 mV of half the supply in reset.

## Booster loop margin of 13.8 deg

- Seen in: the ota bench at tt, in the loop of the NMOS cascode's booster.
- Cause: the booster's mirrors (2 um / 1 um at 2.5 uA) put two poles near 200 MHz, just above its 120 MHz crossover.
- Fix: mirrors of L = 0.3 um and a capacitor at each booster output, 80 fF for the NMOS cascodes and 50 fF for the
  PMOS cascodes, after 57.4 deg at ff with 50 fF.

## Differential loop margin of 30 deg

- Seen in: the ota bench at tt, with the crossover at 120 MHz in transfer and 127 MHz in hold.
- Cause: the 80 uA input pair drove only the feedback network and the comparator, so the main loop crossed above the
  boosters and near the fold-node pole.
- Fix: 400 fF from each output to vssa, which moves the crossover to 64 MHz in transfer and 88 MHz in hold at tt.

## Hold-state operating point failed at ff

- Seen in: the ota bench at ff (1.32 V, -40 C), in the AC copy's hold state, after the transfer state had converged.
- Cause: in hold both plates of the sampling and refresh capacitors and the comparator's top plates float, held only
  by 1e12 Ohm of rshunt. Gmin and source stepping failed, and the transient operating point stopped.
- Fix: rshunt is 1e9 Ohm for the hold-state runs. The gain is read in the transfer state at 1e12 Ohm.

## Benches ran at a 50 ps step limit

- Seen in: the ota bench, whose 1.3 us transient took 141 CPU s, and the startup bench, 239 CPU s at ss_cold.
- Cause: ngspice takes the print step as its step limit, and the decks asked for 0.05 ns and 0.2 ns.
- Fix: 0.5 ns in the ota bench (47 CPU s for the transient) and 1 ns in the startup bench (107 CPU s), with
  cm_error_mv 6.3363 against 6.3388 and v0_mv within 0.001 mV of the 0.2 ns run at ss_cold.

## Hold-phase common mode read inside the comparator's decision

- Seen in: the ota bench at tt, where the output common mode read 23 mV lower in hold than at the end of transfer.
- Cause: the reading fell 18 ns after s3, while the StrongARM fired and kicked its top plates, which the coupling
  capacitors pass to the outputs.
- Fix: the ota and startup benches read the hold state 1 ns before s3, where the comparator samples.

## Hold bench found no operating point at ss_cold

- Seen in: the first run of the hold bench at ss_cold, which starts at full supply.
- Cause: the SC CMFB node and the capacitor plates that float in the initial phase state have no DC path, and gmin
  and source stepping both failed at -40 C.
- Fix: rshunt of 1e12 Ohm in the hold deck, as in the ota deck.

## Hold bench over its CPU budget

- Seen in: the hold bench at tt, 376 CPU s with a 1 ns step limit and 371 with 2 ns, against 300.
- Cause: the 148 cycles cost their points at the clock edges, where the step limit does not bind.
- Fix: trapezoidal integration in the hold deck, 283 CPU s at tt, with the drift 0.06 mV and the -5 mV steps
  0.0002 mV from the gear run.
- Seen again in: the clean-clone CI run of b8c34f7 (325 to 395 CPU s) and signoff sim runs at tt, ss_cold and ff
  (336, 291 and 376 CPU s).
- Cause: about 380 accepted time points a cycle, most of them within a nanosecond of the eleven phase edges, where the
  truncation error sets the step, and the print step of 2 ns, which was also the largest step.
- Fix: trtol=20, a 20 ns step limit and KLU take 30% of the Newton iterations away (226, 198 and 234 CPU s). Against
  gear at reltol 1e-4 the drift reads within 0.08 mV and the -5 mV steps within 0.01 mV.

## Mismatch bench read a zero reading of exactly 0 at every seed

- Seen in: the first mc runs at tt (three seeds), where zero_reading_mv read 0 at every seed.
- Cause: the model started both conversions from the transistor start value, so the calibration and the raw zero
  conversion gave the same whole count whatever the mismatch, and the figure sat at its floor.
- Fix: the model reads each conversion at its worst over start values spread across one step, as reset and sampling
  noise place them, for the calibration and the raw conversion independently. The nominal tt run then read 0.068 mV,
  one code at 128.

## Mismatch and threshold benches limited to a 0.1 ns step

- Seen in: the first mc run at tt, 172 CPU s for the integrator deck and 104 CPU s for the threshold deck.
- Cause: the transient's print step of 0.1 ns is also ngspice's largest time step.
- Fix: a 1 ns print step. The step ratio moved by 0.02%, the start value by 0.017 mV and the threshold not at all,
  and the two decks took 95 and 39 CPU s.

## OTA bench could not run on a flat integrator

- Seen in: the ota deck of a253e3d, run by hand at ss on the integrator schematic flattened with extraction net names
  (tools/flatten_cell.py), which stopped with "unknown subckt: ... frontend".
- Cause: its AC copy was assembled from the integrator's sub-blocks, which a flat extraction no longer holds, and it
  probed v(xint.xota.cmfb), which becomes xint.xota_cmfb.
- Fix: the ota bench is a command bench (benches/ota.py). It runs the transient on the cell as supplied and writes a
  probed copy of that cell by net name. On the flat stand-in it gave the same figures as on the schematic at tt and
  ss, and on the extraction it gave core_gain of 70.4 (ss) to 85.5 dB (ff).

## Delay and channel benches read sub-blocks that the extraction does not hold

- Seen in: the delay bench on the extracted core at all five corners, which stopped with "unknown subckt: xfe ...
  frontend", and the channel bench's prediction, which looked for the frontend subcircuit and capacitors named xcsp.
- Cause: both benches reached inside the integrator by subcircuit and instance names of the schematic.
- Fix: the channel bench flattens the integrator with the extraction's names and finds Cs, the pedestal unit, Cf and
  the pedestal divider by the nets that they join. Both the schematic and the extraction give a predicted count of 12
  at +100 mV. The delay bench first loaded phasegen with the whole extracted integrator held in reset, but its search
  took 2.2 times the CPU (151 s against 73 s at ss), every corner ran past the bench's 20 minutes, and at ss the first
  codes of the sweep read steps of 1.85 and 1.57 ns while the OTA's bias settled. It now reads the front end's
  schematic (spice/frontend.spice) as phasegen's load, as before the core was drawn, and chose the codes of
  benches/trim_codes.csv at every corner again.

## Layout of the integrator core

- Seen in: the first DRC and LVS runs of layout/integrator.py.
- Causes and fixes:
  - KLayout ended with status 0 on a script error, because it swallows SystemExit. The script prints the error and
    leaves through os._exit(1).
  - The PMOS wells floated in LVS ("port vdda lacks 40 sg13_lv_pmos body"), because the n-taps had no Via1 up to their
    stubs. Every tap has its via. This slip is now the planted layout fault (tap_via_missing).
  - The kit's ntap1 draws nBuLay, which gave NBL.a width errors and NBL.c and NBL.d spacing errors between wells of
    different nets. The core uses its own n-tap of Activ, Cont and Metal1 inside the NWell.
  - The 22 um tail PMOS had one tap at one end (LU.a). Devices wider than 12 um get taps at both ends.
  - A via of the inverter's input sat off the 5 nm grid, and trunks with one via were under the Metal4 minimum area.
    Every box is snapped to 5 nm, vias are centred on the grid and trunks are at least 0.6 um long.
  - Trunks on the left edge, adjacent over 300 um, gave sump and sumn 211 and 250 fF and 106 fF between them. The two
    sides are mirrored about a central spine with vssa shields, which gave 142.8 and 143.6 fF and 8.5 fF between them.

## Delay bench over its CPU budget

- Seen in: the clean-clone CI run of b8c34f7 (674 to 756 CPU s a corner) and signoff sim runs at tt, ss_cold and ff
  (644, 715 and 755 CPU s), then 707 to 812 CPU s once the line's last coarse tap drove a dummy inverter.
- Cause: each of the 36 strobes costs about 5,700 Newton iterations, and every one of the deck's roughly 580
  transistors (383 of them in the line) is evaluated at every iteration.
- Attempts: strobes packed to the length of their code saved 7% but left the line's vbn 0.4 mV low at the next
  strobe, so code 31 read 76 ps late. A first s0 at 120 ns instead of 280 ns read the first strobe 386 ps early.
  trtol=14 or reltol=2e-4 saved 14 to 16% and moved code 31 by 0.2 ns. maxord=3 and itl4 changed nothing.
- Fix: open. It needs a line with fewer transistors or a larger budget.

## Measure bench stopped in the strobe's trailing pass

- Seen in: the measure bench at tt (trap with KLU, reltol 1e-4), at 3.956 us in the clean-clone CI runs of 2d7c93a
  and b8c34f7 and again in a direct run, and at 3.476 us in the same deck with a 3.8 ns step limit. Both stops came
  15.6 ns after an s0 edge, while the strobe's slow falling edge (about 10 ns) left the third coarse tap (pt3) for
  base stage 0, with the step near 300 ps. pt3 drove the two NAND2 gates of base stage 0 and two gate loads whose
  drain, source and bulk sat on one rail (xlpn, xlpp). Newton then failed at every step down to 6e-21 s, and KLU
  reported the matrix singular at an internal node of a bias divider resistor.
- Tries: 10 us of the same deck passed with the two gate loads removed (126 CPU s a microsecond), with gear (159),
  and with time points forced every 100 ps from s0 to s0 + 25 ns (191). Removing the loads at reltol 1e-3 still
  stopped, at 1.379 us, 1.2 ns before an s0 edge as the rising edge left the base stages, and the whole measure deck
  on the extracted core with trtol=20 (which took 30% of the hold bench's iterations away) stopped at 1.081 us,
  21 ns after an s0 edge. So the cause is not proven, and no looser setting is left to cut the measure run's
  4,960 CPU s toward its 45-minute budget.
- Fix: the last coarse tap drives a dummy coarse inverter (its output free) in place of the two rail-tied loads.
  The delay bench's search then chose the codes of benches/trim_codes.csv at every corner again, and the whole
  measure run at tt on the extracted core went through to the frame in 4,960 CPU s.

## Measure bench counted low bits as missing

- Seen in: that first whole measure run, which printed "7 bits of the frame are missing" for a frame that read
  Ncal = 129 and Nraw = 64.
- Cause: a bit counted as missing when its level read below 0 V, meant for the -1 that a failed measure leaves, and
  a low bit on dout reads 1 to 2 uV under ground through its kit buffer.
- Fix: a bit is missing only below -0.5 V. The decode test now has low bits 1.7 uV under ground.


## CMFB settled 22 mV off its reference at ss_cold on the extracted core

- Seen in: the startup bench at ss_cold on the extracted core (signoff sim of the working tree of f459291), with
  cm_error_mv 22.3 and warm_cycles 26 against 6.34 and 4 on the schematic, and at the ss_bcs_cold crossing (20.9 mV,
  26 cycles). The output common mode moved 20 mV off vcmo at reset release and stayed there. The other four corners
  read 1.9 to 2.9 mV.
- Cause: the extracted wiring capacitance. The same deck with the 893 wiring capacitors of the extraction left out
  read 5.49 mV and 2 cycles. Among them the CMFB node couples 14.0 fF to the OTA's tail node and the replica
  reference vref 10.8 fF to it, and the tail moves with every transfer, so each refresh samples a kicked cmfb or vref.
  Which coupling sets the offset is not isolated yet.
  Leaving out only the wiring capacitors of the CMFB's refresh nodes (csop, cscp, cson, cscn) read 6.88 mV, leaving
  out only the 2.05 fF from phi1_b to csop read 10.9 mV, and that one with the 4.9 fF from int_reset to cson read
  8.6 mV. Neither coupling has a partner on the other side, so the two sides were not routed alike there.
- Fix: the refresh nodes csop and cscp (and their partners) joined the sensitive nets of the layout script, which
  shields and spaces their tracks (the core grew to 141.0 x 422.0 um). Both couplings went below 1 fF, and the startup
  bench read 8.26 mV at ss_cold and 1.06 to 1.63 mV at the other corners. warm_cycles still read 26 at ss_cold (next
  entry). A measure run of the shielded core at tt (signoff sim of 7854b9e) read Ncal 130 and Nraw 64, an error of
  0.154 mV.

## CMFB warm-up of 26 cycles at ss_cold

- Seen in: the startup bench at ss_cold on the shielded extracted core, with cm_error_mv 8.26 and warm_cycles 26.
- Cause: the 0.5/1 um refresh and transfer switches of the CMFB have 261 kohm at ss and -40 C near 0.52 V (9.3 kohm at
  tt), so a 22.5 ns phi1 took only about a third of the refresh capacitors' error out, and the 10 mV common-mode step
  at reset release shrank by a tenth a cycle. After release the replica reference was within 0.2 mV of the top gate
  voltage that the loop settles to, so the reference was not the cause.
- Attempt 1, not kept: switches of 2/4 um read 4.13 mV and 2 cycles at ss_cold, but their charge moved the running
  common mode about 6.5 mV off the preset at ff and ff_hot, which then read 26 cycles.
- Fix (attempt 2): every refresh and transfer switch doubled to 1/2 um. The startup bench (1 us ramp, trapezoidal
  integration) then read 2.14 (ss) to 4.89 mV (ss_cold) and 1 to 2 cycles at the five corners on the extracted core.
  The common mode still moves 9.9 mV at reset release at ss_cold. What sets that step is not fully explained. About
  1.3 mV of it is the preset sitting off vref and vref moving at release, and removing the preset switches made it
  75 mV.

## Booster loop margin of 57.4 deg at ff on the extracted core

- Seen in: the ota bench in the clean-clone CI run of f459291, where the NMOS booster loop read 57.4 deg at ff and
  60.3 at ff_hot, and the differential loop in hold 59.8 deg at ff, against 62.9 deg worst on the schematic.
- Cause: the extraction's wiring capacitance on the fold nodes and the booster outputs lowered the booster loop's
  second pole.
- Fix: the NMOS booster's compensation capacitor from 80 to 100 fF. A run of signoff/nowtap_core.toml then read
  pm_deg from 61.3 (ff) to 67.9 deg (ss_cold), with DRC and LVS clean and the booster's unity-gain frequency at 57 MHz
  at ff, and the channel step ratio stayed 1.0055 to 1.0069 at ss_cold and ff. With the wider CMFB switches it read
  61.26 to 67.86 deg.

## Planted sampling-unit fault not caught on the extracted core

- Seen in: the clean-clone CI run of f459291, where sampling_unit_missing left spec:mc_10mv met at every seed.
- Cause: its patch took the fifth unit of each side out of the front end's schematic only, while every bench of
  signoff/nowtap.toml simulates the extraction of the drawn array, which still held five.
- Fix: the patch also draws those array positions as dummies, and the fault rebuilds the layout (build = "make
  layout"). A two-seed mc run of the patched tree read mc_10mv at 2.09 and 2.15 mV.

## Extracted-core benches over their CPU budgets

- Seen in: the clean-clone CI run of f459291, where the startup bench took 175 to 211 CPU s a corner (180 s budget),
  the hold bench 279 to 339 s (300 s), the mc bench about 162 s a seed (120 s) and the channel bench 1,096 to 1,220 s
  a corner (720 s). The extraction holds one transistor a finger, 233 in the integrator against 84 instances in its
  schematic, and every transistor is evaluated at every Newton iteration.
- Startup: a fifth of the iterations went into the 10 us supply ramp. Attempt 1, kept: a 1 us ramp, with the readings
  unchanged at tt and cm_error_mv 0.39 mV higher at ss_cold. Attempt 2, not kept: a 20 ns step limit saved less than
  attempt 3 and moved the start value and the common mode by up to 0.04 mV. Attempt 3, kept: trapezoidal integration
  with KLU, within 0.006 mV of gear on the common mode and 0.002 mV on the start value at four corners. signoff sim
  then read 92 (ss_cold) to 110 s (ff).
- Hold: the rows fix 130 zero-input transfers and the near-threshold sequence, so no simulated time could go.
  Attempt 1, not kept: reltol=2e-4 stopped with 'timestep too small' at tt. Attempt 2, kept: trtol=40, which read the
  drift 0.31 (tt) to 1.07 mV (ff) off the gear run (0.96 mV at ff with trtol=20) and the near-threshold step within
  0.12 mV, for 211 to 230 s in the clean-clone CI run of 3f3c9f3. It then stopped with 'timestep too small' at 5.4 us
  at the crossing of ff devices with wcs passives at 105 C, where trtol=20 ran through in 252 s, so the deck is back
  at trtol=20.
- Mismatch: attempt 1, not kept: a 20 ns step limit moved the start value by 0.15 mV and the counts by one. Attempt 2,
  kept: a warm-up of 4 cycles in place of 8 (every figure within 0.001 mV of the 8-cycle run), and trapezoidal
  integration with KLU in both decks (step ratio within 0.013%, start value within 0.04 mV and raw offset within
  0.0043 mV of gear), about 87 s a seed in signoff sim. In the clean-clone CI run of 3f3c9f3 the threshold deck of
  seed 12 stopped with 'timestep too small' at 3.48 us, where gear ran through in 37 s, so the threshold deck is back
  on gear with its 1 ns limit and only the integrator deck runs trapezoidal integration. The CI run of 3213bf2 then
  read 105 to 125 s a seed, over the budget at 4 of 20 seeds, and the hold deck at trtol=20 288 to 351 s a corner.
- Channel: attempt 1, not kept: no step limit ran tt in 503 s but stopped with 'timestep too small' at ff, 17.2 ns
  after an s0 edge as the strobe's falling edge left the base stages. Attempt 2, not kept: temporary breakpoints every
  200 ps from s0 - 7 to s0 + 3 ns and from s0 + 13 to s0 + 21 ns passed ff in 835 s. Attempt 3, kept: the same
  breakpoints from s0 - 2 to s0 + 0.5 ns and from s0 + 14 to s0 + 19 ns, 550 (ss) to 667 s (ff) in signoff sim at all
  five corners, 528 to 597 s in the clean-clone CI run of 3f3c9f3 and 675 to 799 s in that of 3213bf2, where ff
  was over its budget again. The first step is read in ck_eval, inside the comparator's kickback, where trapezoidal integration
  without a step cap reads it 0.24 mV above gear, so first_step_ratio at tt moved from 1.0026 to 1.0073. At s2 + 15 ns
  the two agree within 0.012 mV.

## Measure bench over its CPU budget on the extracted core

- Seen in: the clean-clone CI run of f459291 (4,548 CPU s at tt, 132 s a simulated microsecond) and a signoff sim run
  of 7854b9e (3,874 s, 220,585 time points), against 45 minutes.
- Cause: the 193 integrator cycles that the two counts need are all simulated, at about 26,900 Newton iterations a
  microsecond of 3.9 to 5.1 ms each. In a 0.48 us window at tt, holding the delay line's input low took 34% of the
  iterations away, and leaving out only the chains of the line stages, which stay quiet at tap code 0 (186 of about
  1,000 transistors), took 22% of the CPU away.
- Attempts: reltol 1e-3 stopped at 1.379 us, trtol=20 at 1.081 us and chgtol=1e-13 at 0.578 us, each with
  'timestep too small', and clock edges of 20 ps in place of 100 ps saved 1% of the points.
- Fix: open. The budget needs a line with fewer idle transistors.

## Mismatch bench read a zero reading of exactly 0 at one seed

- Seen in: an mc run of the trapezoidal decks, where seed 2 read zero_reading_mv 0.0000 with nraw_zero equal to ncal.
- Cause: the model's start-value shares stopped at seven eighths of a step, so a code edge in the last eighth was
  missed, and when the raw and the calibration edges both fell there every pair of shares gave the same count.
- Fix: a ninth share just short of a whole step. A three-seed run then read zero_reading_mv 0.066 to 0.178 mV, where a
  seed whose raw and calibration edges lie a code apart reads two codes at its worst.


## Model bench read a unit capacitor of 191 fF at tt

- Seen in: the first model bench run at tt on the extracted core, which printed unit_ff = 190.97.
- Cause: the printed unit was a mean over the four cap_cmim geometries of the integrator and the comparator, so the
  larger Cf and Cc plates pulled it up. The unit feeds only the printed figure, so no row moved.
- Fix: the unit is the integrator's most common cap_cmim geometry at the corner's value, which reads 49.99 fF at tt.

## Wave bench refused its own test integrator

- Seen in: the wave bench's unit test after its capacitor ratio moved to the model's channel.
- Cause: the test netlist held the + side only, and the model balances the charge of both summing nodes, so it found
  no capacitor between sumn and the - bottom plate and stopped, as it must.
- Fix: the test netlist holds both sides, with the pedestal taps an eighth of refp - refn apart.

## Channel bench over its CPU budget at every corner

- Seen in: the clean-clone CI run of 6c7456d, 861 (ss_cold) to 950 s (ff) a corner against 12 minutes, where the run
  of 3213bf2 read 675 to 799 s.
- Cause: the time points were the same in both runs (33,390 to 38,203 a corner), so the cost of each point rose by
  about a fifth. In this run the core's configuration ran beside the channel's, which put up to ten runs on eight
  cores while the channel bench ran.
- Fix: open, listed in signoff/pending. The channel deck's cost per point has to fall, because the two configurations
  keep running side by side to hold CI's wall time.

## Zero-input residual of 0.181 mV at worst over 20 seeds

- Seen in: the mc bench of the clean-clone CI runs of 3213bf2, 6c7456d and b1c2d8a, where the worst seed read
  0.181 mV against the specification's stretch goal of 0.15 mV (mc_zero, the binding row, is 0.5 mV).
- Cause: the codes. At 0 V one code is 1.28 V / 128^2 = 0.078 mV of reading, and over the start-value spread each of
  the raw and calibration codes takes two values. A seed whose raw and calibration code edges fall a code apart
  therefore reads two codes (0.157 mV) at its worst, whatever the offsets.
- Attempts, on the model with the 20 seeds' integrator and threshold runs of the CI run of b1c2d8a
  (tools/zero_residual.py):
  - a pedestal worth 8 mV in place of 10 mV read 0.1405 mV at worst (Ncal 134 at that seed);
  - a pedestal worth 6.4 mV read 0.0773 mV (Ncal 183);
  - a sampling capacitor of 4 units in place of 5 read 0.1138 mV (Ncal 151).
- Fix: none kept. The specification fixes the pedestal at 10 mV of input. Each change gives finer codes only by
  making every conversion a quarter or more longer, and the measure run, which already sets CI's wall time at about
  80 minutes, would then take CI past its 100 minutes. The stretch row stays unmet at 0.181 mV.

## Measure bench stopped 18 ns after s0 on the flip-flop windows

- Seen in: the clean-clone CI run of b1c2d8a, where the measure deck at tt stopped with 'timestep too small' at
  14.998 us, 18.2 ns after an s0 edge in the calibration conversion, as the strobe's falling edge left the base
  stages. Its time points and CPU time up to there matched the earlier runs (about 6,300 points and 150 CPU s a
  simulated microsecond). The controller's windows and phasegen's NOR4 had moved the deck's time points.
- Cause: the same weak spot as the channel deck's stop at ff, the strobe's slow edges in the base stages.
- Fix: the step pacer of the channel deck (a temporary breakpoint every 200 ps from s0 - 2 ns to s0 + 0.5 ns and from
  s0 + 14 ns to s0 + 19 ns) moved into benches/rig.spice, which both whole-channel decks include. The measure run of
  the clean-clone CI run of c913ee2 then went through to the frame, with 260,871 time points (219,656 before) and
  5,836 CPU s, which put CI's wall time at 106 minutes.
- Attempt after that CI run, kept: the pacer's rising-edge window left out of the measure deck (a signoff sim run at
  tt of c913ee2's tree with that one change, alone on the machine) went through to the frame with 239,763 time
  points and 4,545 CPU s, reading 0.0775 mV and 0.257 mA as the CI run did. The rig now holds the pacer and each
  whole-channel deck its windows: the channel deck, which runs at every corner and stopped at ss on the rising edge,
  keeps both, and the measure deck, which runs at tt only, paces the falling edge alone. In the clean-clone CI run of
  703a2d3 the measure deck made the same 239,763 time points in 5,188 CPU s with the same codes (129 and 64),
  0.0775 mV of reading error and 0.257 mA, and `make test` took 95 minutes of wall time. In that of cc6aa93, with
  nothing else on the machine either, the same points took 5,509 CPU s and the spec step 5,515 s, and `make test`
  took 6,161 s (103 minutes): a 6% spread between runs leaves no margin, and CI's wall time stays open until the measure run
  itself is shorter.

## phi1 rose on top of phi2 in the first cycle after reset

- Seen in: a review of the flip-flop windows, which drove phasegen from the controller's Icarus traces in ngspice at
  tt. On the first rising edge after reset release xfer rose while track, a falling-edge flip-flop, was still low,
  so phi2 rose at once, and phi1e and phi1 rose on top of it 20 ns later (244 ps of overlap above 0.6 V).
- Cause: xfer followed the next slot before the phases were running, while track waits for the falling edge.
- Fix: xfer is gated by running, so it first rises at the s1 edge of the first cycle, after track has opened. The
  logic bench checks at every track opening that xfer is low.
