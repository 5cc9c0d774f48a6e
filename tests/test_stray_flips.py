# ==============================================================================
# test_stray_flips: flop changes away from a clock edge
# ==============================================================================
"""Tests of scripts/stray_flips.py on synthetic traces with known answers."""
import os
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
from steps import square  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import stray_flips  # noqa: E402

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "stray_flips.py"
NETLIST = Path(__file__).resolve().parent / "cases" / "stray_flips" / "two_flops.spice"
VDD = 1.8
HEAD = "time v(vdd) v(xdut.warm) v(xdut.ck2) v(xdut.xseg.hold_q1) v(xdut.en1) v(xdut.xseg.d1)"


def write(path, q1=(), en1=(), d1=(), warm=(), vdd=lambda t: VDD, q1_start=0.0, stop=100e-9):
    """CK2 pulses at 10, 35, 60 and 85 ns, 4 ns wide; hold_q1's D is tied low."""
    ck2 = [e for k in range(4) for e in ((10e-9 + 25e-9 * k, VDD), (14e-9 + 25e-9 * k, 0.0))]
    lines = [HEAD]
    for n in range(int(stop / 0.05e-9) + 1):
        t = n * 0.05e-9
        lines.append(" ".join(f"{x:.9e}" for x in (
            t, vdd(t), square(t, warm), square(t, ck2), square(t, q1, q1_start),
            square(t, en1), square(t, d1))))
    path.write_text("\n".join(lines) + "\n")
    return path


def found(path, tcq=3e-9):
    return stray_flips.strays(str(path), str(NETLIST), tcq, 1.0)


def test_clocked_changes_are_not_stray(tmp_path):
    trace = write(tmp_path / "f.txt", q1=[(10.6e-9, 0.0)], q1_start=VDD,
                  d1=[(5e-9, VDD), (40e-9, 0.0)], en1=[(10.8e-9, VDD), (60.7e-9, 0.0)])
    assert found(trace) == []


def test_change_at_the_window_opening_is_stray(tmp_path):
    # 4 ns after CK2 rose, as the flips seen at the default tolerance
    trace = write(tmp_path / "f.txt", q1=[(14.0e-9, VDD)])
    (t, net, reason), = found(trace)
    assert net == "hold_q1"
    assert t == pytest.approx(14.05e-9, abs=0.02e-9)
    assert reason == "4.00 ns after CK2 rose"


def test_a_change_against_d_is_stray(tmp_path):
    trace = write(tmp_path / "f.txt", en1=[(11.0e-9, VDD)])
    (t, net, reason), = found(trace)
    assert net == "EN1" and "against D at 0" in reason


def test_a_second_change_after_one_edge_is_stray(tmp_path):
    trace = write(tmp_path / "f.txt", d1=[(5e-9, VDD)], en1=[(10.8e-9, VDD), (12.0e-9, 0.0)])
    (t, net, reason), = found(trace)
    assert t == pytest.approx(12.05e-9, abs=0.02e-9) and "second change" in reason


def test_two_strays_count_two_in_either_flop(tmp_path):
    trace = write(tmp_path / "f.txt", q1=[(20e-9, VDD)], en1=[(45e-9, VDD)])
    assert [net for _, net, _ in found(trace)] == ["hold_q1", "EN1"]
    trace = write(tmp_path / "g.txt", en1=[(20e-9, VDD), (45e-9, 0.0)])
    assert len(found(trace)) == 2


def test_the_window_is_the_clock_to_output_time(tmp_path):
    trace = write(tmp_path / "f.txt", d1=[(5e-9, VDD)], en1=[(12.2e-9, VDD)])
    assert found(trace, tcq=3e-9) == []
    assert len(found(trace, tcq=2e-9)) == 1


def test_a_change_before_the_first_edge_is_stray(tmp_path):
    trace = write(tmp_path / "f.txt", d1=[(5e-9, VDD)], en1=[(9.5e-9, VDD)])
    (t, net, reason), = found(trace)
    assert reason == "before any CK2 edge"


def test_a_runt_is_no_state_change(tmp_path):
    trace = write(tmp_path / "f.txt", q1=[(20e-9, 1.1), (22e-9, 0.0)])
    assert found(trace) == []


def test_reset_changes_are_not_stray(tmp_path):
    warm = [(50e-9, VDD), (70e-9, 0.0)]
    trace = write(tmp_path / "f.txt", q1=[(50.4e-9, VDD)], en1=[(20e-9, VDD), (62e-9, 0.0)],
                  d1=[(5e-9, VDD)], warm=warm)
    (t, net, reason), = found(trace)
    assert net == "EN1" and t == pytest.approx(20.05e-9, abs=0.02e-9)


