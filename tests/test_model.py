"""Tests of the eye height and BER model on inputs with known answers."""

import math

import numpy as np
import pytest

from duiker import model, prbs
from duiker.waveform import MeasurementError

UI = 500e-12
BITS = prbs.burst()
PREAMBLE = prbs.PREAMBLE_BITS
SEGMENT = len(BITS) - PREAMBLE

POSTAMP = """\
.subckt duiker_postamp vpre op2 on2 vm fast nbias pd vdd vss
XM11 op1 vpre t1 vss sg13_lv_nmos w=32u l=0.13u ng=8 m=1
XM12 on1 vlp t1 vss sg13_lv_nmos w=3.2e-05 l=1.3e-07 ng=8
XM21 on2 op1 t2 vss sg13_lv_nmos w=24u l=0.18u ng=6 m=1
XM22 op2 on1 t2 vss sg13_lv_nmos w=24u l=0.18u ng=6 m=2
.ends
"""


def nrz(bits, high, low, delay=120e-12, rise=60e-12, start=0.0, step=2e-12, tail_bits=8):
    """Bits at high and low, delayed, with linear edges centred on each boundary."""
    time = np.arange(0.0, start + (len(bits) + tail_bits) * UI, step)
    level = np.where(np.asarray(bits) > 0, high, low)
    value = np.full_like(time, level[0])
    for index in range(1, len(bits)):
        edge = start + index * UI + delay
        ramp = np.clip((time - edge) / rise + 0.5, 0.0, 1.0)
        later = time >= edge - rise / 2
        value[later] = level[index - 1] + (level[index] - level[index - 1]) * ramp[later]
    return time, value


def single_pole(frequency, gain, corner):
    return gain / np.sqrt(1 + (frequency / corner) ** 2)


# Block measurements

FREQUENCY = np.logspace(6, np.log10(20e9), 200)


def test_midband_and_corner_of_a_single_pole():
    response = single_pole(FREQUENCY, 1500.0, 1.1e9)
    assert model.midband(FREQUENCY, response) == pytest.approx(1500.0 / math.sqrt(1 + (0.1 / 1.1) ** 2), rel=1e-3)
    assert model.corner_frequency(FREQUENCY, response) == pytest.approx(1.1e9, rel=0.01)
    assert model.corner_frequency(FREQUENCY, single_pole(FREQUENCY, 1500.0, 2.2e9)) == pytest.approx(2.2e9, rel=0.01)


def test_corner_needs_a_fall():
    with pytest.raises(MeasurementError):
        model.corner_frequency(FREQUENCY, np.full_like(FREQUENCY, 3.0))


def test_lowpass_time_constant():
    tau = 90e-9
    ratio = 1 / np.sqrt(1 + (2 * np.pi * FREQUENCY * tau) ** 2)
    assert model.lowpass_time_constant(FREQUENCY, ratio) == pytest.approx(tau, rel=0.01)
    with pytest.raises(MeasurementError):
        model.lowpass_time_constant(FREQUENCY, 0.5 * ratio)


def test_limit_level_of_a_tanh_curve():
    x = np.concatenate((np.linspace(0, 0.3, 400), np.linspace(0.3, -0.15, 400)))
    y = 0.55 * np.tanh(6.0 * x / 0.55)
    assert model.limit_level(x, y, 6.0) == pytest.approx(0.55, rel=0.003)
    assert model.limit_level(x, 0.3 * np.tanh(6.0 * x / 0.3), 6.0) == pytest.approx(0.3, rel=0.003)


def test_limit_level_needs_limiting():
    x = np.linspace(-0.01, 0.01, 100)
    with pytest.raises(MeasurementError):
        model.limit_level(x, 6.0 * x, 6.0)


def test_fast_window():
    time = np.linspace(0, 100e-9, 10001)
    pd = np.where(time < 5e-9, 1.2, 0.0)
    fast = np.where(time < 37e-9, 1.2, 0.0)
    assert model.fast_window(time, pd, fast, 1.2) == pytest.approx(32e-9, abs=0.05e-9)
    with pytest.raises(MeasurementError):
        model.fast_window(time, pd, np.full_like(time, 1.2), 1.2)


