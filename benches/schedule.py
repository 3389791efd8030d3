import os
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from spicetools import MeasureError

ROOT = Path(__file__).resolve().parent.parent
STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
CYCLE = 160e-9
WARM_CYCLES = 4                 # CMFB settling in reset, which takes one cycle at tt
RESET_CYCLES = 2
HOLD_READ = 115e-9              # held output, 5 ns ahead of the comparator clock at s3
START_READ = 135e-9             # start value, 15 ns after the release at s3


@dataclass(frozen=True)
class Segment:
    name: str
    transfers: int
    tap_volts: float = 0.0
    cal: bool = False


def pwl_steps(levels, edges, rise=150e-12):
    """A level source that takes levels[i + 1] at edges[i]."""
    points = [(0.0, levels[0])]
    for level, edge in zip(levels[1:], edges):
        points += [(edge, points[-1][1]), (edge + rise, level)]
    return "pwl(" + " ".join(f"{time:.6e} {value}" for time, value in points) + ")"


def s0(cycle):
    """Cycle c starts at its s0 edge, (c + 1) x 160 ns into the run."""
    return (cycle + 1) * CYCLE


# SEGMENT TIMING
# Each segment holds the integrator in reset for two cycles, releases it at an s3 edge and takes its transfers, as
# the controller does. Its tap and cal levels are set at the first s0 edge of its reset.

class Schedule:
    def __init__(self, segments):
        self.segments = list(segments)

    def release_cycle(self, index):
        return WARM_CYCLES - 1 + sum(RESET_CYCLES + segment.transfers for segment in self.segments[:index])

    def release(self, index):
        return s0(self.release_cycle(index)) + 120e-9

    def stop_time(self):
        last = len(self.segments) - 1
        return s0(self.release_cycle(last) + self.segments[last].transfers) + HOLD_READ + 5e-9

    def reset_source(self):
        edges, levels = [], ["{vdd}"]
        for index, segment in enumerate(self.segments):
            edges.append(self.release(index))
            levels.append("0")
            if index + 1 < len(self.segments):
                edges.append(self.release(index) + segment.transfers * CYCLE)
                levels.append("{vdd}")
        return pwl_steps(levels, edges)

    def level_source(self, levels):
        kept, edges = [levels[0]], []
        for index, segment in enumerate(self.segments[:-1]):
            if levels[index + 1] != kept[-1]:
                kept.append(levels[index + 1])
                edges.append(s0(self.release_cycle(index) + segment.transfers + 1))
        return pwl_steps(kept, edges)

    def held(self, time, differential, index):
        """Start value of one segment and its held output after each transfer."""
        release = self.release_cycle(index)
        start = float(np.interp(s0(release) + START_READ, time, differential))
        instants = np.array([s0(release + 1 + transfer) + HOLD_READ for transfer in range(self.segments[index].transfers)])
        if instants[-1] > time[-1]:
            raise MeasureError(f"the run ends before the last held output of the {self.segments[index].name} segment")
        return start, np.interp(instants, time, differential), instants


# INTEGRATOR DECK

INTEGRATOR_DECK = """nowtap {bench}: integrator segments {names}
.include {header}
.include {stdcells}
.include {netlist}

* Trapezoidal integration with KLU took 30% of the CPU time away. Against gear the steps read within 0.01%, the start
* values within 0.04 mV and the gain up to 1.7 dB higher.
.option method=trap klu

* SUPPLIES AND BIAS
vsup vdda_s 0 pwl(0 0 50n {{vdd}})
rsup vdda_s vdda 0.5
vdig vddd 0 pwl(0 0 50n {{vdd}})
iref vddd ibias pwl(0 0 50n 10u)
xbias vdda 0 ibias vbp vbpc vbnc vbn vcmi vcmo vcmc idl bias
xdac vdda 0 idl vddd 0 vddd 0 vbndl delay_dac

* INPUTS
vtap tap_s 0 {tap}
rtap tap_s tap 50
vtapref tapref_s 0 0
rtapref tapref_s tapref 50
vrefp refp_s 0 pwl(0 0 50n {{0.5*vdd+0.2}})
rrefp refp_s refp 50
vrefn refn_s 0 pwl(0 0 50n {{0.5*vdd-0.2}})
rrefn refn_s refn 50
vcal cal_s 0 {cal}

* PHASES AND RESET
.include {phases}
vrst rst_s 0 {reset}
xbrst int_reset rst_s vddd 0 sg13g2_buf_2
xbrstb int_reset_b int_reset vddd 0 sg13g2_inv_2
xbcal cal cal_s vddd 0 sg13g2_buf_1

* INTEGRATOR AND ITS COMPARATOR
xint vdda 0 tap tapref cal int_reset int_reset_b phi1e phi1e_b phi1 phi1_b phi2 phi2_b refp refn vcmi vcmo
+ vbp vbpc vbnc vbn outp outn integrator
xcomp vdda 0 outp outn refp refn vcmc ck_ref ck_ref_b ck_eval ck_eval_b ck_cmp q comparator

.control
save v(outp) v(outn) v(xint.sump) v(xint.sumn)
tran 1n {stop:.6e}
rusage all
wrdata integrator.txt v(outp) v(outn) v(xint.sump) v(xint.sumn)
.endc
.end
"""
VECTORS = ["outp", "outn", "sump", "sumn"]


def integrator_deck(schedule, bench, header, netlist):
    segments = schedule.segments
    return INTEGRATOR_DECK.format(
        bench=bench, names=", ".join(segment.name for segment in segments), header=header, netlist=netlist,
        stdcells=os.path.expandvars(STDCELLS), stop=schedule.stop_time(), phases=ROOT / "benches/phases.spice",
        reset=schedule.reset_source(),
        cal=schedule.level_source(["{vdd}" if segment.cal else "0" for segment in segments]),
        tap=schedule.level_source([f"{segment.tap_volts:g}" for segment in segments]))