def test_nothing_counts_below_the_lowest_supply(tmp_path):
    def ramp(t):
        return min(VDD, t / 50e-9 * VDD)
    trace = write(tmp_path / "f.txt", q1=[(20e-9, 0.7)], vdd=ramp)
    assert found(trace) == []


def command(path, process="tt", *extra):
    env = dict(os.environ, SIGNOFF_PROCESS=process)
    return subprocess.run([sys.executable, str(SCRIPT), str(path), "--netlist", str(NETLIST),
                           *extra], capture_output=True, text=True, env=env)


def failed(done):
    """A failed run exits non-zero and prints no figure."""
    return done.returncode != 0 and "stray_flips =" not in done.stdout


def test_command_prints_the_figure(tmp_path):
    trace = write(tmp_path / "f.txt", q1=[(20e-9, VDD)], d1=[(5e-9, VDD)], en1=[(10.8e-9, VDD)])
    done = command(trace)
    assert done.returncode == 0
    assert done.stdout.splitlines()[-2] == "stray_flips = 1"
    assert "hold_q1" in done.stdout


@pytest.mark.parametrize("vector", ["v(xdut.en1)", "v(xdut.xseg.d1)"])
def test_missing_q_or_d_column_fails(tmp_path, vector):
    trace = write(tmp_path / "f.txt")
    trace.write_text(trace.read_text().replace(vector, "v(xdut.other)"))
    assert failed(command(trace))


# the reader's own failures are in test_trace.py; here, that the command reports them
@pytest.mark.parametrize("damage", [
    None,
    lambda lines: lines[:40] + ["1.0e-9 garbled"] + lines[41:],
    lambda lines: lines[1:],
    lambda lines: lines[:40] + [lines[40].rsplit(" ", 1)[0]] + lines[41:],
    lambda lines: lines[:2],
])
def test_garbled_or_missing_input_fails(tmp_path, damage):
    trace = write(tmp_path / "f.txt")
    if damage is None:
        trace = tmp_path / "absent.txt"
    else:
        trace.write_text("\n".join(damage(trace.read_text().splitlines())) + "\n")
    done = command(trace)
    assert failed(done) and done.returncode == 1
    assert done.stdout.startswith("Error: stray_flips: ") and str(trace) in done.stdout


def test_no_clock_edge_fails(tmp_path):
    trace = write(tmp_path / "f.txt")
    text = trace.read_text().splitlines()
    rows = [text[0]] + [" ".join(w if i != 3 else "0" for i, w in enumerate(l.split()))
                        for l in text[1:]]
    trace.write_text("\n".join(rows) + "\n")
    with pytest.raises(stray_flips.TraceError):
        found(trace)


def test_every_flop_of_the_built_netlist_is_found():
    built = Path(__file__).resolve().parents[1] / "build" / "seg_ctrl.spice"
    if not built.exists():
        pytest.fail("build/seg_ctrl.spice is missing: run make first")
    instances, ties = stray_flips.flops(str(built))
    pairs = sorted((q.lower(), d.lower()) for _, d, q in instances)
    assert pairs[:5] == [("en1", "en_next1"), ("en2", "en_next2"), ("en3", "en_next3"),
                         ("en4", "en_next3"), ("hold", "hold_q1")]
    assert pairs[5][0] == "hold_q1" and ties[pairs[5][1]] == 0


def test_the_bound_is_the_plans_and_can_be_given(tmp_path):
    # EN1 follows D 1.3 ns after CK2 (edge at 10 ns): clocked under 1.5 ns, not under 1 ns
    trace = write(tmp_path / "f.txt", d1=[(5e-9, VDD)], en1=[(11.3e-9, VDD)])
    lines = command(trace).stdout.splitlines()
    assert lines[-2] == "stray_flips = 0"
    assert lines[-1].startswith("ck2_to_q_ns = ") and float(lines[-1].split()[-1]) == pytest.approx(1.3, abs=0.03)
    assert command(trace, "tt", "--tcq", "1e-9").stdout.splitlines()[-1] == "stray_flips = 1"


def test_slowest_clocked_change_is_the_larger_lag_in_either_order(tmp_path):
    for first, second in ((10.4e-9, 36.2e-9), (11.2e-9, 35.4e-9)):
        trace = write(tmp_path / "f.txt", d1=[(5e-9, VDD), (30e-9, 0.0)],
                      en1=[(first, VDD), (second, 0.0)])
        _, slowest = stray_flips.timing(str(trace), str(NETLIST), 1.5e-9, 1.0)
        assert slowest == pytest.approx(1.2e-9, abs=0.03e-9)


def test_no_clocked_change_prints_no_lag(tmp_path):
    lines = command(write(tmp_path / "f.txt")).stdout.splitlines()
    assert lines == ["stray_flips = 0"]
