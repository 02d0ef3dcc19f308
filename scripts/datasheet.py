"""Datasheet curves and characteristics table."""

import argparse
import csv
import re
import sys
from pathlib import Path

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from duiker import burst as burst_bench  # noqa: E402
from duiker import prbs  # noqa: E402
from duiker.waveform import MeasurementError, first_fall, read_table, read_values  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
FIGURE_SIZE = (5.0, 3.2)
DPI = 100
# the eye has hundreds of traces, so it is drawn coarser to keep its file small
EYE_DPI = 72
VIEWS = {"layout": "extracted", "schematic": "schematic"}
# rows whose figure the model computes from block runs on the named netlist
MODEL_ROWS = {"model_agreement", "model_eye", "ber_20ua"}

# rows of the characteristics table: (signoff rows, label, condition, unit, digits)
CHARACTERISTICS = [
    (("errors",), "Errors over the 160-bit PRBS-9 segment",
     "2 Gb/s, 45 and 65 uA, 5 mismatch samples", "bits", 0),
    (("eye_width",), "Horizontal eye at the driver output",
     "2 Gb/s, 45 and 65 uA, 5 mismatch samples", "UI", 2),
    (("swing",), "Driver swing, differential", "100 ohm load", "mVpp", 0),
    (("wake",), "Wake-up from pd to the first correct bit", "preamble from pd falling", "ns", 1),
    (("power",), "Active power", "2 Gb/s, tt", "mW", 1),
    (("noise",), "Input-referred noise current", "1 MHz to 1.5 GHz", "uA rms", 2),
    (("standby",), "Power-down supply current", "ff_hot, no light, no reference", "uA", 1),
    (("servo_stability",), "Crossing-level servo phase margin", "", "deg", 0),
    (("selftest_errors",), "Self-test error count", "1 Gb/s through the injector", "bits", 0),
    (("selftest_pass",), "Self-test pass flag", "1 Gb/s through the injector", "", 0),
    (("model_agreement",), "Model against transistors, eye height", "tt", "%", 1),
    (("model_eye",), "Modelled eye height at op2-on2", "50 uApp around 55 uA", "mV", 0),
    (("ber_20ua",), "Modelled BER", "20 uApp, tt", "", 1),
    (("core_zt",), "Transimpedance, pdin to op2-on2", "100 MHz, core alone", "dBohm", 1),
    (("core_bandwidth",), "Bandwidth, pdin to op2-on2", "200 fF photodiode, core alone",
     "GHz", 3),
]


def run_folders(spec, bench):
    """Nominal run folders of a bench (no mismatch sample), by corner and light."""
    folders = {}
    for folder in sorted((spec / bench).glob("*")):
        match = re.fullmatch(r"(tt|ss_cold|ff_hot)(?:_iavg_([0-9.e+-]+))?", folder.name)
        if folder.is_dir() and match:
            folders[(match.group(1), match.group(2))] = folder
    if not folders:
        raise MeasurementError(f"{spec / bench}: no nominal run folder")
    return folders


def burst_folders(spec):
    """Burst run folders at the nominal rate and preamble, by corner, light and sample (0 nominal)."""
    folders = {}
    for folder in sorted((spec / "burst").glob("*")):
        match = re.fullmatch(r"(tt|ss_cold|ff_hot)_iavg_([0-9.e+-]+)(?:_sample_([0-9]+))?", folder.name)
        if folder.is_dir() and match:
            folders[(match.group(1), match.group(2), int(match.group(3) or 0))] = folder
    if not folders:
        raise MeasurementError(f"{spec / 'burst'}: no burst run folder")
    return folders


def run_name(key):
    corner, light, sample = key
    name = f"{corner}, {float(light) * 1e6:.0f} uA"
    return f"{name}, sample {sample}" if sample else name


def read_burst(folder):
    meta = read_values(folder / "burst_meta.txt", ["ui", "t0", "vdd_bench", "preamble", "segment"])
    table = read_table(folder / "burst.txt", ["time", "v(outp)", "v(outn)", "v(pd)", "i(vdd)"])
    sent = burst_bench.Burst(prbs.burst(int(meta["preamble"]), int(meta["segment"])),
                             int(meta["preamble"]), meta["ui"], meta["t0"], meta["vdd_bench"])
    vdiff = table["v(outp)"] - table["v(outn)"]
    figures = burst_bench.measure(table["time"], vdiff, table["v(pd)"], -table["i(vdd)"], sent)
    return sent, table, vdiff, figures