def test_offset_left():
    assert model.offset_left(10e-3, 1.7e-3) == pytest.approx(0.17)
    assert model.offset_left(-10e-3, 1.7e-3) == pytest.approx(0.17)
    with pytest.raises(MeasurementError):
        model.offset_left(1.7e-3, 10e-3)


# Offset estimate

def test_device_size_in_micrometres():
    assert model.device_size(POSTAMP, "duiker_postamp", "XM11") == pytest.approx((32.0, 0.13, 1.0))
    assert model.device_size(POSTAMP, "duiker_postamp", "XM12") == pytest.approx((32.0, 0.13, 1.0))
    assert model.device_size(POSTAMP, "duiker_postamp", "XM22") == pytest.approx((24.0, 0.18, 2.0))


def test_device_size_missing():
    with pytest.raises(MeasurementError):
        model.device_size(POSTAMP, "duiker_postamp", "XM13")
    with pytest.raises(MeasurementError):
        model.device_size(POSTAMP, "duiker_preamp", "XM11")
    with pytest.raises(MeasurementError):
        model.device_size(POSTAMP.replace("w=32u", "w={wide}"), "duiker_postamp", "XM11")


def test_device_offset_sigma():
    threshold = 3.9e-3 / math.sqrt(32 * 0.13)
    current_factor = math.sqrt(0.005 ** 2 / (32 * 0.13) + (0.002 / 0.13) ** 2 + (0.004 / 32) ** 2)
    expected = math.hypot(threshold, 0.08 * current_factor)
    assert model.device_offset_sigma(32, 0.13, 1, 0.08) == pytest.approx(expected, rel=1e-9)
    assert model.device_offset_sigma(32, 0.13, 1, 0.0) == pytest.approx(threshold, rel=1e-9)
    # four times the area halves the threshold term
    assert model.device_offset_sigma(128, 0.13, 1, 0.0) == pytest.approx(threshold / 2, rel=1e-9)


def test_pair_offset_sigma_adds_both_devices():
    one = model.device_offset_sigma(24, 0.18, 1, 0.09)
    two = model.device_offset_sigma(24, 0.18, 2, 0.09)
    assert model.pair_offset_sigma(POSTAMP, ("XM21", "XM22"), 0.09) == pytest.approx(math.hypot(one, two))


# Signal path

def test_first_order_step():
    tau = 100e-12
    step = np.ones(1000)
    output = model.first_order(step, tau, 1e-12)
    assert output[99] == pytest.approx(1 - math.exp(-1), abs=2e-3)
    assert output[199] == pytest.approx(1 - math.exp(-2), abs=2e-3)
    assert output[-1] == pytest.approx(1.0, abs=1e-4)


def test_superpose_shifts_and_weights():
    pulse = np.array([1.0, 2.0, 3.0, 0.0, 0.0, 0.0])
    total = model.superpose(pulse, [1.0, -0.5], 2)
    assert list(total) == pytest.approx([1.0, 2.0, 2.5, -1.0, -1.5, 0.0])
    with pytest.raises(MeasurementError):
        model.superpose(pulse, [1.0] * 4, 2)


def test_light_pulse_edges():
    pulse = model.light_pulse(1000)
    assert pulse[0] == 0.0
    assert pulse[25] == pytest.approx(0.5)
    assert pulse[250] == 1.0
    assert pulse[525] == pytest.approx(0.5)
    assert pulse[600] == 0.0


def blocks(**changes):
    values = dict(light_average=55e-6, preamp_ohm=1500.0, preamp_hz=1.1e9, stage1_gain=2.6, stage1_hz=3e9,
                  stage2_gain=6.0, stage2_hz=1.1e9, stage2_limit=0.55, channel_ohm=23000.0,
                  tau_slow=90e-9, tau_fast=3e-9, fast_window=33e-9, noise_rms=0.4e-6, loop_left=0.17,
                  offset_sigma=1.3e-3)
    values.update(changes)
    return model.Blocks(**values)


