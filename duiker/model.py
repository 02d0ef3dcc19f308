"""Eye height and BER model.

The model takes its parameters from block runs at the corner under test: the
preamplifier's transimpedance and bandwidth, the gain and bandwidth of both
post-amplifier stages, stage 2's limiting level, the slow and fast LPF time
constants with the length of the fast window, the input-referred noise from
.noise, and the share of a stage 1 offset that the offset loop leaves. Each
block is a single pole at its measured 3 dB frequency, the LPF is a first-order
high-pass ahead of stage 1, and stage 2 limits as L tanh(A2 x / L) ahead of its
pole. The pulse response of preamplifier, LPF and stage 1 is superposed over the
burst pattern and passed through stage 2, and the eye height at the
post-amplifier output (op2 - on2) is taken over the 160-bit segment. The BER is
Gaussian noise against the half-opening of the eye without limiting, less the
offset, all referred to the input.

Limits of the model:
- The random offset is an estimate: the Pelgrom spread of the stage 1 and stage 2
  input pairs from their drawn sizes and the kit's mismatch parameters
  (threshold, current factor, length and width), taken at three standard
  deviations. The load resistors' mismatch and the threshold's dependence on
  length are left out.
- The offset loop counts only by the share of a stage 1 skew that it leaves at
  its operating point. Its hold step, its leak and its settling within the fast
  window are left out.
- The servo, the level loop, the decision stage, the driver and supply noise are
  left out, as are stage 1's compression and the preamplifier's wake-up.
- During the fast window the LPF acquires the average light with its fast time
  constant. The model keeps what is left of that step when the window ends, and
  takes the slow time constant for the bits themselves.
- Noise is the small-signal noise of .noise at the operating point, Gaussian and
  stationary.
"""

import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from duiker import prbs
from duiker.noise import integrated_rms
from duiker.waveform import MeasurementError, check_time, first_fall, read_table, read_values

BLOCK_DECK = Path("benches/model_blocks.sp")
BURST_DECK = Path("benches/model_burst.sp")
TRANSISTOR_CORNER = "tt"

# burst light, as lightpwl draws it
AMPLITUDE = 50e-6
BIT_TIME = 500e-12
EDGE = 50e-12

# model time step and the sampling delays searched for the eye
STEP = 1e-12
DELAY_STEP = 2e-12
LONGEST_DELAY = 2e-9

MIDBAND = 100e6
# light ramp of the block runs, before which the stage 2 curve is not read
RAMP_START = 10e-9

# one sg13_lv_nmos, one standard deviation, from the kit's ngspice mismatch parameters
THRESHOLD_UM = 3.9e-3
CURRENT_FACTOR_UM = 0.005
LENGTH_SIGMA_UM = 2e-3
WIDTH_SIGMA_UM = 4e-3
OFFSET_SIGMAS = 3
STAGE1_PAIR = ("XM11", "XM12")
STAGE2_PAIR = ("XM21", "XM22")

BER_AMPLITUDES_UA = np.arange(10.0, 60.5, 1.0)
# erfc underflows beyond a Q of about 37, so the BER is floored and Q is printed too
BER_FLOOR = 1e-300


@dataclass
class Blocks:
    """Block figures at one corner in SI units, positive with the light at op2 - on2."""
    light_average: float
    preamp_ohm: float
    preamp_hz: float
    stage1_gain: float
    stage1_hz: float
    stage2_gain: float
    stage2_hz: float
    stage2_limit: float
    channel_ohm: float
    tau_slow: float
    tau_fast: float
    fast_window: float
    noise_rms: float
    loop_left: float
    offset_sigma: float


# Block measurements

def midband(frequency, magnitude, at=MIDBAND):
    """Magnitude at one frequency, interpolated on a log axis."""
    frequency = np.asarray(frequency, dtype=float)
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasurementError(f"the sweep does not reach {at:g} Hz")
    return float(np.interp(np.log(at), np.log(frequency), magnitude))


def log_crossing(frequency, value, index, level):
    """Frequency where value passes level between points index and index + 1."""
    share = (level - value[index]) / (value[index + 1] - value[index])
    return float(frequency[index] * (frequency[index + 1] / frequency[index]) ** share)


