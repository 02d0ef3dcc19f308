"""Burst bench measurement: errors, eye width, swing, wake time and power."""

import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from duiker import prbs
from duiker.waveform import (MeasurementError, average, check_time, crossings, read_table,
                             read_values, sample)

LOCK_BITS = 32


@dataclass
class Burst:
    """What the bench sent: bit k of bits is lit from t0 + k ui to t0 + (k + 1) ui."""
    bits: list
    preamble_bits: int
    ui: float
    t0: float
    vdd: float


def latency(time, vdiff, burst):
    """Delay from a lit bit to its output, found on the preamble.

    The phase comes from the crossings of the last preamble bits, each matched to the
    one bit boundary of the same direction that lies less than two bit times before
    it. The whole number of bit pairs comes from the first missing crossing, where the
    burst stops alternating. None where the output does neither.
    """
    start = burst.t0 + (burst.preamble_bits - LOCK_BITS) * burst.ui
    stop = burst.t0 + burst.preamble_bits * burst.ui
    phases = []
    for moment, direction in crossings(time, vdiff, 0.0, start, stop):
        for index in range(1, len(burst.bits)):
            rising = burst.bits[index] == 1 and burst.bits[index - 1] == 0
            falling = burst.bits[index] == 0 and burst.bits[index - 1] == 1
            if (direction > 0 and rising) or (direction < 0 and falling):
                delay = moment - (burst.t0 + index * burst.ui)
                if 0.0 <= delay < 2.0 * burst.ui:
                    phases.append(delay)
                    break
    if not phases:
        return None
    phase = float(np.median(phases))

    # find the last boundary of the alternating run and its crossing
    last = next((index - 1 for index in range(burst.preamble_bits - LOCK_BITS + 1, len(burst.bits))
                 if burst.bits[index] == burst.bits[index - 1]), None)
    if last is None:
        return None
    moments = [moment for moment, _ in crossings(time, vdiff, 0.0, start)]
    gaps = [index for index in range(len(moments) - 1)
            if moments[index + 1] - moments[index] > 1.5 * burst.ui]
    if not gaps:
        return None
    coarse = moments[gaps[0]] - (burst.t0 + last * burst.ui)
    pairs = round((coarse - phase) / (2.0 * burst.ui))
    if abs(coarse - phase - 2.0 * burst.ui * pairs) > 0.25 * burst.ui or pairs < 0:
        return None
    return phase + 2.0 * burst.ui * pairs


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
    wakes = crossings(time, vpd, burst.vdd / 2)
    falls = [moment for moment, direction in wakes if direction < 0]
    if not falls:
        raise MeasurementError("pd never falls through vdd/2")
    pd_fall = falls[0]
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