def test_fast_linear_chain_gives_its_gain():
    wide = blocks(preamp_hz=200e9, stage1_hz=200e9, stage2_hz=200e9, tau_slow=1.0, light_average=0.0)
    prediction = model.predict(wide, BITS)
    eye = model.eye_opening(prediction.time, 50e-6 * prediction.linear_unit, 0.0, BITS, PREAMBLE, SEGMENT)
    assert eye.height == pytest.approx(50e-6 * 1500 * 2.6 * 6.0, rel=0.01)
    assert eye.lowest_one == pytest.approx(-eye.highest_zero, rel=0.01)


def test_limited_eye_of_a_fast_chain():
    wide = blocks(preamp_hz=200e9, stage1_hz=200e9, stage2_hz=200e9, tau_slow=1.0, light_average=0.0)
    prediction = model.predict(wide, BITS)
    eye = model.eye_opening(prediction.time, prediction.limited, 0.0, BITS, PREAMBLE, SEGMENT)
    stage1 = 25e-6 * 1500 * 2.6
    assert eye.height == pytest.approx(2 * 0.55 * math.tanh(6.0 * stage1 / 0.55), rel=0.01)


def test_slow_chain_closes_the_eye():
    nominal = model.model_figures(blocks(), BITS, PREAMBLE)[0].height
    slow = model.model_figures(blocks(preamp_hz=0.3e9), BITS, PREAMBLE)[0].height
    assert 0.3 < nominal < 1.1
    assert slow < 0.5 * nominal


def test_acquisition_residual_decays_fast_then_slow():
    residual = model.acquisition_residual(blocks(), 60000)
    full = 2.6 * 1500 * 55e-6
    assert residual[0] == pytest.approx(full)
    assert residual[3000] == pytest.approx(full * math.exp(-1), rel=1e-3)
    after = full * math.exp(-11) * math.exp(-20e-9 / 90e-9)
    assert residual[53000] == pytest.approx(after, rel=1e-3)


# Eye and error ratio

def test_eye_of_a_known_waveform():
    time, value = nrz(BITS, 0.3, -0.35)
    eye = model.eye_opening(time, value, 0.0, BITS, PREAMBLE, SEGMENT)
    assert eye.height == pytest.approx(0.65, abs=1e-9)
    assert eye.lowest_one == pytest.approx(0.3)
    assert eye.highest_zero == pytest.approx(-0.35)
    assert 120e-12 - 250e-12 + 30e-12 <= eye.delay <= 120e-12 + 250e-12 - 30e-12


def test_eye_takes_the_worst_one_and_zero_in_either_order():
    ones = [index for index in range(PREAMBLE, len(BITS)) if BITS[index]]
    zeros = [index for index in range(PREAMBLE, len(BITS)) if not BITS[index]]
    for first, second in ((0.2, 0.25), (0.25, 0.2)):
        time, value = nrz(BITS, 0.3, -0.3)

        # lower one bit of each value to first and another to second
        for index, level in ((ones[3], first), (ones[40], second), (zeros[5], -first), (zeros[50], -second)):
            value[np.abs(time - (index + 0.5) * UI - 120e-12) <= 250e-12] = level
        eye = model.eye_opening(time, value, 0.0, BITS, PREAMBLE, SEGMENT)
        assert eye.lowest_one == pytest.approx(0.2)
        assert eye.highest_zero == pytest.approx(-0.2)
        assert eye.height == pytest.approx(0.4)


def test_eye_of_an_inverted_waveform_is_closed():
    time, value = nrz(BITS, 0.3, -0.3)
    assert model.eye_opening(time, -value, 0.0, BITS, PREAMBLE, SEGMENT).height < 0


def test_eye_follows_the_start_time():
    time, value = nrz(BITS, 0.3, -0.3, start=5e-9)
    assert model.eye_opening(time, value, 5e-9, BITS, PREAMBLE, SEGMENT).height == pytest.approx(0.6)
    assert model.eye_opening(time, value, 5e-9 + UI, BITS, PREAMBLE, SEGMENT).height < 0


def test_eye_needs_the_whole_segment():
    time, value = nrz(BITS, 0.3, -0.3, tail_bits=2)
    with pytest.raises(MeasurementError):
        model.eye_opening(time, value, 0.0, BITS, PREAMBLE, SEGMENT)