def corner_frequency(frequency, magnitude):
    """Last frequency where the magnitude falls through its midband value over root 2."""
    frequency, magnitude = np.asarray(frequency, dtype=float), np.asarray(magnitude, dtype=float)
    limit = midband(frequency, magnitude) / math.sqrt(2)
    falls = np.nonzero((magnitude[:-1] >= limit) & (magnitude[1:] < limit))[0]
    if not falls.size:
        raise MeasurementError("the response never falls 3 dB below its midband value")
    return log_crossing(frequency, magnitude, falls[-1], limit)


def lowpass_time_constant(frequency, ratio):
    """Time constant from the first fall of a low-pass ratio through 1 over root 2."""
    frequency, ratio = np.asarray(frequency, dtype=float), np.asarray(ratio, dtype=float)
    limit = 1 / math.sqrt(2)
    if ratio[0] < limit:
        raise MeasurementError("the LPF ratio starts below 1 over root 2")
    falls = np.nonzero((ratio[:-1] >= limit) & (ratio[1:] < limit))[0]
    if not falls.size:
        raise MeasurementError("the LPF ratio never falls through 1 over root 2")
    return 1 / (2 * math.pi * log_crossing(frequency, ratio, falls[0], limit))


def limit_level(stage1_out, stage2_out, gain):
    """Level L of L tanh(gain x / L) that fits the stage 2 curve best."""
    x, y = np.asarray(stage1_out, dtype=float), np.asarray(stage2_out, dtype=float)
    peak = float(np.max(np.abs(y)))
    if not peak > 0 or gain * float(np.max(np.abs(x))) < 1.2 * peak:
        raise MeasurementError("the ramp does not drive stage 2 into limiting")
    levels = np.linspace(0.5 * peak, 3 * peak, 2501)
    errors = [np.mean((level * np.tanh(gain * x / level) - y) ** 2) for level in levels]
    best = int(np.argmin(errors))
    if best in (0, len(levels) - 1):
        raise MeasurementError("the limiting level lies at the end of its search range")
    return float(levels[best])


def fast_window(time, pd, fast, vdd):
    """Time from pd falling to fast falling, both through vdd/2."""
    check_time(time)
    pd_fall = first_fall(time, pd, vdd / 2, "pd in the wake run")
    return float(first_fall(time, fast, vdd / 2, "fast after pd", pd_fall) - pd_fall)


def offset_left(held, closed):
    """Share of a stage 1 skew left at op1 - on1 with the offset loop closed."""
    if held == 0 or abs(closed) > abs(held):
        raise MeasurementError("the skew moves op1 - on1 less with the loop open than closed")
    return abs(closed / held)


# Offset estimate

def device_size(netlist, subcircuit, device):
    """Width, length and multiplier of one device of a subcircuit, widths in um."""
    body = re.search(rf"(?ims)^\.subckt\s+{subcircuit}\s.*?^\.ends", netlist)
    if not body:
        raise MeasurementError(f"the netlist defines no subcircuit {subcircuit}")
    line = re.search(rf"(?im)^{device}\s.*$", body.group(0))
    if not line:
        raise MeasurementError(f"{subcircuit} has no device {device}")
    size = {}
    for name, scale in (("w", 1e6), ("l", 1e6), ("m", 1.0)):
        match = re.search(rf"\s{name}=([0-9.]+(?:e[+-]?[0-9]+)?)(u?)(?=\s|$)", line.group(0), re.IGNORECASE)
        if match:
            size[name] = float(match.group(1)) * (1.0 if match.group(2) else scale)
        elif name == "m":
            size[name] = 1.0
        else:
            raise MeasurementError(f"{device} of {subcircuit} has no readable {name}")
    return size["w"], size["l"], size["m"]


def device_offset_sigma(width, length, multiplier, current_over_gm):
    """Gate-referred spread of one device from its threshold and current factor, in volts."""
    area = width * length * multiplier
    threshold = THRESHOLD_UM / math.sqrt(area)
    current_factor = math.sqrt(CURRENT_FACTOR_UM ** 2 / area + (LENGTH_SIGMA_UM / length) ** 2
                               + (WIDTH_SIGMA_UM / width) ** 2)
    return math.hypot(threshold, current_over_gm * current_factor)


