# ==============================================================================
# test_plot_datasheet: datasheet tables, known answers and bad input
# ==============================================================================
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import plot_datasheet  # noqa: E402
import plot_thresholds  # noqa: E402

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "plot_datasheet.py"
THRESHOLDS = Path(__file__).resolve().parents[1] / "scripts" / "plot_thresholds.py"
EFFICIENCY_HEAD = ("# regulate, tt, extracted core, window 1.5..4.5 us: test table\n"
                   "iload_ua,efficiency_pct,idd_avg_ua,rail_mean_v,ripple_pp_mv\n")


def write_waves(path, names, time, columns):
    """A wrdata table with one time column and the names on top."""
    lines = [" ".join(["time"] + names)]
    for row in zip(time, *columns):
        lines.append(" ".join(f"{v:.10e}" for v in row))
    path.write_text("\n".join(lines) + "\n")


def write_all(folder, steps=400):
    """Every table plot_datasheet reads, with simple known waveforms."""
    time = np.linspace(0, 4.5e-6, steps)
    vdd = np.full_like(time, 1.8)
    high, low = np.full_like(time, 1.8), np.zeros_like(time)
    for load in ("10u", "100u"):
        rail = 2.8 + 0.01 * np.sin(2e7 * time)
        write_waves(folder / f"regulate_tt_{load}.txt", plot_datasheet.REGULATE, time,
                    [rail, vdd, high, high, low, low])
    write_waves(folder / "startup_tt.txt", plot_datasheet.STARTUP, time,
                [np.minimum(2.8, 1e6 * time), vdd, (time > 2e-6) * 1.8])
    write_waves(folder / "loadstep_tt.txt", plot_datasheet.LOADSTEP, time,
                [np.full_like(time, 2.8), vdd, np.where(time > 2e-6, 100e-6, 10e-6)])
    (folder / "efficiency.csv").write_text(
        EFFICIENCY_HEAD + "10,30.0,40.0,2.81,20.0\n100,50.0,320.0,2.79,30.0\n")


# --- Known answers ------------------------------------------------------------
def test_segments_counts_enables_above_half_supply():
    columns = {"v(VDD)": np.array([1.8, 1.8, 1.8]),
               "v(xdut.EN1)": np.array([1.8, 1.8, 0.0]),
               "v(xdut.EN2)": np.array([1.8, 0.1, 0.0]),
               "v(xdut.EN3)": np.array([1.7, 0.0, 0.0]),
               "v(xdut.EN4)": np.array([1.0, 0.0, 0.0])}
    assert list(plot_datasheet.segments(columns)) == [4, 1, 0]


def test_efficiency_known_answer(tmp_path):
    path = tmp_path / "efficiency.csv"
    path.write_text(EFFICIENCY_HEAD + "10,30.5,40,2.81,20\n50,45.0,170,2.80,25\n")
    run, columns = plot_datasheet.load_efficiency(path)
    assert run.startswith("regulate, tt, extracted core")
    assert list(columns["iload_ua"]) == [10, 50]
    assert list(columns["efficiency_pct"]) == [30.5, 45.0]


def test_whole_run_writes_small_pngs(tmp_path):
    tables, out = tmp_path / "tables", tmp_path / "plots"
    tables.mkdir()
    write_all(tables)
    assert plot_datasheet.main(["--tables", str(tables), "--out", str(out)]) == 0
    for name in ("rail_tt", "startup_tt", "loadstep_tt", "efficiency_tt"):
        png = out / f"{name}.png"
        assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
        assert png.stat().st_size < 80 * 1024


# --- Bad input ----------------------------------------------------------------
def run_script(tables, out):
    return subprocess.run([sys.executable, str(SCRIPT), "--tables", str(tables), "--out", str(out)],
                          capture_output=True, text=True)


def test_missing_table_fails(tmp_path):
    tables = tmp_path / "tables"
    tables.mkdir()
    write_all(tables)
    (tables / "loadstep_tt.txt").unlink()
    result = run_script(tables, tmp_path / "plots")
    assert result.returncode != 0
    assert "loadstep_tt.txt" in result.stderr
    assert not (tmp_path / "plots").exists()


