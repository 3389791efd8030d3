import math
from dataclasses import dataclass

import numpy as np

from model import gain as finite_gain
from model.capacitors import SIDES
from model.conversion import Channel
from model.settling import TRANSFER_WINDOW, settling_error
from model.step import transfer_gains

REFERENCE_VOLTS = 0.4           # refp - refn


@dataclass
class Loop:
    gain: float = math.inf      # OTA DC gain, differential
    ugf: float = math.inf       # unity-gain frequency of the differential loop in the transfer state
    pm_deg: float = 90.0


def sampling_capacitance(network):
    return float(np.mean([network[name].between(nets["bottom"]) for name, nets in SIDES.items()]))


def pedestal_capacitance(network):
    return float(np.mean([network[name].between(nets["pedestal"]) for name, nets in SIDES.items()]))


def channel(network, fraction, loop=Loop(), start=0.0, offset=0.0, threshold_error=0.0, reference=REFERENCE_VOLTS):
    """The conversion of one corner: capacitors, pedestal divider, finite gain, settling, start value, input offset
    and the comparator's threshold error."""
    per_input, per_pedestal = transfer_gains(network)
    switched, total = finite_gain.ratios(network)
    settled = 1.0 if math.isinf(loop.ugf) else 1 - settling_error(loop.ugf, loop.pm_deg, TRANSFER_WINDOW)
    return Channel(cs_over_cf=per_input * finite_gain.step_factor(total, loop.gain) * settled,
                   pedestal_volts=per_pedestal * fraction * reference / per_input,
                   offset_volts=offset, start_volts=start, threshold_volts=reference + threshold_error,
                   leak=finite_gain.leak(switched, total, loop.gain))


def step_from_held(held, leak):
    """Mean step of a held-output stair, with the leak of each transfer put back."""
    held = np.asarray(held, float)
    if len(held) < 2:
        raise ValueError("a step needs two held outputs")
    return float(np.mean(np.diff(held) + leak * held[:-1]))


def offset_from_step(step, ideal):
    """Input-referred offset that turns the step of a zero-input run into the measured one."""
    return step / ideal.cs_over_cf - ideal.pedestal_volts