def pair_offset_sigma(netlist, pair, current_over_gm):
    """Input offset spread of a post-amplifier pair whose two devices draw apart."""
    spreads = [device_offset_sigma(*device_size(netlist, "duiker_postamp", device), current_over_gm)
               for device in pair]
    return math.hypot(*spreads)


# Signal path

def first_order(signal, tau, step=STEP):
    """Unity-gain single pole, exact for a signal held over each step."""
    decay = math.exp(-step / tau)
    output = np.empty(len(signal))
    state = 0.0
    for index, value in enumerate(signal):
        state = decay * state + (1 - decay) * value
        output[index] = state
    return output


def pole_tau(frequency):
    return 1 / (2 * math.pi * frequency)


def light_pulse(length, bit_time=BIT_TIME, edge=EDGE, step=STEP):
    """One lit bit of unit height that rises over edge at 0 and falls over edge at bit_time."""
    time = np.arange(length) * step
    return np.clip(time / edge, 0, 1) - np.clip((time - bit_time) / edge, 0, 1)


def stage1_pulse(blocks, length, step=STEP):
    """Stage 1 output for one lit bit of 1 A, through preamplifier, LPF and stage 1."""
    vpre = blocks.preamp_ohm * first_order(light_pulse(length, step=step), pole_tau(blocks.preamp_hz), step)
    vin = vpre - first_order(vpre, blocks.tau_slow, step)
    return blocks.stage1_gain * first_order(vin, pole_tau(blocks.stage1_hz), step)


def superpose(pulse, symbols, samples_per_bit):
    """Sum of the pulse response, shifted one bit per symbol and weighted by it."""
    total = np.zeros(len(pulse))
    for index, symbol in enumerate(symbols):
        shift = index * samples_per_bit
        if shift >= len(pulse):
            raise MeasurementError("the record is shorter than the pattern")
        total[shift:] += symbol * pulse[:len(pulse) - shift]
    return total


def acquisition_residual(blocks, length, step=STEP):
    """Stage 1 output left of the average light's step on the LPF."""
    time = np.arange(length) * step
    window_end = math.exp(-blocks.fast_window / blocks.tau_fast)
    left = np.where(time < blocks.fast_window, np.exp(-time / blocks.tau_fast),
                    window_end * np.exp(-(time - blocks.fast_window) / blocks.tau_slow))
    return blocks.stage1_gain * blocks.preamp_ohm * blocks.light_average * left


def limit(x, gain, level):
    return level * np.tanh(gain * x / level)


@dataclass
class Prediction:
    """op2 - on2 over the burst, with the light starting at time 0.

    linear_unit is the output without limiting per ampere peak to peak, and
    linear_fixed the part of it that does not scale with the amplitude.
    """
    time: np.ndarray
    limited: np.ndarray
    linear_unit: np.ndarray
    linear_fixed: np.ndarray


def predict(blocks, bits, amplitude=AMPLITUDE, step=STEP, bit_time=BIT_TIME):
    samples_per_bit = int(round(bit_time / step))
    length = (len(bits) + 8) * samples_per_bit
    pulse = stage1_pulse(blocks, length, step)
    stage1_unit = superpose(pulse, np.asarray(bits, dtype=float) - 0.5, samples_per_bit)
    residual = acquisition_residual(blocks, length, step)

    # stage 2 limits ahead of its pole
    tau = pole_tau(blocks.stage2_hz)
    stage1_out = amplitude * stage1_unit + residual
    limited = first_order(limit(stage1_out, blocks.stage2_gain, blocks.stage2_limit), tau, step)
    linear_unit = blocks.stage2_gain * first_order(stage1_unit, tau, step)
    linear_fixed = blocks.stage2_gain * first_order(residual, tau, step)
    return Prediction(np.arange(length) * step, limited, linear_unit, linear_fixed)


# Eye and error ratio

@dataclass
class Eye:
    height: float
    delay: float
    lowest_one: float
    highest_zero: float


