"""Burst bench measurement: errors, eye width, swing, wake time and power."""

import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from duiker import prbs
from duiker.waveform import (MeasurementError, average, check_time, crossings, first_fall,
                             read_table, read_values, sample)

@dataclass
class Burst:
    """What the bench sent: bit k of bits is lit from t0 + k ui to t0 + (k + 1) ui."""
    bits: list
    preamble_bits: int
    ui: float
    t0: float
    vdd: float


def latency(time, vdiff, burst):
    """Delay from a lit bit to its output, found by the best alignment of the segment.

    The phase is the circular mean of the crossings over the segment, taken against
    the bit boundaries. The whole number of bits is the one for which the output,
    sampled at the bit centres, agrees with the sent segment in the most bits, so a
    channel that acquires late on the preamble still has its segment judged. None
    where the segment has no crossing.
    """
    found = crossings(time, vdiff, 0.0, burst.t0 + burst.preamble_bits * burst.ui)
    if not found:
        return None
    angles = 2.0 * np.pi * (np.array([moment for moment, _ in found]) - burst.t0) / burst.ui
    phase = burst.ui * (np.angle(np.mean(np.exp(1j * angles))) / (2.0 * np.pi) % 1.0)

    # try each whole number of bits that keeps the burst inside the record
    segment = np.array(burst.bits[burst.preamble_bits:])
    centres = burst.t0 + (np.arange(burst.preamble_bits, len(burst.bits)) + 0.5) * burst.ui
    best = None
    for bits in range(len(burst.bits)):
        delay = phase + bits * burst.ui
        if centres[-1] + delay > time[-1]:
            break
        wrong = int(np.count_nonzero((sample(time, vdiff, centres + delay) > 0.0) != segment))
        if best is None or wrong < best[0]:
            best = (wrong, delay)
    return None if best is None else float(best[1])


def eye_width(time, vdiff, burst, delay, moments):
    """One UI less the spread of zero crossings over the segment, in UI."""
    found = crossings(time, vdiff, 0.0, moments[burst.preamble_bits], moments[-1])
    if not found:
        raise MeasurementError("no zero crossing in the segment")
    offsets = []
    for moment, _ in found:
        nearest = round((moment - delay - burst.t0) / burst.ui)
        offsets.append(moment - (burst.t0 + nearest * burst.ui + delay))
    spread = max(offsets) - min(offsets)
    return max(0.0, 1.0 - spread / burst.ui)


def swing(vdiff_at_centres, segment):
    """Settled high less settled low, from bits inside runs of three or more."""
    highs, lows = [], []
    for start, length, value in prbs.runs(segment):
        if length < 3:
            continue
        inner = vdiff_at_centres[start + 1:start + length - 1]
        (highs if value else lows).extend(inner)
    if not highs or not lows:
        raise MeasurementError("the segment has no run of three of both values")
    return float(np.mean(highs) - np.mean(lows))


def measure(time, vdiff, vpd, idd, burst):
    """Return the burst figures from the driver's differential output."""
    check_time(time)
    count = len(burst.bits)
    segment = burst.bits[burst.preamble_bits:]
    pd_fall = first_fall(time, vpd, burst.vdd / 2, "pd")
    stop = burst.t0 + count * burst.ui
    if time[-1] < stop + 2.0 * burst.ui:
        raise MeasurementError("the record ends before the burst has passed the channel")

    delay = latency(time, vdiff, burst)
    found = delay is not None
    moments = burst.t0 + (np.arange(count) + 0.5) * burst.ui + (delay if found else 0.0)
    centres = sample(time, vdiff, moments)
    received = [int(value > 0.0) for value in centres]
    wrong = [index for index in range(count) if received[index] != burst.bits[index]]
    errors = sum(1 for index in wrong if index >= burst.preamble_bits) if found else len(segment)

    if found and errors == 0:
        eye = eye_width(time, vdiff, burst, delay, moments)
    else:
        eye = 0.0

    first_good = wrong[-1] + 1 if wrong else 0
    if not found or first_good >= count:
        wake = time[-1] - pd_fall
    else:
        wake = moments[first_good] - pd_fall

    power = burst.vdd * average(time, idd, burst.t0 + burst.preamble_bits * burst.ui, stop)
    return {
        "errors": errors,
        "eye_width_ui": eye,
        "swing_mvpp": 1e3 * swing(centres[burst.preamble_bits:], segment),
        "wake_ns": 1e9 * wake,
        "power_mw": 1e3 * power,
        "latency_ps": 1e12 * delay if found else float("nan"),
        "received": received,
    }


def bits_text(bits):
    return "".join(str(bit) for bit in bits)


def main(folder=None):
    folder = Path(folder or os.environ.get("SIGNOFF_DIR", "."))
    try:
        meta = read_values(folder / "burst_meta.txt", ["ui", "t0", "vdd_bench", "preamble", "segment"])
        table = read_table(folder / "burst.txt", ["time", "v(outp)", "v(outn)", "v(pd)", "i(vdd)"])
        burst = Burst(prbs.burst(int(meta["preamble"]), int(meta["segment"])),
                      int(meta["preamble"]), meta["ui"], meta["t0"], meta["vdd_bench"])
        figures = measure(table["time"], table["v(outp)"] - table["v(outn)"], table["v(pd)"],
                          -table["i(vdd)"], burst)
    except MeasurementError as error:
        print(f"burst measurement failed: {error}", file=sys.stderr)
        return 1

    # show the segment beside what came back
    print("sent     " + bits_text(burst.bits[burst.preamble_bits:]))
    print("received " + bits_text(figures["received"][burst.preamble_bits:]))
    for name in ("errors", "eye_width_ui", "swing_mvpp", "wake_ns", "power_mw"):
        print(f"{name} = {figures[name]:.6g}")
    if figures["latency_ps"] == figures["latency_ps"]:
        print(f"latency_ps = {figures['latency_ps']:.6g}")
    else:
        print("no latency found on the preamble")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else None))
