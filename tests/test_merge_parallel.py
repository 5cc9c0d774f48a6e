# ==============================================================================
# test_merge_parallel: parallel copies merged into m=N
# ==============================================================================
"""Tests of scripts/merge_parallel.py on a netlist with known groups."""
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import merge_parallel  # noqa: E402

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "merge_parallel.py"
GROUPS = Path(__file__).resolve().parent / "cases" / "merge_parallel" / "groups.spice"


def devices(text):
    """{instance: line} of every X line."""
    return {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}


@pytest.fixture
def merged():
    text, before, after = merge_parallel.merge(GROUPS.read_text(), str(GROUPS))
    return devices(text), before, after, text


# --- Groups -------------------------------------------------------------------
def test_counts(merged):
    _, before, after, _ = merged
    assert (before, after) == (15, 10)


def test_swapped_drain_and_source_merged(merged):
    found = devices(merged[3])
    assert "X2" not in found and "X3" not in found
    assert found["X1"].endswith(" w=2 l=0.15 m=3")
    assert found["X1"].split()[1:5] == ["A", "G", "B", "VSS"]


def test_swapped_plates_not_merged(merged):
    found = merged[0]
    assert found["X6"].endswith(" m=2") and "X7" not in found
    assert found["X8"] == "X8 B A sky130_fd_pr__cap_mim_m3_1 l=30 w=30"


def test_differing_parameter_not_merged(merged):
    found = merged[0]
    source = devices(GROUPS.read_text())
    for name in ("X4", "X5", "X13"):
        assert found[name] == source[name]


def test_other_devices_kept_alone(merged):
    found = merged[0]
    source = devices(GROUPS.read_text())
    assert found["X11"] == source["X11"] and found["X12"] == source["X12"]


def test_given_multiplier_multiplied(merged):
    found = merged[0]
    assert "X15" not in found
    assert found["X14"].endswith(" l=0.5 m=4") and found["X14"].count("m=") == 1


def test_other_lines_kept_in_order(merged):
    kept = [l for l in merged[3].splitlines() if not l.startswith("X")]
    assert kept == [l for l in GROUPS.read_text().splitlines() if not l.startswith("X")]


def test_continuation_lines_read():
    text = GROUPS.read_text().replace(" w=3 l=0.15\nX10", "\n+ w=3 l=0.15\nX10", 1)
    _, before, after = merge_parallel.merge(text)
    assert (before, after) == (15, 10)


# --- Bad input ----------------------------------------------------------------
GARBLED = {
    "no subcircuit": "* nothing\nX1 A B sky130_fd_pr__cap_mim_m3_1 l=30 w=30\n",
    "unclosed": ".subckt g A B\nX1 A B sky130_fd_pr__cap_mim_m3_1 l=30 w=30\n",
    "nested": ".subckt g A B\n.subckt h A B\n.ends h\n.ends g\n",
    "two blocks": ".subckt g A B\nX1 A B sky130_fd_pr__cap_mim_m3_1 l=3 w=3\n.ends\n"
                  ".subckt h A B\n.ends\n",
    "no device": ".subckt g A B\nCw1 A B 1e-15\n.ends g\n",
    "empty value": ".subckt g A B\nX1 A B sky130_fd_pr__cap_mim_m3_1 l= w=30\n.ends g\n",
    "repeated": ".subckt g A B\nX1 A B sky130_fd_pr__cap_mim_m3_1 w=30 w=30\n.ends g\n",
    "three MOS nets": ".subckt g A B\nX1 A B A sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends g\n",
    "net after parameter": ".subckt g A B\nX1 A w=1 B sky130_fd_pr__cap_mim_m3_1\n.ends g\n",
    "fractional m": ".subckt g A B\nX1 A B sky130_fd_pr__cap_mim_m3_1 w=3 m=1.5\n.ends g\n",
    "loose continuation": "+ w=1\n.subckt g A B\n.ends g\n",
}


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_garbled_netlist_fails(case):
    with pytest.raises(merge_parallel.NetlistError):
        merge_parallel.merge(GARBLED[case])


def run(arguments):
    return subprocess.run([sys.executable, str(SCRIPT)] + arguments,
                          capture_output=True, text=True)


def test_script_writes_and_counts(tmp_path):
    output = tmp_path / "merged.spice"
    result = run([str(GROUPS), "-o", str(output)])
    assert result.returncode == 0, result.stderr
    assert result.stdout == "merge_parallel: 15 devices before, 10 after\n"
    assert len(devices(output.read_text())) == 10


def test_missing_input_fails(tmp_path):
    output = tmp_path / "merged.spice"
    result = run([str(tmp_path / "absent.spice"), "-o", str(output)])
    assert result.returncode == 1
    assert "Error: merge_parallel" in result.stderr
    assert not output.exists()


def test_garbled_input_fails_and_writes_nothing(tmp_path):
    source = tmp_path / "garbled.spice"
    source.write_bytes(b"\x89PNG\r\n\x1a\n\xff\xfe garbage")
    output = tmp_path / "merged.spice"
    result = run([str(source), "-o", str(output)])
    assert result.returncode == 1
    assert "Error: merge_parallel" in result.stderr
    assert not output.exists()