def eye_opening(time, value, start, bits, first, count, bit_time=BIT_TIME,
                delay_step=DELAY_STEP, longest_delay=LONGEST_DELAY):
    """Vertical eye over bits[first:first + count] at the best sampling delay.

    Bit k is lit from start + k bit times and is sampled at its centre plus one
    delay for every bit. The height is the lowest sampled one less the highest
    sampled zero, at the delay from 0 to longest_delay, in steps of delay_step,
    that gives the largest height.
    """
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    check_time(time)
    segment = np.asarray(bits[first:first + count])
    if len(segment) != count or not (segment.any() and (1 - segment).any()):
        raise MeasurementError("the segment needs ones and zeros inside the pattern")
    centres = start + (np.arange(first, first + count) + 0.5) * bit_time
    delays = np.arange(0.0, longest_delay + delay_step / 2, delay_step)
    if centres[0] < time[0] or centres[-1] + delays[-1] > time[-1]:
        raise MeasurementError("the record does not hold the segment at every sampling delay")
    samples = np.interp(centres[None, :] + delays[:, None], time, value)
    ones = samples[:, segment == 1].min(axis=1)
    zeros = samples[:, segment == 0].max(axis=1)
    best = int(np.argmax(ones - zeros))
    return Eye(float(ones[best] - zeros[best]), float(delays[best]), float(ones[best]), float(zeros[best]))


def half_opening(eye):
    """Distance from a threshold at zero to the nearer side of the eye."""
    return min(eye.lowest_one, -eye.highest_zero)


def q_factor(opening, offset, noise):
    """Half-opening less the offset over the noise rms, in one unit."""
    if not noise > 0:
        raise MeasurementError("the noise is not positive")
    return (opening - offset) / noise


def error_ratio(q):
    """Share of samples that Gaussian noise carries past q standard deviations on one side."""
    return max(0.5 * math.erfc(q / math.sqrt(2)), BER_FLOOR)


def model_figures(blocks, bits, preamble):
    """Eye of the model and its BER curve as (amplitude_ua, q, ber) rows."""
    prediction = predict(blocks, bits)
    count = len(bits) - preamble
    eye = eye_opening(prediction.time, prediction.limited, 0.0, bits, preamble, count)

    # refer the linear eye and the offset to the input
    linear_ohm = blocks.preamp_ohm * blocks.stage1_gain * blocks.stage2_gain
    offset = OFFSET_SIGMAS * blocks.offset_sigma / blocks.preamp_ohm
    curve = []
    for amplitude_ua in BER_AMPLITUDES_UA:
        linear = 1e-6 * amplitude_ua * prediction.linear_unit + prediction.linear_fixed
        opening = half_opening(eye_opening(prediction.time, linear, 0.0, bits, preamble, count))
        q = q_factor(opening / linear_ohm, offset, blocks.noise_rms)
        curve.append((float(amplitude_ua), q, error_ratio(q)))
    return eye, curve


def curve_at(curve, amplitude_ua):
    for amplitude, q, ber in curve:
        if math.isclose(amplitude, amplitude_ua):
            return q, ber
    raise MeasurementError(f"the BER curve has no point at {amplitude_ua} uA")


# Simulation runs

FAILURE = re.compile(r"^\s*error\b|simulation interrupted|timestep too small|aborted", re.IGNORECASE)


def kit_root(header):
    """Folder that holds the kit, from the header's .lib lines."""
    match = re.search(r"(?im)^\.lib\s+(\S+)/ihp-sg13g2/libs\.tech/ngspice/models/", header)
    if not match:
        raise MeasurementError("the header loads no ihp-sg13g2 models")
    return Path(match.group(1))


def included_files(deck, root):
    """Project files that a deck includes, with their own includes, relative to root."""
    found, pending = [], [deck]
    while pending:
        path = pending.pop()
        for name in re.findall(r"(?im)^\.include\s+(\S+)", (root / path).read_text()):
            for candidate in (path.parent / name, Path(name)):
                if (root / candidate).is_file():
                    if candidate not in found:
                        found.append(candidate)
                        pending.append(candidate)
                    break
            else:
                raise MeasurementError(f"{path}: included file {name} not found")
    return found


