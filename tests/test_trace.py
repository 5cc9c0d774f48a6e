# ==============================================================================
# test_trace: trace reader and deck window, known answers and bad input
# ==============================================================================
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import trace  # noqa: E402

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "trace.py"
ROOT = Path(__file__).resolve().parents[1]
TRACE = ("time v(RAIL) v(VDD)\n"
         "0.000000e+00 2.700 1.8\n"
         "1.000000e-09 2.800 1.8\n"
         "1.000000e-09 2.800 1.8\n"
         "2.000000e-09 2.900 1.8\n")


def test_the_reader_is_this_module_and_the_callers_use_it():
    import plot_datasheet
    import segcount
    import stray_flips
    assert Path(trace.__file__).resolve() == SCRIPT
    assert plot_datasheet.waves is trace.waves and segcount.waves is trace.waves
    assert stray_flips.trace is trace and stray_flips.TraceError is trace.TraceError


# --- Reader -------------------------------------------------------------------
def test_known_answer_and_repeated_time(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text(TRACE + "\n")
    table = trace.read(path)
    assert table.index == {"time": 0, "v(rail)": 1, "v(vdd)": 2}
    assert table.rows == [[0.0, 2.7, 1.8], [1e-9, 2.8, 1.8], [2e-9, 2.9, 1.8]]
    assert table.column("V(rail)") == 1
    t, columns = trace.waves(path, ["v(rail)", "v(VDD)"])
    assert list(t) == [0.0, 1e-9, 2e-9]
    assert list(columns["v(rail)"]) == pytest.approx([2.7, 2.8, 2.9])
    assert list(columns["v(VDD)"]) == [1.8, 1.8, 1.8]


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace("2.800", "2.8x0", 1), ":3: unparsed line"),
    (lambda text: text + "3.0e-9 2.8\n", ":6: 2 columns, header has 3"),
    (lambda text: text.split("\n", 1)[1], "the first line is not a header of vector names"),
    (lambda text: "time 0.1 1.8\n" + text.split("\n", 1)[1], "not a header of vector names"),
    (lambda text: "v(RAIL) time v(VDD)\n" + text.split("\n", 1)[1], "not a header of vector names"),
    (lambda text: text.split("\n", 2)[0] + "\n", "fewer than two time points"),
    (lambda text: text.split("\n", 2)[0] + "\n0 2.7 1.8\n0 2.7 1.8\n", "fewer than two time points"),
    (lambda text: "", "is empty"),
    (lambda text: text.replace("2.800", "nan", 1), ":3: a value is not finite"),
    (lambda text: text + "0.5e-9 2.8 1.8\n", ":6: time goes backwards"),
])
def test_garbled_trace_fails(tmp_path, damage, message):
    path = tmp_path / "w.txt"
    path.write_text(damage(TRACE))
    with pytest.raises(trace.TraceError, match=message.replace("(", r"\(").replace(")", r"\)")):
        trace.read(path)


def test_missing_trace_fails(tmp_path):
    with pytest.raises(trace.TraceError, match="cannot read .*absent.txt"):
        trace.read(tmp_path / "absent.txt")


def test_missing_column_fails(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text(TRACE)
    with pytest.raises(trace.TraceError, match=r"no column v\(VSS\), v\(CK2\)"):
        trace.waves(path, ["v(RAIL)", "v(VSS)", "v(CK2)"])
    with pytest.raises(trace.TraceError, match="no column"):
        trace.read(path).column("v(RAI)")


# --- Deck window --------------------------------------------------------------
def deck(tmp_path, *lines):
    path = tmp_path / "d.sp"
    path.write_text("title\n" + "\n".join(lines) + "\n.end\n")
    return path


def test_window_of_the_regulate_deck():
    start, stop = trace.window(ROOT / "benches" / "regulate.sp")
    assert (start, stop) == pytest.approx((1.5e-6, 3.5e-6), rel=1e-12)


@pytest.mark.parametrize("line, expected", [
    (".meas tran rail_min min v(RAIL) from=1.5u to=3.5u", (1.5e-6, 3.5e-6)),
    (".MEASURE TRAN rail_min MIN v(RAIL) FROM=250n TO=2.5e-6", (250e-9, 2.5e-6)),
    (".meas tran rail_min min v(RAIL) from=1500ns to=0.004m", (1.5e-6, 4e-6)),
])
def test_window_scale_suffixes(tmp_path, line, expected):
    path = deck(tmp_path, ".meas tran rail_max max v(RAIL) from=1u to=2u", line)
    assert trace.window(path) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("lines, message", [
    ([".meas tran rail_max max v(RAIL) from=1.5u to=3.5u"], "0 lines"),
    (["* .meas tran rail_min min v(RAIL) from=1.5u to=3.5u"], "0 lines"),
    ([".meas tran rail_minimum min v(RAIL) from=1.5u to=3.5u"], "0 lines"),
    ([".meas tran rail_min min v(RAIL) from=1u to=3u"] * 2, "2 lines"),
    ([".meas tran rail_min min v(RAIL) from=1.5u"], "no from= and to="),
    ([".meas tran rail_min min v(RAIL) from=x1.5u to=3.5u"], "unparsed time"),
    ([".meas tran rail_min min v(RAIL) from=3.5u to=1.5u"], "from= is not before to="),
])
def test_window_bad_deck_fails(tmp_path, lines, message):
    with pytest.raises(trace.TraceError, match=message):
        trace.window(deck(tmp_path, *lines))


def window_command(*args):
    return subprocess.run([sys.executable, str(SCRIPT), "window", *map(str, args)],
                          capture_output=True, text=True, cwd=ROOT)


def test_window_command_prints_seconds():
    done = window_command("benches/regulate.sp")
    assert done.returncode == 0
    assert [float(w) for w in done.stdout.split()] == pytest.approx([1.5e-6, 3.5e-6], rel=1e-12)


def test_window_command_fails_on_a_deck_without_the_line(tmp_path):
    for path in (ROOT / "benches" / "top_sensing.sp", tmp_path / "absent.sp"):
        done = window_command(path)
        assert done.returncode == 1 and done.stdout == ""
        assert str(path.name) in done.stderr
