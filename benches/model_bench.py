import math
import os
import re
import sys
import tempfile
from collections import Counter
from dataclasses import replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import ota  # noqa: E402
from mc import threshold_deck  # noqa: E402
from schedule import VECTORS, Schedule, Segment, integrator_deck  # noqa: E402
from spicetools import MeasureError, flatten, kit_capacitances, read_columns, read_subcircuits, run_ngspice  # noqa: E402
from model import gain as finite_gain  # noqa: E402
from model import noise, parameters  # noqa: E402
from model.capacitors import SIDES, NetlistError, capacitance, cmim_geometry, summing_network  # noqa: E402
from model.conversion import CodeError, largest_code, worst_reading_error  # noqa: E402
from model.pedestal import divider_fraction  # noqa: E402
from model.settling import settling_error  # noqa: E402

READING_VOLTS = 0.010
RANGE_VOLTS = -0.005
REFERENCE_TRANSFERS = 16
COUPLING_NETS = (("gp", "bp"), ("gn", "bn"))

# The reference segment comes after its own reset, and its held outputs feed nothing but the comparison.
SCHEDULE = Schedule([Segment("cal", 4, cal=True), Segment("zero", 4),
                     Segment("reference", REFERENCE_TRANSFERS, tap_volts=READING_VOLTS)])

# A ramp of 0.25 mV a cycle over +/-4 mV. The threshold bench reads 0.06 to 0.31 mV at the five corners, and a
# threshold outside the ramp stops the deck.
THRESHOLD_RAMP = {"step": "0.25m", "low": "-4m", "cycles": 32}

# KLU is left out because it breaks .noise. The servos hold the transfer state at 0.4 V, as the last loop run left it.
# The noise plots are numbered on from the AC runs, so the spectrum is reached as the previous plot.
NOISE_LINES = """
* NOISE, 0.4 V, xfer state
noise v(otap,otan) vtsp dec 20 1k 10g
setplot previous
wrdata noise.txt onoise_spectrum
"""


def corner_temperature():
    try:
        return float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        raise MeasureError("SIGNOFF_TEMP gives no temperature for the kT/C estimates") from error


# CAPACITORS

def netlist_capacitors(folder, header, netlist):
    """Summing-node network, pedestal divider fraction, coupling capacitance and the integrator's unit capacitor, all
    with the corner's cap_cmim."""
    cells = read_subcircuits(Path(netlist).read_text())
    integrator, comparator = flatten(cells, "integrator")[1], flatten(cells, "comparator")[1]
    try:
        geometries = [cmim_geometry(part) for part in integrator + comparator if part.model == "cap_cmim"]
        units = kit_capacitances(folder, header, geometries)
        coupling = np.mean([capacitance(comparator, nets, units) for nets in COUPLING_NETS])
        sampling = Counter(cmim_geometry(part) for part in integrator if part.model == "cap_cmim").most_common(1)[0][0]
        return summing_network(integrator, units), divider_fraction(integrator), float(coupling), units[sampling]
    except NetlistError as error:
        raise MeasureError(str(error)) from error


# BLOCK DECKS

def loop_figures(folder, header, netlist):
    """Loop, (frequency, output noise density) of the transfer state and the transient's figures."""
    figures, loops, misses, _, _ = ota.characterise(folder, header, netlist, loops=("dm",), states=("xfer",),
                                                    extra=NOISE_LINES)
    if misses:
        raise MeasureError(misses[0])
    loop = parameters.Loop(gain=10 ** (loops["dc_gain_db"] / 20), ugf=loops["ugf_dm_xfer_mhz"] * 1e6,
                           pm_deg=loops["pm_dm_xfer_deg"])
    frequency, density = read_columns(folder / "noise.txt", ["onoise"])
    return loop, (frequency, density["onoise"]), {**figures, **loops}


def threshold_error(folder, header, netlist):
    (folder / "threshold.sp").write_text(threshold_deck(header, netlist, **THRESHOLD_RAMP))
    found = re.findall(r"(?m)^threshold_signed_mv\s*=\s*([-+]?[\d.]+(?:e[-+]?\d+)?)", run_ngspice(folder, "threshold"))
    if len(found) != 1:
        raise MeasureError(f"the threshold deck printed {len(found)} values of threshold_signed_mv")
    return float(found[0]) * 1e-3


def integrator_segments(folder, header, netlist):
    """{segment: (start value, held outputs after each transfer)}."""
    (folder / "integrator.sp").write_text(integrator_deck(SCHEDULE, "model", header, netlist))
    run_ngspice(folder, "integrator")
    time, wave = read_columns(folder / "integrator.txt", VECTORS)
    differential = wave["outp"] - wave["outn"]
    return {segment.name: SCHEDULE.held(time, differential, index)[:2] for index, segment in enumerate(SCHEDULE.segments)}


# MODEL