def test_half_opening_takes_the_nearer_side():
    assert model.half_opening(model.Eye(0.5, 0.0, 0.2, -0.3)) == pytest.approx(0.2)
    assert model.half_opening(model.Eye(0.5, 0.0, 0.3, -0.2)) == pytest.approx(0.2)


def test_error_ratio_known_values():
    assert model.error_ratio(7.034) == pytest.approx(1e-12, rel=0.01)
    assert model.error_ratio(0.0) == pytest.approx(0.5)
    assert model.error_ratio(3.0) == pytest.approx(1.3499e-3, rel=1e-3)
    assert model.error_ratio(60.0) == model.BER_FLOOR


def test_q_factor():
    assert model.q_factor(10e-6, 3e-6, 1e-6) == pytest.approx(7.0)
    assert model.q_factor(10e-6, 3e-6, 2e-6) == pytest.approx(3.5)
    with pytest.raises(MeasurementError):
        model.q_factor(10e-6, 3e-6, 0.0)


def test_ber_falls_with_amplitude():
    curve = model.model_figures(blocks(), BITS, PREAMBLE)[1]
    q_values = [q for _, q, _ in curve]
    assert all(later > earlier for earlier, later in zip(q_values, q_values[1:]))
    q20, _ = model.curve_at(curve, 20.0)
    q50, _ = model.curve_at(curve, 50.0)
    offset = 3 * 1.3e-3 / 1500
    # the linear half-opening grows with the amplitude, so Q does too
    assert (q50 * 0.4e-6 + offset) == pytest.approx(2.5 * (q20 * 0.4e-6 + offset), rel=0.01)


# Block run files

def write_blocks(folder, skip=None, garble=None):
    """A block run's files for known blocks: single poles, a tanh stage 2, white noise."""
    frequency = np.logspace(6, np.log10(20e9), 173)
    lpf = 1 / np.sqrt(1 + (2 * np.pi * frequency * 90e-9) ** 2)
    preamp = single_pole(frequency, 1500.0, 1.1e9)
    stage1 = single_pole(frequency, 2.6, 3e9)
    stage2 = single_pole(frequency, 6.0, 1.1e9)
    files = {}
    files["model_op.txt"] = "light = 5.5e-05\nm11_gm = 4e-03\nm11_id = 3.2e-04\nm21_gm = 4e-03\nm21_id = 3.6e-04\n"
    rows = ["frequency preamp stage1 stage2 channel channel_real lpf"]
    for values in zip(frequency, preamp, stage1, stage2, preamp * stage1 * stage2, preamp * stage1 * stage2, lpf):
        rows.append(" ".join(f"{value:.8e}" for value in values))
    files["model_ac.txt"] = "\n".join(rows) + "\n"
    fast = 1 / np.sqrt(1 + (2 * np.pi * frequency * 3e-9) ** 2)
    files["model_ac_fast.txt"] = "frequency lpf_fast\n" + "\n".join(
        f"{f:.8e} {value:.8e}" for f, value in zip(frequency, fast)) + "\n"
    noise_frequency = np.logspace(6, np.log10(2e9), 331)
    files["model_noise.txt"] = "frequency onoise_spectrum\n" + "\n".join(
        f"{f:.8e} 2.0e-7" for f in noise_frequency) + "\n"
    files["model_loop.txt"] = "held = 1.0e-02\nclosed = 1.7e-03\n"
    time = np.linspace(0, 100e-9, 2001)
    x = np.interp(time, [0, 10e-9, 40e-9, 80e-9, 100e-9], [0, 0, 0.3, -0.15, 0])
    y = 0.55 * np.tanh(6.0 * x / 0.55)
    pd = np.where(time < 5e-9, 1.2, 0.0)
    fast_line = np.where(time < 38e-9, 1.2, 0.0)
    rows = ["time stage1_out stage2_out v(pdw) v(fastw)"]
    rows += [f"{a:.8e} {b:.8e} {c:.8e} {d:.8e} {e:.8e}" for a, b, c, d, e in zip(time, x, y, pd, fast_line)]
    files["model_tran.txt"] = "\n".join(rows) + "\n"
    for name, text in files.items():
        if name == skip:
            continue
        if name == garble:
            text = text.replace("e", "x", 40)
        (folder / name).write_text(text)


