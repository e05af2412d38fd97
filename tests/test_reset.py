import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
COUNT = re.compile(r"^unknown_outputs = (\d+)$", re.MULTILINE)


def copy_project(tmp_path):
    for part in ("rtl", "benches", "tests/logic"):
        shutil.copytree(ROOT / part, tmp_path / part)
    return tmp_path


def run_reset(root):
    return subprocess.run([sys.executable, str(root / "benches/reset.py")], cwd=root,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                          env={"PATH": os.environ["PATH"]})


def test_clean_logic_has_no_unknown_output(tmp_path):
    result = run_reset(copy_project(tmp_path))
    assert result.returncode == 0, result.stdout
    assert COUNT.findall(result.stdout) == ["0"]


def test_planted_missing_reset_is_counted(tmp_path):
    root = copy_project(tmp_path)
    patch = ROOT / "tests/cases/logic_lock_without_reset.patch"
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=root, check=True, stdout=subprocess.PIPE)
    result = run_reset(root)
    assert result.returncode == 0, result.stdout
    counts = COUNT.findall(result.stdout)
    assert len(counts) == 1 and int(counts[0]) >= 1


def test_missing_sources_fail(tmp_path):
    root = copy_project(tmp_path)
    for source in (root / "rtl").glob("*.sv"):
        source.unlink()
    result = run_reset(root)
    assert result.returncode != 0
    assert not COUNT.findall(result.stdout)


def test_garbled_source_fails(tmp_path):
    root = copy_project(tmp_path)
    path = root / "rtl/chetrim_sequencer.sv"
    path.write_text(path.read_text().replace("endmodule", "endmodul"))
    result = run_reset(root)
    assert result.returncode != 0
    assert not COUNT.findall(result.stdout)
