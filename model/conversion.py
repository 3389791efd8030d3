from dataclasses import dataclass

import numpy as np

FULL_SCALE_VOLTS = 1.28  # Cf Vref / Cs
CODE_MAX = 1023          # counter ceiling: overflow, and Ncal before any calibration
SETTLE_TOLERANCE = 1e-12


class CodeError(ValueError):
    """A code that no reading can use."""


# READING FROM A CODE PAIR

def parse_code(text, name):
    word = str(text).strip()
    if not word.isdigit():
        raise CodeError(f"{name} must be a whole count, not {text!r}")
    code = int(word)
    if code == 0:
        raise CodeError(f"{name} = 0 is no conversion")
    if code >= CODE_MAX:
        raise CodeError(f"{name} = {code} is the overflow code (for Ncal, also the code sent before any calibration)")
    return code


def reading_volts(nraw, ncal):
    """Calibrated reading, 1.28 V x (1/Nraw - 1/Ncal)."""
    nraw, ncal = parse_code(nraw, "Nraw"), parse_code(ncal, "Ncal")
    return FULL_SCALE_VOLTS * (1 / nraw - 1 / ncal)


# INTEGRATE TO THRESHOLD

@dataclass
class Channel:
    cs_over_cf: float = 5 / 16
    pedestal_volts: float = 0.010
    offset_volts: float = 0.0     # input-referred, OTA and charge injection together
    start_volts: float = 0.0      # differential output at reset release
    threshold_volts: float = 0.4  # refp - refn plus the comparator's threshold error
    leak: float = 0.0             # share of the output lost each cycle, (Cs/Cf)/A for an OTA gain A

    def step_volts(self, vin):
        return self.cs_over_cf * (vin + self.pedestal_volts + self.offset_volts)

    def held_outputs(self, vin, cycles):
        """Differential output after 0, 1, ... cycles transfers."""
        outputs = np.empty(cycles + 1)
        outputs[0] = self.start_volts
        for cycle in range(cycles):
            outputs[cycle + 1] = outputs[cycle] * (1 - self.leak) + self.step_volts(vin)
        return outputs

    def count(self, vin):
        """Transfers completed when the comparator first sees the threshold, and the overflow flag."""
        outputs = self.held_outputs(vin, CODE_MAX)
        above = np.flatnonzero(outputs >= self.threshold_volts - SETTLE_TOLERANCE)
        if not len(above):
            return CODE_MAX, True
        return int(above[0]), False