def run_deck(deck, folder, root, header, netlist):
    """Run a deck in folder with the corner's header and cells, after its title line."""
    # Copy the deck's includes beside it, because ngspice looks for a nested
    # include beside its parent or in the working folder.
    for name in included_files(deck, root):
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(root / name, folder / name)
    title, _, body = (root / deck).read_text().partition("\n")
    run = folder / deck.name
    run.write_text(f"{title}\n.include {header}\n.include {netlist}\n{body}")

    # the kit's OSDI models load from .spiceinit in the working folder
    kit = kit_root(Path(header).read_text())
    shutil.copyfile(kit / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    environment = dict(os.environ, PDK_ROOT=str(kit), PDK="ihp-sg13g2")
    log = folder / f"{run.stem}.log"
    with log.open("w") as handle:
        result = subprocess.run(["ngspice", "-b", run.name], cwd=folder, env=environment,
                                stdout=handle, stderr=subprocess.STDOUT, check=False)
    if result.returncode != 0:
        raise MeasurementError(f"ngspice stopped with code {result.returncode} on {deck}, see {log}")
    failed = [line.strip() for line in log.read_text(errors="replace").splitlines() if FAILURE.search(line)]
    if failed:
        raise MeasurementError(f"{deck}: '{failed[0]}', see {log}")


def read_blocks(folder, netlist):
    """Block figures from the files that the block deck wrote in folder."""
    operating = read_values(folder / "model_op.txt", ["light", "m11_gm", "m11_id", "m21_gm", "m21_id"])
    sweep = read_table(folder / "model_ac.txt",
                       ["frequency", "preamp", "stage1", "stage2", "channel", "channel_real", "lpf"])
    fast = read_table(folder / "model_ac_fast.txt", ["frequency", "lpf_fast"])
    spectrum = read_table(folder / "model_noise.txt", ["frequency", "onoise_spectrum"])
    loop = read_values(folder / "model_loop.txt", ["held", "closed"])
    ramp = read_table(folder / "model_tran.txt", ["time", "stage1_out", "stage2_out", "v(pdw)", "v(fastw)"])

    frequency = sweep["frequency"]
    if not midband(frequency, sweep["channel_real"]) > 0:
        raise MeasurementError("op2 - on2 does not rise with the light")
    channel_ohm = midband(frequency, sweep["channel"])
    stage1_gain = midband(frequency, sweep["stage1"])
    stage2_gain = midband(frequency, sweep["stage2"])
    moving = ramp["time"] > RAMP_START
    loop_left = offset_left(loop["held"], loop["closed"])
    offset1 = pair_offset_sigma(netlist, STAGE1_PAIR, operating["m11_id"] / operating["m11_gm"])
    offset2 = pair_offset_sigma(netlist, STAGE2_PAIR, operating["m21_id"] / operating["m21_gm"])
    return Blocks(
        light_average=operating["light"],
        preamp_ohm=midband(frequency, sweep["preamp"]),
        preamp_hz=corner_frequency(frequency, sweep["preamp"]),
        stage1_gain=stage1_gain,
        stage1_hz=corner_frequency(frequency, sweep["stage1"]),
        stage2_gain=stage2_gain,
        stage2_hz=corner_frequency(frequency, sweep["stage2"]),
        stage2_limit=limit_level(ramp["stage1_out"][moving], ramp["stage2_out"][moving], stage2_gain),
        channel_ohm=channel_ohm,
        tau_slow=lowpass_time_constant(frequency, sweep["lpf"]),
        tau_fast=lowpass_time_constant(fast["frequency"], fast["lpf_fast"]),
        fast_window=fast_window(ramp["time"], ramp["v(pdw)"], ramp["v(fastw)"], float(np.max(ramp["v(pdw)"]))),
        noise_rms=integrated_rms(spectrum["frequency"], spectrum["onoise_spectrum"]) / channel_ohm,
        loop_left=loop_left,
        offset_sigma=math.hypot(loop_left * offset1, offset2 / stage1_gain),
    )


def transistor_eye(folder, bits, preamble, light_average):
    """Eye at op2 - on2 of the transistor burst, by the model's rule."""
    meta = read_values(folder / "burst_meta.txt", ["ui", "t0", "preamble", "segment"])
    light = read_values(folder / "model_burst_light.txt", ["light_average"])["light_average"]
    table = read_table(folder / "model_burst.txt", ["time", "v(xrx.op2)", "v(xrx.on2)"])
    if int(meta["preamble"]) != preamble or int(meta["segment"]) != len(bits) - preamble:
        raise MeasurementError("the burst stimulus sends another pattern than the model")
    if not math.isclose(meta["ui"], BIT_TIME, rel_tol=1e-9):
        raise MeasurementError("the burst stimulus runs at another bit time than the model")
    if not math.isclose(light, light_average, rel_tol=1e-9):
        raise MeasurementError("the burst and the block runs have different average light")
    return eye_opening(table["time"], table["v(xrx.op2)"] - table["v(xrx.on2)"], meta["t0"], bits,
                       preamble, len(bits) - preamble)


def figures(blocks, eye, curve, transistors=None):
    """Printed figures, by name."""
    found = {
        "preamp_zt_dbohm": 20 * math.log10(blocks.preamp_ohm),
        "preamp_ghz": blocks.preamp_hz / 1e9,
        "stage1_gain": blocks.stage1_gain,
        "stage1_ghz": blocks.stage1_hz / 1e9,
        "stage2_gain": blocks.stage2_gain,
        "stage2_ghz": blocks.stage2_hz / 1e9,
        "stage2_limit_mv": 1e3 * blocks.stage2_limit,
        "channel_zt_dbohm": 20 * math.log10(blocks.channel_ohm),
        "tau_slow_ns": 1e9 * blocks.tau_slow,
        "tau_fast_ns": 1e9 * blocks.tau_fast,
        "fast_window_ns": 1e9 * blocks.fast_window,
        "noise_ua": 1e6 * blocks.noise_rms,
        "offset_loop_left": blocks.loop_left,
        "offset_sigma_mv": 1e3 * blocks.offset_sigma,
        "eye_mv": 1e3 * eye.height,
        "eye_delay_ps": 1e12 * eye.delay,
    }
    for amplitude in (20.0, 50.0):
        q, ber = curve_at(curve, amplitude)
        found[f"q_{amplitude:.0f}ua"] = q
        found[f"ber_{amplitude:.0f}ua"] = ber
    if transistors is not None:
        found["eye_transistor_mv"] = 1e3 * transistors.height
        found["eye_transistor_delay_ps"] = 1e12 * transistors.delay
        found["eye_error_pct"] = 100 * abs(eye.height - transistors.height) / transistors.height
    return found


def main():
    names = ("SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    if not all(os.environ.get(name) for name in names):
        print(f"model: {', '.join(names)} must be set", file=sys.stderr)
        return 1
    folder, corner, header, netlist = (os.environ[name] for name in names)
    folder, root = Path(folder), Path.cwd()
    bits = prbs.burst()
    try:
        print(f"model: block runs at {corner}", flush=True)
        run_deck(BLOCK_DECK, folder, root, header, netlist)
        blocks = read_blocks(folder, Path(netlist).read_text())
        print("model: pulse response over the burst", flush=True)
        eye, curve = model_figures(blocks, bits, prbs.PREAMBLE_BITS)
        transistors = None
        if corner == TRANSISTOR_CORNER:
            print(f"model: transistor burst at {corner}", flush=True)
            run_deck(BURST_DECK, folder, root, header, netlist)
            transistors = transistor_eye(folder, bits, prbs.PREAMBLE_BITS, blocks.light_average)
    except (MeasurementError, OSError) as error:
        print(f"model failed: {error}".replace(" = ", "="), file=sys.stderr)
        return 1

    rows = ["amplitude_ua ber"] + [f"{amplitude:.1f} {ber:.4e}" for amplitude, _, ber in curve]
    (folder / "model_ber.txt").write_text("\n".join(rows) + "\n")
    for name, value in figures(blocks, eye, curve, transistors).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
