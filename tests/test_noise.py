"""Tests of the noise integration."""

import numpy as np
import pytest

from duiker import noise
from duiker.waveform import MeasurementError

FREQUENCY = np.logspace(6, np.log10(1.5e9), 301)
FREQUENCY[0], FREQUENCY[-1] = 1e6, 1.5e9


def test_white_noise_integrates_over_the_band():
    density = np.full_like(FREQUENCY, 20e-9)
    expected = 20e-9 * np.sqrt(1.5e9 - 1e6)
    assert noise.integrated_rms(FREQUENCY, density) == pytest.approx(expected, rel=1e-6)


def test_input_referred_divides_by_the_transimpedance():
    density = np.full_like(FREQUENCY, 20e-9)
    one = noise.input_referred(FREQUENCY, density, 2000.0)
    two = noise.input_referred(FREQUENCY, density, 4000.0)
    assert one == pytest.approx(2 * two, rel=1e-9)
    assert one == pytest.approx(20e-9 * np.sqrt(1.5e9 - 1e6) / 2000.0, rel=1e-6)


def test_density_is_squared_before_integration():
    low_band = np.where(FREQUENCY < 750.5e6, 10e-9, 0.0)
    expected = 10e-9 * np.sqrt(750e6 - 1e6)
    assert noise.integrated_rms(FREQUENCY, low_band) == pytest.approx(expected, rel=0.01)


def test_noise_outside_the_band_is_left_out():
    wide = np.concatenate(([0.5e6, 0.9e6], FREQUENCY, [1.6e9, 3e9]))
    density = np.where((wide < 1e6) | (wide > 1.5e9), 1e-6, 0.0)
    assert noise.integrated_rms(wide, density) == 0.0
    density[len(wide) // 2] = 1e-9
    assert noise.integrated_rms(wide, density) > 0.0


def test_short_sweep_is_an_error():
    with pytest.raises(MeasurementError):
        noise.integrated_rms(FREQUENCY[:-10], np.full(291, 1e-9))


def test_negative_density_is_an_error():
    density = np.full_like(FREQUENCY, 1e-9)
    density[5] = -1e-9
    with pytest.raises(MeasurementError):
        noise.integrated_rms(FREQUENCY, density)


def test_command(tmp_path, capsys):
    rows = ["frequency onoise_spectrum"] + [f"{f:.6e} {30e-9:.6e}" for f in FREQUENCY]
    (tmp_path / "noise.txt").write_text("\n".join(rows) + "\n")
    (tmp_path / "noise_zt.txt").write_text("zt = 3.000000e+04\n")
    assert noise.main(tmp_path) == 0
    expected = 1e6 * 30e-9 * np.sqrt(1.5e9 - 1e6) / 3e4
    value = float(capsys.readouterr().out.split("in_rms_ua =")[1].split()[0])
    assert value == pytest.approx(expected, rel=1e-3)


def test_command_fails_without_transimpedance(tmp_path):
    rows = ["frequency onoise_spectrum"] + [f"{f:.6e} {30e-9:.6e}" for f in FREQUENCY]
    (tmp_path / "noise.txt").write_text("\n".join(rows) + "\n")
    assert noise.main(tmp_path) == 1


def test_command_fails_on_garbled_spectrum(tmp_path):
    (tmp_path / "noise.txt").write_text("frequency onoise_spectrum\n1e6 abc\n2e6 1e-9\n")
    (tmp_path / "noise_zt.txt").write_text("zt = 3.0e4\n")
    assert noise.main(tmp_path) == 1
