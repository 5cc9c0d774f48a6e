# ==============================================================================
# test_logic_bench: logic bench script on clean and faulty copies
# ==============================================================================
import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PARTS = ["rtl", "model", "benches/logic", "scripts/logic_bench.sh", "tests/faults"]


# --- Copy and run -------------------------------------------------------------
def project_copy(tmp_path):
    copy = tmp_path / "project"
    for part in PARTS:
        source = ROOT / part
        target = copy / part
        target.parent.mkdir(parents=True, exist_ok=True)
        if source.is_dir():
            shutil.copytree(source, target)
        else:
            shutil.copy2(source, target)
    return copy


def run_bench(copy, tmp_path):
    work = tmp_path / "run"
    work.mkdir()
    environment = dict(os.environ, SIGNOFF_DIR=str(work))
    return subprocess.run(["bash", "scripts/logic_bench.sh"], cwd=copy, env=environment,
                          capture_output=True, text=True)


def figures(result):
    values = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"(failures|unknown_outputs) = (\d+)", line)
        assert match, f"unparsed line: {line!r}"
        values[match.group(1)] = int(match.group(2))
    return values


# --- Cases --------------------------------------------------------------------
def test_clean_copy_passes(tmp_path):
    result = run_bench(project_copy(tmp_path), tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result) == {"failures": 0, "unknown_outputs": 0}


def test_decode_slip_counts_failures(tmp_path):
    copy = project_copy(tmp_path)
    patch = copy / "tests/faults/logic_decode_slip.patch"
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, check=True,
                   capture_output=True)
    result = run_bench(copy, tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result)
    assert values["failures"] > 0
    assert values["unknown_outputs"] == 0


def test_missing_summary_fails(tmp_path):
    copy = project_copy(tmp_path)
    bench = copy / "benches/logic/reset_tb.sv"
    text = bench.read_text()
    summary = '$display("unknown_outputs = %0d", unknown_outputs);'
    assert summary in text
    bench.write_text(text.replace(summary, ""))
    result = run_bench(copy, tmp_path)
    assert result.returncode != 0
    assert "unknown_outputs" not in result.stdout
