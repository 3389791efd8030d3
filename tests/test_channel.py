import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import channel  # noqa: E402

UNIT = "w=5.72u l=5.72u"


def netlist(sampling=5, feedback=16, pedestal=1, taps=("pedlo", "pedhi")):
    lines = [".subckt frontend refp refn vssa"]
    for side in "pn":
        lines += [f"xcs{side}{index} top{side} bot{side} cap_cmim {UNIT}" for index in range(sampling)]
        lines += [f"xcped{side}{index} top{side} ped{side} cap_cmim {UNIT}" for index in range(pedestal)]
    lines += [f"xrped0 refn {taps[0]} vssa rppd w=0.5u l=14u", f"xrped1 {taps[0]} {taps[1]} vssa rppd w=0.5u l=4u",
              f"xrped2 {taps[1]} refp vssa rppd w=0.5u l=14u", ".ends"]
    lines += [".subckt integrator refp refn vssa sump sumn outp outn", "xfront refp refn vssa frontend"]
    for side in "pn":
        lines += [f"xcf{side}{index} sum{side} out{side} cap_cmim {UNIT}" for index in range(feedback)]
    return "\n".join(lines + [".ends"])


def extracted(sampling=5, feedback=16, feedback_wire=0.0):
    """The same integrator as a flat extraction names it, with wire capacitance beside Cf if asked."""
    lines = [".subckt integrator refp refn vssa sump sumn outp outn"]
    number = 0
    for side in "pn":
        for pair, count in ((f"xfront_top{side} xfront_bot{side}", sampling), (f"out{side} sum{side}", feedback),
                            (f"xfront_top{side} xfront_ped{side}", 1)):
            for _ in range(count):
                lines.append(f"X{number} {pair} cap_cmim l=5.72u w=5.72u")
                number += 1
        lines.append(f"Cw{side}1 sum{side} vssa 140f")
        lines.append(f"Cw{side}2 out{side} sum{side} {feedback_wire}f")
    lines += ["X90 vssa vssa cap_cmim l=5.72u w=5.72u",
              "X91 refn xfront_pedlo vssa rppd l=14u w=0.5u b=0", "X92 xfront_pedhi xfront_pedlo vssa rppd l=4u w=0.5u b=0",
              "X93 xfront_pedhi refp vssa rppd l=14u w=0.5u b=0", ".ends"]
    return "\n".join(lines)


def test_nominal_counts_from_the_capacitors():
    assert channel.predicted_count(netlist()) == 12
    assert channel.predicted_count(netlist(), tap_volts=0.0) == 128
    assert channel.predicted_count(netlist(), tap_volts=0.01) == 64


def test_a_halved_feedback_capacitor_halves_the_count():
    assert channel.predicted_count(netlist(feedback=8), tap_volts=0.0) == 64


def test_swapped_pedestal_taps_are_refused():
    with pytest.raises(channel.MeasureError):
        channel.predicted_count(netlist(taps=("pedhi", "pedlo")), tap_volts=0.0)


def test_missing_capacitors_are_refused():
    with pytest.raises(channel.MeasureError):
        channel.predicted_count(netlist(pedestal=0))
    with pytest.raises(channel.MeasureError):
        channel.predicted_count(".subckt frontend a\n.ends\n")