def eye_traces(time, vdiff, sent, delay):
    """Two-UI slices of the segment, centred on a bit, in ps and mV."""
    traces = []
    for bit in range(sent.preamble_bits, len(sent.bits) - 1):
        centre = sent.t0 + (bit + 0.5) * sent.ui + delay
        window = (time >= centre - sent.ui) & (time <= centre + sent.ui)
        traces.append((1e12 * (time[window] - centre), 1e3 * vdiff[window]))
    return traces


def plot_eyes(bursts, label, out):
    """Eye at the driver output at tt and in the run with the narrowest eye."""
    nominal = [key for key in bursts if key[0] == "tt" and key[2] == 0]
    if not nominal:
        raise MeasurementError("no nominal burst at tt")
    typical = min(nominal, key=lambda key: bursts[key][3]["eye_width_ui"])
    worst = min(bursts, key=lambda key: bursts[key][3]["eye_width_ui"])
    figure, axes = plt.subplots(1, 2, figsize=(8.0, 3.2), sharey=True, dpi=EYE_DPI)
    for axis, key in zip(axes, (typical, worst)):
        sent, table, vdiff, figures = bursts[key]
        delay = burst_bench.latency(table["time"], vdiff, sent)
        if delay is None:
            raise MeasurementError(f"{key}: no latency, so no eye")
        for times, values in eye_traces(table["time"], vdiff, sent, delay):
            axis.plot(times, values, color="tab:blue", linewidth=0.4, alpha=0.5)
        axis.set_title(f"{run_name(key)}: {figures['eye_width_ui']:.2f} UI", fontsize=9)
        axis.set_xlabel("time from bit centre (ps)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("outp - outn (mV)")
    figure.suptitle(f"Eye at the driver output, {label}", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "eye.png")
    plt.close(figure)
    print(f"datasheet: eye at tt and in {run_name(worst)}")
    return worst


def plot_wake(bursts, label, out):
    """Driver output from pd falling at each corner, in the run with the longest wake."""
    figure, axis = plt.subplots(figsize=FIGURE_SIZE, dpi=DPI)
    for corner in CORNERS:
        runs = [key for key in bursts if key[0] == corner]
        if not runs:
            raise MeasurementError(f"{corner}: no burst run")
        key = max(runs, key=lambda key: bursts[key][3]["wake_ns"])
        sent, table, vdiff, figures = bursts[key]
        pd_fall = first_fall(table["time"], table["v(pd)"], sent.vdd / 2, f"{corner}: pd")
        shown = (table["time"] >= pd_fall - 2e-9) & (table["time"] <= pd_fall + 45e-9)
        axis.plot(1e9 * (table["time"][shown] - pd_fall), 1e3 * vdiff[shown], linewidth=0.5,
                  label=f"{run_name(key)}, wake {figures['wake_ns']:.1f} ns")
    axis.axvline(0.0, color="black", linewidth=0.6)
    axis.set_xlabel("time from pd falling (ns)")
    axis.set_ylabel("outp - outn (mV)")
    axis.set_title(f"Wake-up from pd, longest wake of each corner, {label}", fontsize=8)
    axis.legend(fontsize=7, loc="lower right")
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "wake.png")
    plt.close(figure)
    print("datasheet: wake-up")


def plot_transimpedance(core_spec, label, out):
    """Transimpedance of the core from pdin to op2-on2 at each corner."""
    figure, axis = plt.subplots(figsize=FIGURE_SIZE, dpi=DPI)
    for (corner, _), folder in sorted(run_folders(core_spec, "core").items()):
        table = read_table(folder / "core_ac.txt", ["frequency", "zt"])
        axis.semilogx(table["frequency"], 20 * np.log10(table["zt"]), label=corner)
    axis.set_xlim(1e7, 2e10)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("transimpedance (dBohm)")
    axis.set_title(f"Transimpedance, pdin to op2-on2, {label}", fontsize=9)
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(out / "transimpedance.png")
    plt.close(figure)
    print("datasheet: transimpedance")


