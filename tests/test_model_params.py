# ==============================================================================
# test_model_params: rail model parameters and agreement
# ==============================================================================
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "model"
sys.path.insert(0, str(ROOT / "scripts"))
import model_params  # noqa: E402


def figures(name):
    return model_params.read_figures(CASES / name)


# --- Known answers ------------------------------------------------------------------
def test_charge_and_slope():
    values = model_params.parameters(figures("char.txt"), figures("thresholds.txt"))
    assert values["q1_280"] == pytest.approx(1.70e-12)
    assert values["q4_270"] == pytest.approx(12.2e-12)
    # (1.75 - 1.70) pC over 0.1 V, and a falling charge gives a negative slope
    assert values["dq1_dvdd"] == pytest.approx(0.5e-12)
    assert values["dq2_dvdd"] == pytest.approx(2.0e-12)
    assert values["dq4_dvdd"] == pytest.approx(-5.0e-12)
    assert values["g_divider"] == pytest.approx(2.1e-6 / 2.80)
    assert values["idd_static"] == pytest.approx(50e-6)
    assert values["t_window"] == pytest.approx(20.0)


def test_thresholds_take_sign():
    values = model_params.parameters(figures("char.txt"), figures("thresholds.txt"))
    assert values["vth_275"] == pytest.approx(2.748)
    assert values["vth_280"] == pytest.approx(2.803)
    assert values["vth_285"] == pytest.approx(2.849)


def test_agreement_sign_and_scale():
    error, transistor = model_params.compare(figures("model.txt"), figures("transistor.txt"))
    assert transistor == pytest.approx(2.800)
    assert error == pytest.approx(12.0)
    error, _ = model_params.compare({"model_rail_mean_v": 2.790}, {"rail_mean": 2.800})
    assert error == pytest.approx(-10.0)


def test_integ_line_reads_its_value_not_its_window():
    assert figures("char.txt")["idiv"] == pytest.approx(2.1e-6)


# --- Missing or garbled input fails -------------------------------------------------
def test_missing_figure_fails():
    char = figures("char.txt")
    del char["q2_285_pc"]
    with pytest.raises(model_params.MissingFigure):
        model_params.parameters(char, figures("thresholds.txt"))


def test_garbled_value_is_missing(tmp_path):
    garbled = tmp_path / "transistor.txt"
    garbled.write_text("rail_mean           =  nan\n")
    with pytest.raises(model_params.MissingFigure):
        model_params.compare(figures("model.txt"), model_params.read_figures(garbled))


def test_zero_supply_step_fails():
    char = figures("char.txt")
    char["dvdd_v"] = 0.0
    with pytest.raises(model_params.MissingFigure):
        model_params.parameters(char, figures("thresholds.txt"))


def test_command_exits_non_zero_on_missing_file(tmp_path):
    result = subprocess.run(
        [sys.executable, str(ROOT / "scripts" / "model_params.py"), "compare",
         str(CASES / "model.txt"), str(tmp_path / "absent.log")],
        capture_output=True, text=True)
    assert result.returncode != 0
    assert "rail_err_mv" not in result.stdout


def test_command_writes_parameter_list():
    result = subprocess.run(
        [sys.executable, str(ROOT / "scripts" / "model_params.py"), "params",
         str(CASES / "char.txt"), str(CASES / "thresholds.txt")],
        capture_output=True, text=True, check=True)
    lines = result.stdout.strip().splitlines()
    assert lines[0].strip().startswith(".vdd_char")
    assert all(line.rstrip().endswith(",") for line in lines[:-1])
    assert not lines[-1].rstrip().endswith(",")
