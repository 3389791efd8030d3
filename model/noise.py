import numpy as np
from scipy.constants import k as BOLTZMANN, zero_Celsius

from model.conversion import FULL_SCALE_VOLTS

# Noise slower than a calibration conversion (128 cycles, 20 us) moves the raw and calibration codes alike and
# acts as offset, so the transfer noise is integrated from here.
LOWEST_FREQUENCY = 50e3

# Every figure here is an estimate. ngspice has no periodic noise analysis and its devices are silent in a
# transient, so the sampled noise comes from kT/C and from .noise of the loop held in its transfer state.


def thermal(celsius):
    return BOLTZMANN * (celsius + zero_Celsius)


# PER SAMPLE, AT THE INPUT

def sampling_rms(celsius, sampling):
    """kT/C of the sampling capacitors of both sides."""
    return np.sqrt(2 * thermal(celsius) / sampling)


def pedestal_rms(celsius, sampling, pedestal):
    """kT/C of the pedestal units, as charge on the sampling capacitors."""
    return np.sqrt(2 * thermal(celsius) * pedestal) / sampling


def band_power(frequency, density, low=LOWEST_FREQUENCY):
    """Integral of density^2 (V/sqrt(Hz)) from low to the end of the sweep."""
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if frequency.shape != density.shape or not np.all(np.isfinite(density)) or np.any(density < 0):
        raise ValueError("the noise spectrum is missing, garbled or negative")
    inside = frequency >= low
    if inside.sum() < 2 or np.any(np.diff(frequency) <= 0):
        raise ValueError(f"the noise sweep does not run upwards beyond {low:g} Hz")
    return float(np.trapezoid(density[inside] ** 2, frequency[inside]))


def transfer_rms(output_power, switched_over_total, cs_over_cf):
    """OTA and switch noise frozen when phi2 opens, referred to the input.

    In the transfer state the output carries the summing node's noise times the noise gain C / Cf. When phi2 opens
    the top plates keep their share Ct / C of that charge, which stays in the integrator."""
    return np.sqrt(output_power) * switched_over_total / cs_over_cf


def comparator_rms(celsius, coupling):
    """kT/C of the coupling capacitors, whose top plates are released from vcmc before every decision."""
    return np.sqrt(2 * thermal(celsius) / coupling)


# PER READING

def conversion_rms(channel, vin, sample_rms, decision_rms):
    """Reading noise of one conversion. The sampled noise adds up over the N transfers and the decision noise comes
    once, and an output error dV moves the reading by 1.28 V dV / (N^2 step)."""
    cycles, overflow = channel.count(vin)
    if overflow:
        raise ValueError(f"the conversion at {vin * 1e3:g} mV overflows")
    output = np.sqrt(cycles * (channel.cs_over_cf * sample_rms) ** 2 + decision_rms ** 2)
    return float(FULL_SCALE_VOLTS * output / (cycles ** 2 * channel.step_volts(vin)))


def reading_rms(raw, calibration, vin, sample_rms, decision_rms):
    return float(np.hypot(conversion_rms(raw, vin, sample_rms, decision_rms),
                          conversion_rms(calibration, 0.0, sample_rms, decision_rms)))
