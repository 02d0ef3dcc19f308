"""Tests of the burst measurement on signals with known answers."""

import numpy as np
import pytest

from duiker import burst as measurement
from duiker import prbs
from duiker.waveform import MeasurementError, first_fall

UI = 500e-12
T0 = 5e-9
VDD = 1.2
DELAY = 180e-12
AMPLITUDE = 0.1375
STEP = 2e-12
RISE = 40e-12


def sent(bits=None):
    bits = bits or prbs.burst()
    return measurement.Burst(bits, prbs.PREAMBLE_BITS, UI, T0, VDD)


def output(bits, delay=DELAY, amplitude=AMPLITUDE, shifts=None, dead_bits=0):
    """Differential output: bits delayed, with linear edges centred on each boundary."""
    shifts = shifts or {}
    time = np.arange(0.0, T0 + (len(bits) + 6) * UI, STEP)
    level = np.where(np.array(bits) > 0, amplitude, -amplitude)
    value = np.full_like(time, -amplitude)
    value[time >= T0 + delay] = level[0]
    for index in range(1, len(bits)):
        edge = T0 + index * UI + delay + shifts.get(index, 0.0)
        ramp = np.clip((time - edge) / RISE + 0.5, 0.0, 1.0)
        later = time >= edge - RISE / 2
        value[later] = level[index - 1] + (level[index] - level[index - 1]) * ramp[later]
    if dead_bits:
        value[time < T0 + dead_bits * UI + delay] = -amplitude
    return time, value


def pd_wave(time, fall=T0):
    return np.interp(time, [0, fall, fall + 100e-12, 1], [VDD, VDD, 0, 0])


def run(bits=None, **options):
    burst = sent(bits)
    time, vdiff = output(burst.bits, **options)
    idd = np.full_like(time, 8e-3)
    return measurement.measure(time, vdiff, pd_wave(time), idd, burst)


def test_clean_output_has_full_eye_and_no_errors():
    figures = run()
    assert figures["errors"] == 0
    assert figures["eye_width_ui"] == pytest.approx(1.0, abs=0.01)
    assert figures["latency_ps"] == pytest.approx(1e12 * DELAY, abs=2)


def test_latency_longer_than_two_bits():
    figures = run(delay=2.3 * UI)
    assert figures["latency_ps"] == pytest.approx(1e12 * 2.3 * UI, abs=2)
    assert figures["errors"] == 0


def test_late_acquisition_keeps_the_segment():
    # the preamble never comes through, the segment comes back whole and two bits late
    figures = run(delay=2.3 * UI, dead_bits=100)
    assert figures["errors"] == 0
    assert figures["latency_ps"] == pytest.approx(1e12 * 2.3 * UI, abs=2)
    # bit 98 (a one held low) is the last wrong bit, so bit 99 is the first good one
    expected = T0 + 99.5 * UI + 2.3 * UI - (T0 + 50e-12)
    assert figures["wake_ns"] == pytest.approx(1e9 * expected, abs=0.01)


def test_phase_next_to_a_bit_boundary():
    # crossings fall on both sides of a boundary, so a plain median of the phase would fail
    edges = transitions()
    shifts = {index: (8e-12 if number % 2 else -8e-12) for number, index in enumerate(edges)}
    figures = run(delay=UI - 4e-12, shifts=shifts)
    assert figures["errors"] == 0
    assert figures["latency_ps"] == pytest.approx(1e12 * (UI - 4e-12), abs=3)
    assert figures["eye_width_ui"] == pytest.approx(1.0 - 16e-12 / UI, abs=0.01)


def test_wrong_whole_bit_is_not_chosen():
    # a latency of three bits and a half must not be taken as half a bit
    figures = run(delay=3.5 * UI)
    assert figures["errors"] == 0
    assert figures["latency_ps"] == pytest.approx(1e12 * 3.5 * UI, abs=2)


def test_swing_is_peak_to_peak_differential():
    assert run()["swing_mvpp"] == pytest.approx(275.0, rel=1e-3)
    assert run(amplitude=2 * AMPLITUDE)["swing_mvpp"] == pytest.approx(550.0, rel=1e-3)


def transitions():
    bits = prbs.burst()
    return [index for index in range(110, 250) if bits[index] != bits[index - 1]]


def test_crossing_spread_in_both_orders():
    early, late = transitions()[3], transitions()[-3]
    one = run(shifts={early: 30e-12, late: -20e-12})["eye_width_ui"]
    other = run(shifts={early: -20e-12, late: 30e-12})["eye_width_ui"]
    assert one == pytest.approx(0.9, abs=0.01)
    assert other == pytest.approx(0.9, abs=0.01)


def test_one_sided_shift_counts_once():
    assert run(shifts={transitions()[10]: 50e-12})["eye_width_ui"] == pytest.approx(0.9, abs=0.01)


def test_flipped_bits_are_counted_and_close_the_eye():
    bits = prbs.burst()
    received = list(bits)
    for index in (110, 175, 240):
        received[index] ^= 1
    burst = sent(bits)
    time, vdiff = output(received)
    figures = measurement.measure(time, vdiff, pd_wave(time), np.full_like(time, 8e-3), burst)
    assert figures["errors"] == 3
    assert figures["eye_width_ui"] == 0.0


