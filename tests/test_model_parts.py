import math
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from spicetools import flatten, read_subcircuits  # noqa: E402
from model import gain, noise, parameters  # noqa: E402
from model.capacitors import NetlistError, capacitance, summing_network  # noqa: E402
from model.conversion import Channel, largest_code  # noqa: E402
from model.pedestal import divider_fraction  # noqa: E402
from model.settling import settling_error  # noqa: E402
from model.step import transfer_gains  # noqa: E402

UNIT = 50e-15
GEOMETRY = (5.72e-6, 5.72e-6)


def flat(extra=(), sampling=5, feedback=16, pedestal=1, skip=()):
    """A flat integrator with unit capacitors and plain wire capacitors, named as an extraction names them."""
    lines = [".subckt integrator refp refn vssa sump sumn outp outn"]
    number = 0
    for side in "pn":
        for pair, count in ((f"xfront_top{side} xfront_bot{side}", sampling), (f"sum{side} out{side}", feedback),
                            (f"xfront_top{side} xfront_ped{side}", pedestal)):
            if pair in skip:
                continue
            for _ in range(count):
                lines.append(f"X{number} {pair} cap_cmim w=5.72u l=5.72u")
                number += 1
    lines += [f"C{index} {first} {second} {value}" for index, (first, second, value) in enumerate(extra)]
    lines += [f"X{90 + index} {first} {second} vssa rppd w=0.5u l=19u b=0" for index, (first, second) in
              enumerate([("refp", "pd1"), ("pd1", "pd2"), ("pd2", "pd3"), ("pd3", "pd4"), ("pd4", "pd5"),
                         ("pd5", "xfront_pedhi"), ("xfront_pedhi", "xfront_pedlo"), ("xfront_pedlo", "refn")])]
    return flatten(read_subcircuits("\n".join(lines + [".ends"])), "integrator")[1]


def network(**keywords):
    return summing_network(flat(**keywords), {GEOMETRY: UNIT})


# CAPACITORS AND STEP

def test_nominal_capacitors_give_the_nominal_step():
    per_input, per_pedestal = transfer_gains(network())
    assert per_input == pytest.approx(5 / 16)
    assert per_pedestal == pytest.approx(1 / 16)
    assert divider_fraction(flat()) == pytest.approx(1 / 8)


def test_the_corner_unit_scales_only_against_wire_capacitance():
    wire = [("sump", "outp", "40f"), ("outn", "sumn", "40f")]
    assert transfer_gains(summing_network(flat(extra=wire), {GEOMETRY: UNIT}))[0] == pytest.approx(250 / 840)
    assert transfer_gains(summing_network(flat(extra=wire), {GEOMETRY: 2 * UNIT}))[0] == pytest.approx(500 / 1640)


def test_cross_feedback_subtracts_and_one_sided_ground_capacitance_weighs():
    crossed = network(extra=[("sump", "outn", "80f"), ("sumn", "outp", "80f")])
    assert transfer_gains(crossed)[0] == pytest.approx(250 / 720)
    loaded = network(extra=[("sump", "vssa", "1100f")])
    # + side: C = 1100 f more, so its row counts 1100/2200 as much; Cs enters only there
    weight = 1100 / 2200
    assert transfer_gains(loaded)[0] == pytest.approx(250 * weight / (400 * weight + 400))


def test_capacitors_between_the_summing_nodes_drop_out_of_the_step():
    assert transfer_gains(network(extra=[("sump", "sumn", "200f"), ("xfront_topp", "sumn", "30f")]))[0] \
        == pytest.approx(5 / 16)


def test_the_top_plate_and_every_net_are_found():
    sides = network(extra=[("xfront_topp", "vssa", "7f"), ("sump", "vssa", "90f")])
    assert sides["p"].top == pytest.approx(6 * UNIT + 7e-15)
    assert sides["p"].between("vssa") == pytest.approx(97e-15)
    assert sides["n"].top == pytest.approx(6 * UNIT)
    assert capacitance(flat(), ("xfront_botp", "xfront_topp"), {GEOMETRY: UNIT}) == pytest.approx(5 * UNIT)