# the reader's own failures are in test_trace.py
@pytest.mark.parametrize("damage", [
    lambda text: text.replace("2.800", "2.8x0", 1),
    lambda text: text.replace("v(VDD)", "v(VSS)"),
])
def test_garbled_waves_fail(tmp_path, damage):
    tables = tmp_path / "tables"
    tables.mkdir()
    write_all(tables)
    path = tables / "regulate_tt_100u.txt"
    path.write_text(damage(path.read_text()))
    result = run_script(tables, tmp_path / "plots")
    assert result.returncode != 0
    assert "regulate_tt_100u.txt" in result.stderr


@pytest.mark.parametrize("body", [
    "iload_ua,efficiency_pct,idd_avg_ua,rail_mean_v,ripple_pp_mv\n10,30,40,2.8,20\n50,45,170,2.8,25\n",
    EFFICIENCY_HEAD + "10,30,40,2.8,20\n50,,170,2.8,25\n",
    EFFICIENCY_HEAD + "10,30,40,2.8,20\n",
    EFFICIENCY_HEAD + "50,45,170,2.8,25\n10,30,40,2.8,20\n",
])
def test_garbled_efficiency_fails(tmp_path, body):
    tables = tmp_path / "tables"
    tables.mkdir()
    write_all(tables)
    (tables / "efficiency.csv").write_text(body)
    result = run_script(tables, tmp_path / "plots")
    assert result.returncode != 0
    assert "efficiency.csv" in result.stderr


# --- Threshold values ---------------------------------------------------------

def write_values(path, corner, errors):
    """A values table: errors[row] lists the samples' errors in mV."""
    lines = ["row,where,value,unit,netlist"]
    for row, values in errors.items():
        lines += [f"{row},{corner} sample {n},{v},mV,schematic" for n, v in enumerate(values, 1)]
    lines.append(f"threshold_order,{corner} sample 1,40.0,mV,schematic")
    path.write_text("\n".join(lines) + "\n")


def test_thresholds_known_spread(tmp_path):
    tt, ss = tmp_path / "tt.csv", tmp_path / "ss.csv"
    write_values(tt, "tt", {"threshold_275": [1, -3, 2], "threshold_280": [0, 4, -1],
                            "threshold_285": [5, 5, -6]})
    write_values(ss, "ss_cold", {"threshold_275": [-12, 3], "threshold_280": [7, 8],
                                 "threshold_285": [0, 19]})
    errors, netlists = plot_thresholds.merge([tt, ss])
    assert netlists == {"schematic"}
    spread = {(c, r): (n, lo, hi) for c, r, n, lo, hi in plot_thresholds.spread(errors)}
    assert spread[("tt", "threshold_285")] == (3, -6, 5)
    assert spread[("ss_cold", "threshold_275")] == (2, -12, 3)
    out = tmp_path / "thresholds.png"
    assert plot_thresholds.main([str(tt), str(ss), "--out", str(out)]) == 0
    assert out.stat().st_size < 80 * 1024


@pytest.mark.parametrize("damage", [
    None,
    lambda text: text.replace("tt sample 2", "tt sample two"),
    lambda text: text.replace(",mV,", ",V,", 1),
    lambda text: text.replace("threshold_280", "threshold_28O"),
    lambda text: text.replace("row,where", "row;where"),
    lambda text: text.replace(",-3,", ",-3x,"),
])
def test_thresholds_bad_table_fails(tmp_path, damage):
    path = tmp_path / "values.csv"
    write_values(path, "tt", {"threshold_275": [1, -3, 2], "threshold_280": [0, 4, -1],
                              "threshold_285": [5, 5, -6]})
    if damage is None:
        path.unlink()
    else:
        path.write_text(damage(path.read_text()))
    result = subprocess.run([sys.executable, str(THRESHOLDS), str(path),
                             "--out", str(tmp_path / "t.png")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "values.csv" in result.stderr
    assert not (tmp_path / "t.png").exists()
