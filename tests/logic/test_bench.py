import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))

from logic import report  # noqa: E402


def check(case, passed, what="reaches lock", value=None):
    return {"case": case, "check": what, "passed": passed, "detail": "", "value": value}


def figures(lines):
    return dict(line.split(" = ") for line in lines if " = " in line)


def test_failures_are_counted():
    lines = report([check("a", True), check("a", False), check("b", False), check("c", True)])
    assert figures(lines)["failures"] == "2"
    assert figures(lines)["cases"] == "3"
    assert "MISS a (1/2)" in lines and "pass c (1/1)" in lines


def test_worst_is_the_largest_in_either_order():
    low, high = check("a", True, "cold start time", 5.5), check("b", True, "cold start time", 7.25)
    assert figures(report([low, high]))["cold_start_worst_us"] == "7.25"
    assert figures(report([high, low]))["cold_start_worst_us"] == "7.25"
    slow, fast = check("a", True, "lock from the presets", 31), check("b", True, "lock from the presets", 22)
    assert figures(report([slow, fast]))["preset_lock_worst_cycles"] == "31"
    assert figures(report([fast, slow]))["preset_lock_worst_cycles"] == "31"
    late, early = check("a", True, "lock in tracking", 11), check("b", True, "lock in tracking", 9)
    assert figures(report([late, early]))["track_lock_worst_cycles"] == "11"
    assert figures(report([early, late]))["track_lock_worst_cycles"] == "11"


def test_track_lock_without_a_value_is_no_figure():
    lines = report([check("a", False, "lock in tracking")])
    assert "track_lock_worst_cycles" not in figures(lines)
    assert figures(lines)["failures"] == "1"


def copy_project(tmp_path):
    for part in ("rtl", "benches", "chetrim", "tests/cocotb", "tests/faults"):
        shutil.copytree(ROOT / part, tmp_path / part, ignore=shutil.ignore_patterns("__pycache__"))
    return tmp_path


def run_bench(root, *cases):
    env = {"PATH": os.environ["PATH"], "SIGNOFF_DIR": str(root / "run")}
    return subprocess.run([sys.executable, str(root / "benches/logic.py"), *cases], cwd=root,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, env=env)


def test_bad_reference_case_passes(tmp_path):
    result = run_bench(copy_project(tmp_path), "ref_16mhz_m8_tt")
    assert result.returncode == 0, result.stdout
    assert "failures = 0" in result.stdout


def test_planted_overflow_fault_is_caught(tmp_path):
    root = copy_project(tmp_path)
    subprocess.run(["patch", "-p1", "-i", str(root / "tests/faults/logic_overflow_ignored.patch")], cwd=root,
                   check=True, stdout=subprocess.PIPE)
    result = run_bench(root, "ref_16mhz_m8_tt")
    assert result.returncode == 0, result.stdout
    failures = [line for line in result.stdout.splitlines() if line.startswith("failures = ")]
    assert len(failures) == 1 and int(failures[0].split(" = ")[1]) >= 1


def test_missing_sources_fail(tmp_path):
    root = copy_project(tmp_path)
    for source in (root / "rtl").glob("*.sv"):
        source.unlink()
    result = run_bench(root, "ref_16mhz_m8_tt")
    assert result.returncode != 0
    assert "failures = " not in result.stdout


def test_garbled_source_fails(tmp_path):
    root = copy_project(tmp_path)
    path = root / "rtl/chetrim_sequencer.sv"
    path.write_text(path.read_text().replace("endmodule", "endmodul"))
    result = run_bench(root, "ref_16mhz_m8_tt")
    assert result.returncode != 0
    assert "failures = " not in result.stdout


def test_unknown_case_fails(tmp_path):
    result = run_bench(copy_project(tmp_path), "no_such_case")
    assert result.returncode != 0