def frame_wave(ncal, nraw, bits=20):
    time = np.arange(0, 2e-6, 0.1e-9)
    start = 400e-9 + 0.3e-9
    frame = ((time >= start) & (time < start + bits * channel.CLOCK)) * 1.2
    word = [int(bit) for bit in f"{ncal:010b}{nraw:010b}"]
    index = np.clip(((time - start) // channel.CLOCK).astype(int), 0, 19)
    dout = np.where(frame > 0, np.take(word, index), 0) * 1.2
    return time, dout, frame


def test_frame_decodes_both_codes_in_order():
    assert channel.decode_frame(*frame_wave(128, 12), 0.6) == (128, 12)
    assert channel.decode_frame(*frame_wave(12, 128), 0.6) == (12, 128)
    assert channel.decode_frame(*frame_wave(1, 512), 0.6) == (1, 512)


def test_missing_or_short_frames_are_refused():
    time, dout, frame = frame_wave(128, 12)
    with pytest.raises(channel.MeasureError):
        channel.decode_frame(time, dout, frame * 0, 0.6)
    with pytest.raises(channel.MeasureError):
        channel.decode_frame(*frame_wave(128, 12, bits=10), 0.6)


def test_crossing_interpolates_and_keeps_its_sense():
    time = np.linspace(0, 1e-6, 101)
    ramp = time * 1e6
    assert channel.crossing(time, ramp, 0.25, True) == pytest.approx(0.25e-6)
    with pytest.raises(channel.MeasureError):
        channel.crossing(time, ramp, 0.25, False)


def held_wave(steps):
    """A stair that takes step j during cycle j after the release."""
    held = np.concatenate([[0.0], np.cumsum(steps)])
    release = 1e-6
    time = np.arange(0, release + channel.CYCLE * (len(steps) + 1), 1e-9)
    index = np.clip(np.floor((time - release) / channel.CYCLE).astype(int) + 1, 0, len(steps))
    return time, held[index], release


def test_steps_of_a_clean_conversion():
    steps = np.full(12, 0.034)
    time, wave, release = held_wave(steps)
    held = channel.held_outputs(time, wave, release, 12)
    assert channel.step_ratios(held, 12) == pytest.approx((1.0, 1.0))


def test_a_lost_first_transfer_and_clipping_show():
    steps = np.full(13, 0.034)
    steps[0] = 0.0
    steps[12] = 0.010
    held = np.concatenate([[0.0], np.cumsum(steps)])
    first, last = channel.step_ratios(held, 13)
    assert first == pytest.approx(0.0)
    assert last == pytest.approx(0.010 / (0.034 * 3 / 4))


def test_a_falling_integrator_is_refused():
    held = -np.arange(13) * 0.034
    with pytest.raises(channel.MeasureError):
        channel.step_ratios(held, 12)


def test_predicted_step_of_the_nominal_capacitors():
    assert channel.predicted_step(netlist()) == pytest.approx((5 * 0.1 + 0.125 * 0.4) / 16)
    assert channel.predicted_step(netlist(feedback=8)) == pytest.approx(2 * channel.predicted_step(netlist()))


# TRIM AND BASE CODES

CASES = Path(__file__).resolve().parent / "cases"


def test_each_corner_gets_its_own_codes():
    assert channel.trim_codes("tt") == (6, 3)
    assert channel.trim_codes("ss_cold") == (12, 2)
    assert channel.trim_codes("ff_hot") == (4, 5)


def test_missing_or_garbled_codes_are_refused():
    with pytest.raises(channel.MeasureError):
        channel.trim_codes("ss_cold", CASES / "trim_codes_no_ss_cold.csv")
    with pytest.raises(channel.MeasureError):
        channel.trim_codes("tt", CASES / "trim_codes_garbled.csv")
    with pytest.raises(channel.MeasureError):
        channel.trim_codes("ss_cold", CASES / "trim_codes_out_of_range.csv")
    with pytest.raises(channel.MeasureError):
        channel.trim_codes("tt", CASES / "trim_codes_twice.csv")
    with pytest.raises(channel.MeasureError):
        channel.trim_codes("tt", CASES / "no_such_table.csv")
    with pytest.raises(channel.MeasureError):
        channel.trim_codes("")


# START VALUE AND STEP RATIO

def test_start_value_is_read_after_release():
    release = 1e-6
    time = np.arange(0, 2e-6, 1e-9)
    wave = np.where(time < release + 2e-9, 0.050, -0.003)
    assert channel.start_value(time, wave, release) == pytest.approx(-0.003)
    with pytest.raises(channel.MeasureError):
        channel.start_value(time[time < release + 20e-9], wave[time < release + 20e-9], release)


def test_step_ratio_against_the_capacitors():
    steps = np.array([0.034, 0.034, 0.034, 0.034, 0.100, 0.010])
    held = np.concatenate([[0.002], 0.002 + np.cumsum(steps)])
    assert channel.step_ratio(held, 0.034) == pytest.approx(1.0)
    assert channel.step_ratio(held, 0.068) == pytest.approx(0.5)
    low_first = np.concatenate([[0.0], np.cumsum([0.030, 0.034, 0.034, 0.034, 0.034])])
    assert channel.step_ratio(low_first, 0.034) == pytest.approx(0.132 / 4 / 0.034)


def test_step_ratio_refuses_a_short_run_or_no_step():
    with pytest.raises(channel.MeasureError):
        channel.step_ratio(np.array([0.0, 0.034, 0.068]), 0.034)
    with pytest.raises(channel.MeasureError):
        channel.step_ratio(np.arange(8) * 0.034, 0.0)


def test_feedback_capacitors_are_found_below_the_integrator():
    def nested(feedback):
        text = netlist(feedback=feedback)
        text = text.replace("xcfp0 sump outp", "xfb sump sumn outp outn integrator_feedback\n.ends\n"
                            ".subckt integrator_feedback sump sumn outp outn\nxcfp0 sump outp")
        return text
    assert channel.predicted_count(nested(16), tap_volts=0.0) == 128
    assert channel.predicted_count(nested(8), tap_volts=0.0) == 64


def test_a_flat_extraction_gives_the_same_counts():
    assert channel.predicted_step(extracted()) == pytest.approx(channel.predicted_step(netlist()))
    assert channel.predicted_step(extracted(feedback_wire=40.0)) == pytest.approx(channel.predicted_step(netlist()) * 800 / 840, rel=1e-3)
    assert channel.predicted_count(extracted(), tap_volts=0.0) == 128
    assert channel.predicted_count(extracted(feedback=8), tap_volts=0.0) == 64


def pacer_steps(tmp_path, model):
    """Time steps of the rig's pacer alone under a deck's window model, and each step's phase in ns after s0."""
    text = (channel.ROOT / "benches/rig.spice").read_text()
    pacer = text[text.index("* STEP PACER"):].split("\n\n")[0]
    deck = ["pacer windows", ".param release=400n", pacer, model, ".tran 5n 1.1u", ".control", "run",
            "wrdata pacer.txt v(pacer_phase)", ".endc", ".end"]
    tmp_path.mkdir(exist_ok=True)
    (tmp_path / "pacer.sp").write_text("\n".join(deck) + "\n")
    subprocess.run(["ngspice", "-b", "pacer.sp"], cwd=tmp_path, capture_output=True, timeout=60, check=True)
    time = np.loadtxt(tmp_path / "pacer.txt", ndmin=2)[:, 0]
    steps, ends = np.diff(time), time[1:]
    late = ends > 500e-9
    return steps[late], (((ends - 420e-9) % 160e-9) * 1e9)[late]


def window_model(text):
    start = text.index(".model pacer_clock")
    return text[start:text.index(")", start) + 1]


def test_the_channel_pacer_caps_the_step_in_both_windows_only(tmp_path):
    steps, phase = pacer_steps(tmp_path, window_model(channel.DECK))
    rising, falling = (phase > 158.3) | (phase < 0.4), (phase > 14.3) & (phase < 18.9)
    assert rising.sum() > 40 and falling.sum() > 40
    assert steps[rising | falling].max() < 0.21e-9
    assert np.median(steps[~(rising | falling)]) > 1e-9


def test_the_measure_pacer_caps_the_step_in_the_falling_window_only(tmp_path):
    steps, phase = pacer_steps(tmp_path / "measure", window_model((channel.ROOT / "benches/measure.sp").read_text()))
    rising, falling = (phase > 158.3) | (phase < 0.4), (phase > 14.3) & (phase < 18.9)
    assert falling.sum() > 40
    assert steps[falling].max() < 0.21e-9
    assert np.median(steps[~falling]) > 1e-9
    # The phase's wrap at s0 alone cuts a few steps; the channel's rising window holds twice as many or more.
    _, channel_phase = pacer_steps(tmp_path / "channel", window_model(channel.DECK))
    assert 2 * rising.sum() <= ((channel_phase > 158.3) | (channel_phase < 0.4)).sum()