def test_read_blocks_known_answer(tmp_path):
    write_blocks(tmp_path)
    found = model.read_blocks(tmp_path, POSTAMP)
    assert found.preamp_ohm == pytest.approx(1500.0, rel=0.01)
    assert found.preamp_hz == pytest.approx(1.1e9, rel=0.01)
    assert found.stage1_gain == pytest.approx(2.6, rel=0.01)
    assert found.stage2_hz == pytest.approx(1.1e9, rel=0.01)
    assert found.stage2_limit == pytest.approx(0.55, rel=0.003)
    assert found.tau_slow == pytest.approx(90e-9, rel=0.01)
    assert found.tau_fast == pytest.approx(3e-9, rel=0.01)
    assert found.fast_window == pytest.approx(33e-9, abs=0.1e-9)
    assert found.loop_left == pytest.approx(0.17)
    assert found.noise_rms == pytest.approx(2e-7 * math.sqrt(1.5e9 - 1e6) / found.channel_ohm, rel=1e-3)
    assert found.light_average == pytest.approx(55e-6)


@pytest.mark.parametrize("name", ["model_op.txt", "model_ac.txt", "model_ac_fast.txt", "model_noise.txt",
                                  "model_loop.txt", "model_tran.txt"])
def test_read_blocks_missing_file(tmp_path, name):
    write_blocks(tmp_path, skip=name)
    with pytest.raises(MeasurementError):
        model.read_blocks(tmp_path, POSTAMP)


@pytest.mark.parametrize("name", ["model_op.txt", "model_ac.txt", "model_noise.txt", "model_tran.txt"])
def test_read_blocks_garbled_file(tmp_path, name):
    write_blocks(tmp_path, garble=name)
    with pytest.raises(MeasurementError):
        model.read_blocks(tmp_path, POSTAMP)


def test_read_blocks_rejects_an_inverted_channel(tmp_path):
    write_blocks(tmp_path)
    path = tmp_path / "model_ac.txt"
    lines = path.read_text().splitlines()
    rows = [lines[0]]
    for line in lines[1:]:
        words = line.split()
        words[5] = f"{-float(words[5]):.8e}"
        rows.append(" ".join(words))
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(MeasurementError):
        model.read_blocks(tmp_path, POSTAMP)


def test_transistor_eye_reads_the_burst(tmp_path):
    time, value = nrz(BITS, 0.33, -0.3, start=5e-9)
    (tmp_path / "burst_meta.txt").write_text("ui = 5e-10\nt0 = 5e-09\nvdd_bench = 1.2\npreamble = 100\nsegment = 160\n")
    (tmp_path / "model_burst_light.txt").write_text("light_average = 5.5e-05\n")
    rows = ["time v(xrx.op2) v(xrx.on2)"] + [f"{t:.6e} {0.9 + v / 2:.6e} {0.9 - v / 2:.6e}" for t, v in zip(time, value)]
    (tmp_path / "model_burst.txt").write_text("\n".join(rows) + "\n")
    eye = model.transistor_eye(tmp_path, BITS, PREAMBLE, 55e-6)
    assert eye.height == pytest.approx(0.63, abs=1e-6)
    with pytest.raises(MeasurementError):
        model.transistor_eye(tmp_path, BITS, PREAMBLE, 45e-6)
    (tmp_path / "burst_meta.txt").write_text("ui = 5e-10\nt0 = 5e-09\npreamble = 96\nsegment = 160\n")
    with pytest.raises(MeasurementError):
        model.transistor_eye(tmp_path, BITS, PREAMBLE, 55e-6)


def test_main_needs_the_signoff_variables(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert model.main() == 1
    assert " = " not in capsys.readouterr().out


def test_kit_root_from_the_header():
    header = "* tt\n.lib /somewhere/kits/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt\n"
    assert str(model.kit_root(header)) == "/somewhere/kits"
    with pytest.raises(MeasurementError):
        model.kit_root("* tt\n.lib /somewhere/nokit/models/corner.lib tt\n")
