# ==============================================================================
# test_en_timing: enable lead before a window, known answers
# ==============================================================================
import os
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
from steps import square  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import en_timing  # noqa: E402

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "en_timing.py"
VDD = 1.8
HEAD = ("time v(vdd) v(xdut.cka) v(xdut.ckb) v(xdut.en1) v(xdut.en2) v(xdut.en3)"
        " v(xdut.en4) v(xdut.hold)")
# windows: CKA high 20..40 and 70..90 ns, CKB high 45..65 and 95..115 ns
CKA = [(20e-9, VDD), (40e-9, 0.0), (70e-9, VDD), (90e-9, 0.0)]
CKB = [(45e-9, VDD), (65e-9, 0.0), (95e-9, VDD), (115e-9, 0.0)]


def write(path, en1=(), en2=(), en3=(), en4=(), hold=(), hold_start=VDD,
          vdd=lambda t: VDD, stop=120e-9):
    lines = [HEAD]
    for n in range(int(round(stop / 0.05e-9)) + 1):
        t = n * 0.05e-9
        lines.append(" ".join(f"{x:.9e}" for x in (
            t, vdd(t), square(t, CKA), square(t, CKB), square(t, en1), square(t, en2),
            square(t, en3), square(t, en4), square(t, hold, hold_start))))
    path.write_text("\n".join(lines) + "\n")
    return path


def command(path=None, env=None):
    args = [sys.executable, str(SCRIPT)] + ([str(path)] if path else [])
    return subprocess.run(args, capture_output=True, text=True, env=env)


def figures(done):
    return {k.strip(): float(v) for k, v in
            (l.split("=") for l in done.stdout.splitlines() if "=" in l)}


# --- Known answers ------------------------------------------------------------
def test_earlier_change_has_the_least_lead(tmp_path):
    # EN1 4 ns before CKA; HOLD 8 ns before CKB and 17 ns after CKA rose
    trace = write(tmp_path / "t.txt", en1=[(16e-9, VDD)], hold=[(37e-9, 0.0)])
    done = command(trace)
    assert done.returncode == 0
    assert figures(done) == {"en_lead_ns": pytest.approx(4.0, abs=0.02), "en_changes": 2}
    assert "least lead: EN1 to 1 at 16.050 ns, CKA rises at 20.050 ns" in done.stdout


def test_later_change_has_the_least_lead(tmp_path):
    # EN2 6 ns before CKA; EN4 rises 15 ns before CKA, falls 3 ns before CKB, 2 ns after CKA fell
    trace = write(tmp_path / "t.txt", en2=[(14e-9, VDD)], en4=[(5e-9, VDD), (42e-9, 0.0)])
    (lead, net, t, level, window, opening), *rest = en_timing.leads(str(trace), 1.0)
    assert lead == pytest.approx(3e-9, abs=0.02e-9)
    assert (net, level, window) == ("EN4", 0, "CKB")
    assert t == pytest.approx(42.05e-9, abs=0.02e-9)
    assert [(r[1], r[3]) for r in rest] == [("EN2", 1), ("EN4", 1)]
    assert [r[0] for r in rest] == pytest.approx([6e-9, 15e-9], abs=0.02e-9)


def test_each_change_takes_the_first_opening_after_it(tmp_path):
    # after CKB 45 ns the next opening is CKA at 70 ns, not CKB at 95 ns
    trace = write(tmp_path / "t.txt", en3=[(50e-9, VDD)])
    (lead, net, _, _, window, _), = en_timing.leads(str(trace), 1.0)
    assert (net, window) == ("EN3", "CKA") and lead == pytest.approx(20e-9, abs=0.02e-9)


def test_changes_left_out(tmp_path):
    # after the last opening (95 ns), a runt, and below VDD = 1.0 V
    def ramp(t):
        return min(VDD, 0.5 + t / 10e-9 * 1.3)
    trace = write(tmp_path / "t.txt", en1=[(3e-9, VDD), (30e-9, 0.0)], en2=[(100e-9, VDD)],
                  en3=[(50e-9, 1.1), (52e-9, 0.0)], vdd=ramp)
    found = en_timing.leads(str(trace), 1.0)
    assert [(f[1], f[3]) for f in found] == [("EN1", 0)]
    assert found[0][0] == pytest.approx(15e-9, abs=0.02e-9)


# --- Bad input ----------------------------------------------------------------
def failed(done):
    return done.returncode == 1 and done.stdout.startswith("Error: en_timing: ") \
        and "en_lead_ns" not in done.stdout


def test_no_counted_change_fails(tmp_path):
    assert failed(command(write(tmp_path / "t.txt")))
    assert failed(command(write(tmp_path / "u.txt", en1=[(100e-9, VDD)])))


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("v(xdut.ckb)", "v(xdut.ckc)"),
    lambda text: text.replace("v(xdut.hold)", "v(xdut.xseg.hold_q1)"),
    lambda text: text.replace("\n1.", "\n1.x", 1),
    lambda text: text.split("\n", 1)[1],
])
def test_garbled_trace_fails(tmp_path, damage):
    trace = write(tmp_path / "t.txt", en1=[(16e-9, VDD)])
    trace.write_text(damage(trace.read_text()))
    assert failed(command(trace))


def test_default_trace_is_in_the_run_folder(tmp_path):
    write(tmp_path / "trace.txt", en1=[(16e-9, VDD)])
    done = command(env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert done.returncode == 0 and figures(done)["en_lead_ns"] == pytest.approx(4.0, abs=0.02)
    assert failed(command(env=dict(os.environ, SIGNOFF_DIR=str(tmp_path / "none"))))