def plot_noise(spec, label, out):
    """Input-referred noise density: output density over the mid-band transimpedance."""
    figure, axis = plt.subplots(figsize=FIGURE_SIZE, dpi=DPI)
    for (corner, light), folder in sorted(run_folders(spec, "noise").items()):
        spectrum = read_table(folder / "noise.txt", ["frequency", "onoise_spectrum"])
        zt = read_values(folder / "noise_zt.txt", ["zt"])["zt"]
        axis.loglog(spectrum["frequency"], 1e12 * spectrum["onoise_spectrum"] / zt,
                    linewidth=0.8, label=f"{corner}, {float(light) * 1e6:.0f} uA")
    axis.axvline(1.5e9, color="black", linewidth=0.6)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input noise (pA/rtHz)")
    axis.set_title(f"Input-referred noise density, {label}", fontsize=9)
    axis.legend(fontsize=6, ncol=2)
    axis.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(out / "noise.png")
    plt.close(figure)
    print("datasheet: noise density")


def plot_ber(spec, out):
    """Modelled BER against input amplitude at each corner."""
    figure, axis = plt.subplots(figsize=FIGURE_SIZE, dpi=DPI)
    for (corner, _), folder in sorted(run_folders(spec, "model").items()):
        table = read_table(folder / "model_ber.txt", ["amplitude_ua", "ber"])
        axis.semilogy(table["amplitude_ua"], np.maximum(table["ber"], 1e-30), label=corner)
    axis.axhline(1e-12, color="black", linewidth=0.6)
    axis.set_ylim(1e-30, 1)
    axis.set_xlabel("input amplitude (uApp)")
    axis.set_ylabel("bit error ratio")
    axis.set_title("Modelled BER against input amplitude (model)", fontsize=9)
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(out / "ber.png")
    plt.close(figure)
    print("datasheet: modelled BER")


def read_values_csv(path):
    """Rows of a values.csv as (row, corner, value, netlist)."""
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    found = []
    with path.open() as handle:
        for record in csv.DictReader(handle):
            try:
                found.append((record["row"], record["where"].split()[0], float(record["value"]),
                              record["netlist"]))
            except (KeyError, ValueError, IndexError):
                raise MeasurementError(f"{path}: unreadable line {record}") from None
    return found


def number(value, digits):
    return f"{value:.{digits}e}" if 0 < abs(value) < 1e-3 else f"{value:.{digits}f}"


def characteristics(values):
    """reStructuredText list-table of minimum, typical and maximum over the corners."""
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: 34 24 9 9 9 8 7", "",
             "   * - Parameter", "     - Conditions", "     - Min", "     - Typ", "     - Max",
             "     - Unit", "     - View"]
    for rows, text, condition, unit, digits in CHARACTERISTICS:
        found = [(corner, value, netlist) for row, corner, value, netlist in values if row in rows]
        if not found:
            continue
        everything = [value for _, value, _ in found]
        typical = [value for corner, value, _ in found if corner == "tt"]
        views = sorted({VIEWS.get(netlist, netlist) for _, _, netlist in found})
        if MODEL_ROWS.intersection(rows):
            views = ["model"] + views
        cells = [number(min(everything), digits),
                 number(np.mean(typical), digits) if typical else "",
                 number(max(everything), digits)]
        lines += [f"   * - {text}", f"     - {condition}"] + [f"     - {cell}" for cell in cells]
        lines += [f"     - {unit}", f"     - {', '.join(views)}"]
    return "\n".join(lines) + "\n"



def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default="build/signoff", help="signoff's out folders")
    parser.add_argument("--label", required=True, help="the run that made the folders")
    parser.add_argument("--out", default="doc/datasheet")
    arguments = parser.parse_args(argv)

    runs = Path(arguments.runs)
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        print(f"datasheet: reading {runs}")
        bursts = {key: read_burst(folder)
                  for key, folder in burst_folders(runs / "duiker/spec").items()}
        plot_eyes(bursts, "schematic core", out)
        plot_wake(bursts, "schematic core", out)
        plot_transimpedance(runs / "core/spec", "extracted core", out)
        plot_noise(runs / "duiker/spec", "schematic", out)
        plot_ber(runs / "duiker/spec", out)

        values = (read_values_csv(runs / "duiker/spec/values.csv")
                  + read_values_csv(runs / "core/spec/values.csv"))
        table = characteristics(values)
    except MeasurementError as error:
        print(f"datasheet failed: {error}", file=sys.stderr)
        return 1

    # the characteristics table is generated here; the datasheet includes it
    header = (f".. Generated by scripts/datasheet.py (make datasheet) from {arguments.label}.\n"
              ".. Do not edit.\n\n")
    (out / "characteristics.rst").write_text(header + table)
    print(f"datasheet: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
