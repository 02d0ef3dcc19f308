"""Input-referred noise current from the noise bench."""

import os
import sys
from pathlib import Path

import numpy as np

from duiker.waveform import MeasurementError, read_table, read_values

LOW_HZ = 1e6
HIGH_HZ = 1.5e9


def integrated_rms(frequency, density, low=LOW_HZ, high=HIGH_HZ):
    """rms of a noise density (unit per root hertz) integrated from low to high."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("noise frequencies do not strictly increase")
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise MeasurementError("the noise sweep does not cover the integration band")
    if np.any(density < 0):
        raise MeasurementError("a noise density is negative")
    inside = (frequency > low) & (frequency < high)
    points = np.concatenate(([low], frequency[inside], [high]))
    power = np.interp(points, frequency, density ** 2)
    return float(np.sqrt(np.trapezoid(power, points)))


def input_referred(frequency, density, transimpedance):
    """Output noise to HIGH_HZ over the mid-band transimpedance, in amperes rms."""
    if not transimpedance > 0:
        raise MeasurementError("the transimpedance is not positive")
    return integrated_rms(frequency, density) / transimpedance


def main(folder=None):
    folder = Path(folder or os.environ.get("SIGNOFF_DIR", "."))
    try:
        spectrum = read_table(folder / "noise.txt", ["frequency", "onoise_spectrum"])
        zt = read_values(folder / "noise_zt.txt", ["zt"])["zt"]
        current = input_referred(spectrum["frequency"], spectrum["onoise_spectrum"], zt)
    except MeasurementError as error:
        print(f"noise measurement failed: {error}", file=sys.stderr)
        return 1
    print(f"zt_dbohm = {20 * np.log10(zt):.4g}")
    print(f"vn_rms_mv = {1e3 * integrated_rms(spectrum['frequency'], spectrum['onoise_spectrum']):.4g}")
    print(f"in_rms_ua = {1e6 * current:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else None))