@pytest.mark.parametrize("pair", ["xfront_topp xfront_botp", "sumn outn", "xfront_topn xfront_pedn"])
def test_a_missing_capacitor_is_refused(pair):
    with pytest.raises(NetlistError):
        network(skip=(pair,))


def test_swapped_feedback_is_refused():
    elements = flat(skip=("sump outp", "sumn outn"), extra=[("sump", "outn", "800f"), ("sump", "outp", "1f"),
                                                          ("sumn", "outp", "800f"), ("sumn", "outn", "1f")])
    with pytest.raises(NetlistError):
        transfer_gains(summing_network(elements, {GEOMETRY: UNIT}))


def test_a_garbled_value_or_an_unmeasured_unit_is_refused():
    with pytest.raises(NetlistError):
        network(extra=[("sump", "vssa", "ten")])
    with pytest.raises(NetlistError):
        summing_network(flat(), {(5.0e-6, 5.0e-6): UNIT})


# FINITE GAIN

def test_finite_gain_at_66_db():
    amplifier = 10 ** (66 / 20)
    assert gain.leak(6 / 16, 1.4, amplifier) == pytest.approx(6 / 16 / (amplifier + 1.4))
    assert gain.leak(6 / 16, 1.4, amplifier) == pytest.approx(1.88e-4, rel=0.01)
    assert gain.step_factor(1.4, amplifier) == pytest.approx(1 - 1.4 / amplifier, rel=1e-6)
    assert gain.leak(0.375, 1.4, math.inf) == 0
    assert gain.step_factor(1.4, math.inf) == 1


def test_finite_gain_ratios_of_the_network():
    switched, total = gain.ratios(network(extra=[("sump", "vssa", "160f"), ("sumn", "vssa", "160f")]))
    assert switched == pytest.approx(6 / 16)
    assert total == pytest.approx((6 * 50 + 800 + 160) / 800)
    _, crossed = gain.ratios(network(extra=[("sump", "sumn", "80f")]))
    assert crossed == pytest.approx((300 + 800 + 160) / 800)


def test_a_leaky_stair_reads_its_true_step():
    channel = Channel(leak=1e-3)
    held = channel.held_outputs(0.0, 6)[1:]
    assert parameters.step_from_held(held, 1e-3) == pytest.approx(channel.step_volts(0.0))
    assert parameters.step_from_held(held, 0.0) < channel.step_volts(0.0)
    with pytest.raises(ValueError):
        parameters.step_from_held(held[:1], 0.0)


# SETTLING

@pytest.mark.parametrize("ugf, pm, window", [(10e6, 60, 60e-9), (10e6, 45, 40e-9), (20e6, 80, 20e-9)])
def test_settling_follows_the_two_pole_step(ugf, pm, window):
    crossover = 2 * np.pi * ugf
    pole = crossover / np.tan(np.radians(90 - pm))
    constant = crossover * np.sqrt(1 + (crossover / pole) ** 2)
    _, response = signal.step(signal.lti([constant * pole], [1, pole, constant * pole]), T=np.linspace(0, window, 4001))
    assert settling_error(ugf, pm, window) == pytest.approx(1 - response[-1], rel=1e-6, abs=1e-12)


def test_settling_without_a_second_pole_is_one_time_constant():
    assert settling_error(10e6, 90, 60e-9) == pytest.approx(math.exp(-2 * math.pi * 0.6))
    assert settling_error(10e6, 89.999, 60e-9) == pytest.approx(math.exp(-2 * math.pi * 0.6), rel=1e-3)
    assert settling_error(20e6, 90, 60e-9) < settling_error(10e6, 90, 60e-9)


@pytest.mark.parametrize("ugf, pm", [(0, 60), (-1e6, 60), (10e6, 0), (10e6, 200)])
def test_a_loop_without_settling_is_refused(ugf, pm):
    with pytest.raises(ValueError):
        settling_error(ugf, pm)


# CHANNEL OF A CORNER

def test_the_nominal_network_gives_the_nominal_channel():
    channel = parameters.channel(network(), 1 / 8)
    assert channel.cs_over_cf == pytest.approx(5 / 16)
    assert channel.pedestal_volts == pytest.approx(0.010)
    assert channel.count(0.0) == (128, False)
    assert channel.count(0.100) == (12, False)


