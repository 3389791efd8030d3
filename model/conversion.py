from dataclasses import dataclass, replace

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
    if code > CODE_MAX:
        raise CodeError(f"{name} = {code} is not a 10-bit code")
    if name == "Ncal" and code in (0, CODE_MAX):
        raise CodeError(f"Ncal = {code} is no calibration: the channel sends 1023 before any calibration "
                        "and after an overflowed one")
    if code == 0:
        raise CodeError(f"{name} = 0 is no conversion")
    if code == CODE_MAX:
        raise CodeError(f"{name} = {code} is the overflow code")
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


# QUANTIZATION PHASE
# Where the threshold falls between two steps depends on the start value to within a step, which reset and
# sampling noise set anew in every conversion. A reading is taken at its worst over that phase, for the
# calibration and the raw conversion independently.

def start_shares(phases=8):
    """Start values across one step, as shares of it. The last sits just short of a whole step, so that a code edge
    late in the step is not missed."""
    return np.append(np.arange(phases) / phases, 1 - 1e-6)


def codes_over_phase(channel, vin, phases=8):
    return [replace(channel, start_volts=channel.start_volts + share * channel.step_volts(vin)).count(vin)
            for share in start_shares(phases)]


def worst_reading_error(raw, calibration, vin, phases=8):
    """Largest |reading - vin| over start values spread across one step, and the codes that gave it."""
    raw_codes, cal_codes = codes_over_phase(raw, vin, phases), codes_over_phase(calibration, 0.0, phases)
    if any(overflow for _, overflow in raw_codes + cal_codes):
        raise CodeError("a conversion overflowed, so no reading exists")
    errors = [(abs(reading_volts(nraw, ncal) - vin), nraw, ncal) for nraw, _ in raw_codes for ncal, _ in cal_codes]
    return max(errors)


def largest_code(channel, vin, phases=8):
    """Largest raw code over the start-value phase, CODE_MAX for an overflow."""
    return max(code for code, _ in codes_over_phase(channel, vin, phases))