def calibrated_channel(network, fraction, loop, start, held, threshold):
    """The model's channel of one segment: its start value, and the offset that its zero-input steps leave."""
    ideal = parameters.channel(network, fraction, loop, start=start, threshold_error=threshold)
    step = parameters.step_from_held(held, ideal.leak)
    if step <= 0:
        raise MeasureError(f"a zero-input segment does not integrate upwards (step {step * 1e3:.3f} mV)")
    return replace(ideal, offset_volts=parameters.offset_from_step(step, ideal))


def noise_figures(celsius, network, channel, coupling, spectrum, raw, calibration):
    """Estimates: input-referred rms per sample (sampling, pedestal, transfer), at the comparator, and per reading."""
    sampling, pedestal = parameters.sampling_capacitance(network), parameters.pedestal_capacitance(network)
    switched, total = finite_gain.ratios(network)
    parts = {
        "sampling": noise.sampling_rms(celsius, sampling),
        "pedestal": noise.pedestal_rms(celsius, sampling, pedestal),
        "transfer": noise.transfer_rms(noise.band_power(*spectrum), switched / total, channel.cs_over_cf),
    }
    sample = math.sqrt(sum(value ** 2 for value in parts.values()))
    decision = noise.comparator_rms(celsius, coupling)
    reading = noise.reading_rms(raw, calibration, READING_VOLTS, sample, decision)
    return {**parts, "sample": sample, "comparator": decision, "rms": reading}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="model."))
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    cpu = {}
    try:
        celsius = corner_temperature()
        network, fraction, coupling, unit = netlist_capacitors(folder, header, netlist)
        start = ota.children_cpu()
        loop, spectrum, _ = loop_figures(folder, header, netlist)
        cpu["ota"] = ota.children_cpu() - start
        threshold = threshold_error(folder, header, netlist)
        cpu["threshold"] = ota.children_cpu() - start - cpu["ota"]
        segments = integrator_segments(folder, header, netlist)
        cpu["integrator"] = ota.children_cpu() - start - cpu["ota"] - cpu["threshold"]

        calibration = calibrated_channel(network, fraction, loop, *segments["cal"], threshold)
        raw = calibrated_channel(network, fraction, loop, *segments["zero"], threshold)
        reading_error, nraw, ncal = worst_reading_error(raw, calibration, READING_VOLTS)
        code_minus5 = largest_code(raw, RANGE_VOLTS)
        estimates = noise_figures(celsius, network, raw, coupling, spectrum, raw, calibration)
    except (MeasureError, CodeError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    # COMPARISON WITH THE TRANSISTORS
    predicted = raw.held_outputs(READING_VOLTS, REFERENCE_TRANSFERS)[-1]
    simulated = segments["reference"][1][-1]

    sides = [network[name] for name in SIDES]
    feedback = np.mean([side.between(SIDES[name]["output"]) for name, side in zip(SIDES, sides)])
    parasitic = np.mean([side.total - side.between(SIDES[name]["output"]) - side.between(SIDES[name]["bottom"])
                         - side.between(SIDES[name]["pedestal"]) for name, side in zip(SIDES, sides)])
    figures = {
        "reading_10mv_error_mv": reading_error * 1e3,
        "code_minus5mv": code_minus5,
        "integ16_error_mv": abs(predicted - simulated) * 1e3,
        "integ16_model_mv": predicted * 1e3,
        "integ16_transistors_mv": simulated * 1e3,
        "nraw_10mv": nraw,
        "ncal": ncal,
        "noise_rms_mv": estimates["rms"] * 1e3,
        "noise_sampling_mv": estimates["sampling"] * 1e3,
        "noise_pedestal_mv": estimates["pedestal"] * 1e3,
        "noise_transfer_mv": estimates["transfer"] * 1e3,
        "noise_sample_mv": estimates["sample"] * 1e3,
        "noise_comparator_mv": estimates["comparator"] * 1e3,
        "gain_db": 20 * math.log10(loop.gain),
        "ugf_mhz": loop.ugf / 1e6,
        "pm_deg": loop.pm_deg,
        "settling_error": settling_error(loop.ugf, loop.pm_deg),
        "leak": raw.leak,
        "cs_over_cf": raw.cs_over_cf,
        "pedestal_mv": raw.pedestal_volts * 1e3,
        "divider_fraction": fraction,
        "start_mv": raw.start_volts * 1e3,
        "start_cal_mv": calibration.start_volts * 1e3,
        "offset_mv": raw.offset_volts * 1e3,
        "offset_cal_mv": calibration.offset_volts * 1e3,
        "threshold_error_mv": threshold * 1e3,
        "unit_ff": unit * 1e15,
        "cs_ff": parameters.sampling_capacitance(network) * 1e15,
        "cped_ff": parameters.pedestal_capacitance(network) * 1e15,
        "cf_ff": feedback * 1e15,
        "sum_parasitic_ff": parasitic * 1e15,
        "cc_ff": coupling * 1e15,
        "ota_cpu_s": cpu["ota"],
        "threshold_cpu_s": cpu["threshold"],
        "integrator_cpu_s": cpu["integrator"],
        "cpu_s": ota.children_cpu(),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