def test_gain_settling_start_offset_and_threshold_reach_the_channel():
    loop = parameters.Loop(gain=2000.0, ugf=10e6, pm_deg=90)
    channel = parameters.channel(network(), 1 / 8, loop, start=0.002, offset=-0.001, threshold_error=0.0005)
    ideal = parameters.channel(network(), 1 / 8)
    expected = 5 / 16 / (1 + 22 / 16 / 2000) * (1 - math.exp(-2 * math.pi * 10e6 * 65e-9))
    assert channel.cs_over_cf == pytest.approx(expected)
    assert channel.leak == pytest.approx(6 / 16 / (2000 + 22 / 16))
    assert (channel.start_volts, channel.offset_volts, channel.threshold_volts) == (0.002, -0.001, 0.4005)
    assert ideal.leak == 0


def test_a_planted_offset_is_found_from_the_zero_input_step():
    ideal = parameters.channel(network(), 1 / 8)
    offset = parameters.offset_from_step(ideal.cs_over_cf * (0.010 + 0.0007), ideal)
    assert offset == pytest.approx(0.0007)
    assert parameters.offset_from_step(ideal.cs_over_cf * (0.010 - 0.0007), ideal) == pytest.approx(-0.0007)


def test_the_largest_code_over_the_phase():
    off_grid = Channel(threshold_volts=0.4015)
    codes = {off_grid.count(0.0)[0], Channel(threshold_volts=0.4015, start_volts=0.003).count(0.0)[0]}
    assert codes == {128, 129}
    assert largest_code(off_grid, 0.0) == 129
    assert largest_code(Channel(), -0.005) == 256
    assert largest_code(Channel(), -0.020) == 1023


# NOISE ESTIMATES

def test_kt_over_c_at_27_and_105_c():
    assert noise.sampling_rms(27, 250e-15) == pytest.approx(182e-6, rel=0.005)
    assert noise.sampling_rms(105, 250e-15) == pytest.approx(182e-6 * math.sqrt(378.15 / 300.15), rel=0.005)
    assert noise.pedestal_rms(27, 250e-15, 50e-15) == pytest.approx(182e-6 / math.sqrt(5), rel=0.005)
    assert noise.comparator_rms(27, 400e-15) == pytest.approx(144e-6, rel=0.005)


def test_white_noise_integrates_over_its_band():
    frequency = np.logspace(3, 10, 141)
    power = noise.band_power(frequency, np.full(frequency.shape, 10e-9), low=1e6)
    assert power == pytest.approx(1e-16 * (1e10 - 1e6), rel=1e-3)
    assert noise.transfer_rms(1e-8, 0.25, 0.3125) == pytest.approx(1e-4 * 0.25 / 0.3125)


@pytest.mark.parametrize("density", [np.full(5, np.nan), -np.ones(5), np.ones(4)])
def test_a_garbled_spectrum_is_refused(density):
    with pytest.raises(ValueError):
        noise.band_power(np.logspace(3, 7, 5), density, low=1e3)


def test_a_spectrum_below_the_band_is_refused():
    with pytest.raises(ValueError):
        noise.band_power(np.logspace(1, 4, 5), np.ones(5), low=1e5)


def test_sampled_noise_averages_over_the_count_and_decision_noise_scales_with_the_step():
    assert noise.conversion_rms(Channel(), 0.010, 200e-6, 0.0) == pytest.approx(200e-6 / 8)
    assert noise.conversion_rms(Channel(), 0.0, 200e-6, 0.0) == pytest.approx(200e-6 / math.sqrt(128))
    assert noise.conversion_rms(Channel(), 0.010, 0.0, 1e-3) == pytest.approx(1e-3 * 0.020 / 0.4)
    expected = math.hypot(200e-6 / 8, 200e-6 / math.sqrt(128))
    assert noise.reading_rms(Channel(), Channel(), 0.010, 200e-6, 0.0) == pytest.approx(expected)


def test_an_overflowing_conversion_has_no_noise_figure():
    with pytest.raises(ValueError):
        noise.conversion_rms(Channel(), -0.020, 200e-6, 0.0)
