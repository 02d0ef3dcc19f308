"""Tests of the datasheet's characteristics table and run folder reading."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from duiker.waveform import MeasurementError

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "datasheet.py"
spec = importlib.util.spec_from_file_location("datasheet", SCRIPT)
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)


def write_values(path, lines):
    path.write_text("row,where,value,unit,netlist\n" + "".join(line + "\n" for line in lines))
    return datasheet.read_values_csv(path)


def table_row(table, label):
    """The five cells after a parameter's label: conditions, min, typ, max, unit."""
    lines = table.splitlines()
    start = lines.index(f"   * - {label}")
    return [line.split("- ", 1)[1] for line in lines[start + 1:start + 7]]


def test_minimum_typical_maximum_over_corners(tmp_path):
    values = write_values(tmp_path / "values.csv", [
        "swing,ss_cold iavg=4.5e-05,228,mV,schematic",
        "swing,tt iavg=4.5e-05,280,mV,schematic",
        "swing,tt iavg=6.5e-05,290,mV,schematic",
        "swing,ff_hot iavg=6.5e-05,326,mV,schematic",
    ])
    cells = table_row(datasheet.characteristics(values), "Driver swing, differential")
    assert cells[1:4] == ["228", "285", "326"]
    assert cells[5] == "schematic"


def test_extremes_found_in_either_order(tmp_path):
    forward = write_values(tmp_path / "a.csv", ["core_zt,tt,87.2,dBohm,layout",
                                                "core_zt,ss_cold,88.6,dBohm,layout"])
    backward = write_values(tmp_path / "b.csv", ["core_zt,ss_cold,88.6,dBohm,layout",
                                                 "core_zt,tt,87.2,dBohm,layout"])
    for values in (forward, backward):
        cells = table_row(datasheet.characteristics(values), "Transimpedance, pdin to op2-on2")
        assert cells[1:4] == ["87.2", "87.2", "88.6"]
        assert cells[5] == "extracted"


def test_small_figures_keep_their_exponent(tmp_path):
    values = write_values(tmp_path / "values.csv", ["ber_20ua,tt,3.2e-15,,schematic"])
    cells = table_row(datasheet.characteristics(values), "Modelled BER")
    assert cells[1] == "3.2e-15"
    assert cells[5] == "model, schematic"


def test_garbled_or_missing_values_fail(tmp_path):
    with pytest.raises(MeasurementError):
        write_values(tmp_path / "values.csv", ["swing,tt,not-a-number,mV,schematic"])
    with pytest.raises(MeasurementError):
        datasheet.read_values_csv(tmp_path / "absent.csv")


def test_only_nominal_runs_are_taken(tmp_path):
    for name in ("tt_iavg_4.5e-05", "tt_iavg_4.5e-05_rate_2500000000.0", "ss_cold_iavg_6.5e-05",
                 "tt_iavg_4.5e-05_tlate_5e-09"):
        (tmp_path / "burst" / name).mkdir(parents=True)
    found = datasheet.run_folders(tmp_path, "burst")
    assert sorted(found) == [("ss_cold", "6.5e-05"), ("tt", "4.5e-05")]
    with pytest.raises(MeasurementError):
        datasheet.run_folders(tmp_path, "noise")


def test_burst_runs_keep_samples_and_drop_other_conditions(tmp_path):
    for name in ("tt_iavg_4.5e-05", "ss_cold_iavg_6.5e-05_sample_3", "tt_iavg_4.5e-05_sample_12",
                 "tt_iavg_5.5e-05_rate_2500000000.0", "ff_hot_iavg_4.5e-05_tlate_5e-09"):
        (tmp_path / "burst" / name).mkdir(parents=True)
    found = datasheet.burst_folders(tmp_path)
    assert sorted(found) == [("ss_cold", "6.5e-05", 3), ("tt", "4.5e-05", 0), ("tt", "4.5e-05", 12)]
    assert datasheet.run_name(("ss_cold", "6.5e-05", 3)) == "ss_cold, 65 uA, sample 3"
    assert datasheet.run_name(("tt", "4.5e-05", 0)) == "tt, 45 uA"
    with pytest.raises(MeasurementError):
        datasheet.burst_folders(tmp_path / "absent")


def test_eye_slices_are_centred_on_the_bits():
    ui = 500e-12
    sent = datasheet.burst_bench.Burst([1, 0] * 4, 2, ui, 1e-9, 1.2)
    time = np.linspace(0, 7e-9, 7001)
    delay = 100e-12
    vdiff = np.where(((time - sent.t0 - delay) // ui) % 2 == 0, 0.1, -0.1)
    traces = datasheet.eye_traces(time, vdiff, sent, delay)
    assert len(traces) == 5
    for times, values in traces:
        centre = np.argmin(np.abs(times))
        assert abs(values[centre]) == pytest.approx(0.1e3)
        assert times[0] == pytest.approx(-500, abs=1.0) and times[-1] == pytest.approx(500, abs=1.0)