def test_inverted_output_fails():
    burst = sent()
    time, vdiff = output(burst.bits)
    figures = measurement.measure(time, -vdiff, pd_wave(time), np.full_like(time, 8e-3), burst)
    assert figures["errors"] > 40


def test_wake_time_counts_from_pd_to_first_lasting_good_bit():
    figures = run(dead_bits=41)
    # bit 40 is the last one wrong (a one held low), so bit 41 is the first good one
    expected = T0 + 41.5 * UI + DELAY - (T0 + 50e-12)
    assert figures["wake_ns"] == pytest.approx(1e9 * expected, abs=0.01)
    assert figures["errors"] == 0


def test_wake_from_the_first_bit():
    expected = T0 + 0.5 * UI + DELAY - (T0 + 50e-12)
    assert run()["wake_ns"] == pytest.approx(1e9 * expected, abs=0.01)


def test_dead_output_has_every_bit_wrong():
    burst = sent()
    time = np.arange(0.0, T0 + 266 * UI, STEP)
    flat = np.full_like(time, -0.01)
    figures = measurement.measure(time, flat, pd_wave(time), np.full_like(time, 8e-3), burst)
    assert figures["errors"] == prbs.SEGMENT_BITS
    assert figures["eye_width_ui"] == 0.0
    assert figures["wake_ns"] > 100


def test_power_is_averaged_over_the_segment_only():
    burst = sent()
    time, vdiff = output(burst.bits)
    idd = np.where(time < T0 + prbs.PREAMBLE_BITS * UI, 20e-3, 8e-3)
    figures = measurement.measure(time, vdiff, pd_wave(time), idd, burst)
    assert figures["power_mw"] == pytest.approx(9.6, rel=1e-3)


def test_pd_that_never_falls_is_an_error():
    burst = sent()
    time, vdiff = output(burst.bits)
    with pytest.raises(MeasurementError):
        measurement.measure(time, vdiff, np.full_like(time, VDD), np.full_like(time, 8e-3), burst)


def test_short_record_is_an_error():
    burst = sent()
    time, vdiff = output(burst.bits)
    keep = time < T0 + 200 * UI
    with pytest.raises(MeasurementError):
        measurement.measure(time[keep], vdiff[keep], pd_wave(time[keep]), np.full_like(time[keep], 8e-3), burst)


def write_files(folder, burst, time, vdiff):
    rows = ["time v(outp) v(outn) v(pd) i(vdd)"]
    pd = pd_wave(time)
    for index in range(len(time)):
        rows.append(f"{time[index]:.6e} {VDD - 0.14 + vdiff[index] / 2:.6e} "
                    f"{VDD - 0.14 - vdiff[index] / 2:.6e} {pd[index]:.6e} {-8e-3:.6e}")
    (folder / "burst.txt").write_text("\n".join(rows) + "\n")
    (folder / "burst_meta.txt").write_text(
        f"ui = {UI}\nt0 = {T0}\nvdd_bench = {VDD}\npreamble = {prbs.PREAMBLE_BITS}\n"
        f"segment = {prbs.SEGMENT_BITS}\n")


def test_command_prints_figures(tmp_path, capsys):
    burst = sent()
    time, vdiff = output(burst.bits)
    write_files(tmp_path, burst, time[::5], vdiff[::5])
    assert measurement.main(tmp_path) == 0
    text = capsys.readouterr().out
    assert "errors = 0" in text
    assert "swing_mvpp = 275" in text


def test_command_fails_without_its_files(tmp_path):
    assert measurement.main(tmp_path) == 1


def test_command_fails_on_a_garbled_table(tmp_path):
    burst = sent()
    time, vdiff = output(burst.bits)
    write_files(tmp_path, burst, time[::5], vdiff[::5])
    text = (tmp_path / "burst.txt").read_text().splitlines()
    text[100] = text[100].replace("e", "x", 1)
    (tmp_path / "burst.txt").write_text("\n".join(text))
    assert measurement.main(tmp_path) == 1


def test_command_fails_on_a_missing_column(tmp_path):
    burst = sent()
    time, vdiff = output(burst.bits)
    write_files(tmp_path, burst, time[::5], vdiff[::5])
    text = (tmp_path / "burst.txt").read_text().replace("v(pd)", "v(xx)")
    (tmp_path / "burst.txt").write_text(text)
    assert measurement.main(tmp_path) == 1


def test_first_fall_skips_rises_and_earlier_falls():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    value = np.array([0.0, 1.0, 0.0, 1.0, 0.0, 0.0])
    assert first_fall(time, value, 0.5, "v") == 1.5
    assert first_fall(time, value, 0.5, "v", start=2.0) == 3.5
    with pytest.raises(MeasurementError):
        first_fall(time, value, 0.5, "v", start=4.0)
    with pytest.raises(MeasurementError):
        first_fall(time, np.zeros(6), 0.5, "v")
