# ==============================================================================
# test_segcount: segment count on tables with known answers
# ==============================================================================
"""Tests of scripts/segcount.py on small tables with known answers."""
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import segcount  # noqa: E402

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "segcount.py"


HEAD = "time v(rail) v(xdut.en1) v(xdut.en2) v(xdut.en3) v(xdut.en4) v(xdut.ck2) v(vdd)"


def write_table(path, t, cols):
    """cols in the order RAIL EN1 EN2 EN3 EN4 CK2 VDD, single scale, names on top."""
    np.savetxt(path, np.column_stack([t] + list(cols)), header=HEAD, comments="")


def synthetic(rails, counts, vdd=1.8, half=25e-9, dt=0.1e-9):
    """CK2 pulses every half period; after pulse k the count is counts[k];
    the rail is rails[k] through half period k (a step at each edge)."""
    n = len(rails)
    t = np.arange(0, n * half, dt)
    k = np.minimum((t // half).astype(int), n - 1)
    phase = t - k * half
    ck2 = np.where((phase > 0.5e-9) & (phase < 3e-9), vdd, 0.0)
    rail = np.array(rails)[k]
    cnt = np.array(counts)[k]
    en = [np.where(cnt >= m, vdd, 0.0) for m in (1, 2, 3, 4)]
    return t, [rail] + en + [ck2, np.full_like(t, vdd)]


def test_pairs_count_with_the_previous_strobe(tmp_path):
    rails = [2.70, 2.77, 2.82, 2.88, 2.83]
    counts = [0, 4, 2, 1, 0]          # decided from the rail one edge before
    t, cols = synthetic(rails, counts)
    f = tmp_path / "w.txt"
    write_table(f, t, cols)
    tt, sig = segcount.load(f)
    pairs = segcount.decisions(tt, sig)
    assert pairs == [(2.70, 4), (2.77, 2), (2.82, 1), (2.88, 0)]


def test_table_brackets_both_orders():
    up = segcount.table([(2.74, 4), (2.79, 2), (2.84, 1), (2.86, 0)])
    down = segcount.table([(2.86, 0), (2.84, 1), (2.79, 2), (2.74, 4)])
    assert up == down
    assert up["below 2.75 V"][4] == 1 and up["above 2.85 V"][0] == 1
    assert up["2.80..2.85 V"][1] == 1 and up["2.75..2.80 V"][2] == 1
    assert sum(up["2.75..2.80 V"].values()) == 1


def test_wrong_count_is_not_hidden():
    rows = segcount.table([(2.86, 4)])
    assert rows["above 2.85 V"][4] == 1 and rows["above 2.85 V"][0] == 0


# --- Bad input: the reader's own failures are in test_trace.py -----------------
def test_garbled_input_fails(tmp_path):
    f = tmp_path / "bad.txt"
    f.write_text("0 1 2\nnot numbers\n")
    r = subprocess.run([sys.executable, str(SCRIPT), str(f)], capture_output=True, text=True)
    assert r.returncode != 0


def test_missing_input_fails(tmp_path):
    r = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.txt")],
                       capture_output=True, text=True)
    assert r.returncode != 0


def test_wrong_columns_fail(tmp_path):
    f = tmp_path / "w.txt"
    np.savetxt(f, np.zeros((5, 4)), header="time v(rail) v(vdd) v(xdut.ck2)", comments="")
    with pytest.raises(SystemExit):
        segcount.load(f)
