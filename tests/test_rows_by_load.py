# ==============================================================================
# test_rows_by_load: row lines shown at each load, recorded output
# ==============================================================================
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import rows_by_load  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "rows_by_load.py"
CASES = Path("tests/cases/rows_by_load")
CONFIG = CASES / "regulate.toml"


@pytest.fixture(autouse=True)
def from_the_root(monkeypatch):
    # configurations name their included files from the project's root
    monkeypatch.chdir(ROOT)


def run(output, load, config=CONFIG):
    return subprocess.run([sys.executable, str(SCRIPT), str(output), "--load", load,
                           "--config", str(config)], capture_output=True, text=True, cwd=ROOT)


def recorded(load):
    return (CASES / f"regulate_tt_{load}.txt").read_text().splitlines()


# --- Rows of the bench --------------------------------------------------------
def test_rows_come_from_the_file_and_its_include():
    rows = rows_by_load.bench_rows(CONFIG, "regulate")
    assert list(rows)[:2] == ["stray_flips_regulate", "stray_flips_noload"]
    assert "efficiency" in rows and "stray_flips_startup" not in rows
    assert len(rows) == 11


@pytest.mark.parametrize("at, corners, load, reason", [
    ({}, [], "10u", None),
    ({"iload": ["10u", "100u"]}, [], "100u", None),
    ({"iload": "100u"}, ["tt"], "100e-6", None),
    ({"iload": "0"}, [], "100u", "judged at iload=0 only"),
    ({"iload": ["10u", "50u"]}, [], "100u", "judged at iload=10u, 50u only"),
    ({"temp": 27}, ["ss_cold", "ff_hot"], "10u", "judged at ss_cold, ff_hot only"),
    ({"iload": "0"}, ["ss_cold"], "10u", "judged at iload=0 only; judged at ss_cold only"),
])
def test_why_a_row_does_not_apply(at, corners, load, reason):
    row = {"name": "r", "figure": "regulate.x", "at": at, "corners": corners}
    assert rows_by_load.why_not(row, load, "tt") == reason


# --- Recorded output ----------------------------------------------------------
def test_recorded_output_at_100u():
    done = run(CASES / "regulate_tt_100u.txt", "100u")
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert lines[0].startswith("regulate tt iload=100u: rail_min=2.787,")
    assert lines[1] == "== rows at iload=100u, tt"
    shown = [l.split(",")[0][4:] for l in lines if l.startswith("row ")]
    assert shown == ["function_tt", "function", "settled_min", "settled_max", "ripple",
                     "efficiency", "efficiency_stretch", "stray_flips_regulate"]
    assert "row efficiency, missed on the schematic: 35.0993 % (at least 45) at tt iload=100u" in lines
    assert lines[-4:-1] == ["ripple_light_stretch: judged at iload=10u only",
                            "noload_current: judged at iload=0 only",
                            "stray_flips_noload: judged at iload=0 only"]
    assert lines[-1].startswith("Not a sign-off.")
    assert not any("noload_current, missed" in l for l in lines)


def test_recorded_output_at_10u():
    lines = rows_by_load.select(recorded("10u"), rows_by_load.bench_rows(CONFIG, "regulate"),
                                "10u", "tt")
    shown = [l.split(",")[0][4:] for l in lines if l.startswith("row ")]
    assert shown == ["settled_min", "settled_max", "ripple", "ripple_light_stretch",
                     "stray_flips_regulate"]
    left = [l.split(":")[0] for l in lines if ": judged at" in l]
    assert left == ["function_tt", "function", "noload_current", "efficiency",
                    "efficiency_stretch", "stray_flips_noload"]
    assert "efficiency: judged at iload=100u only" in lines


# --- Output the selection cannot follow ---------------------------------------
def test_a_line_at_another_load_fails(tmp_path):
    # one run at both loads prints each row once, at its worst load
    output = tmp_path / "both.txt"
    output.write_text("\n".join(recorded("100u")).replace(
        "row function, met on the schematic: 2.803285 V (at least 2.7, at most 2.9) at tt iload=100u",
        "row function, met on the schematic: 2.854319 V (at least 2.7, at most 2.9) at tt iload=10u;"
        " 2 values from 2.8029 to 2.8543") + "\n")
    done = run(output, "100u")
    assert done.returncode == 1 and done.stdout == ""
    assert "row function: the line is not at iload=100u" in done.stderr


@pytest.mark.parametrize("damage, message", [
    (lambda lines: [l for l in lines if not l.startswith("row ripple,")],
     "row ripple applies at iload=100u and signoff printed no line"),
    (lambda lines: lines + ["row unknown_row, met: 1 (at most 2) at tt iload=100u"],
     "row unknown_row is not a row of the bench"),
    (lambda lines: [l.replace(" at tt iload=100u", " at tt") for l in lines],
     "the line is not at iload=100u"),
])
def test_damaged_output_fails(tmp_path, damage, message):
    output = tmp_path / "out.txt"
    output.write_text("\n".join(damage(recorded("100u"))) + "\n")
    done = run(output, "100u")
    assert done.returncode == 1 and message in done.stderr


def test_missing_output_or_configuration_fails(tmp_path):
    assert run(tmp_path / "absent.txt", "100u").returncode == 1
    for config in (tmp_path / "absent.toml", ROOT / "signoff" / "pending"):
        done = run(CASES / "regulate_tt_100u.txt", "100u", config)
        assert done.returncode == 1 and "cannot read" in done.stderr
    other = tmp_path / "other.toml"
    other.write_text('[[spec]]\nname = "a"\nfigure = "startup.settle_us"\nmax = 6\n')
    done = run(CASES / "regulate_tt_100u.txt", "100u", other)
    assert done.returncode == 1 and "no row of bench regulate" in done.stderr
