"""Logic bench: the RTL in Icarus around the sampled plant, through cocotb."""

import json
import os
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TESTS = ROOT / "tests" / "cocotb"
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(TESTS))


def expected_cases():
    # the case list is read without a simulator, so a case that never reports is caught
    import bench_logic
    return [name for name, _ in bench_logic.cases()]


def run(work, selected=None):
    from cocotb_tools.runner import get_runner

    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise RuntimeError("no rtl sources found")
    results = work / "checks.jsonl"
    results.unlink(missing_ok=True)
    xml = work / "results.xml"
    xml.unlink(missing_ok=True)

    runner = get_runner("icarus")
    runner.build(sources=sources, hdl_toplevel="chetrim_logic", build_dir=work / "sim_build",
                 timescale=("1ns", "1ps"), always=True, log_file=work / "build.log")
    env = {"PYTHONPATH": os.pathsep.join([str(TESTS), str(ROOT), os.environ.get("PYTHONPATH", "")]),
           "LOGIC_RESULTS": str(results)}
    if selected:
        env["LOGIC_CASES"] = ",".join(selected)
    runner.test(test_module="bench_logic", hdl_toplevel="chetrim_logic", build_dir=work / "sim_build",
                test_dir=work, extra_env=env, results_xml=str(xml), seed=1, log_file=work / "sim.log")

    if not xml.exists():
        raise RuntimeError("cocotb wrote no results")
    for testcase in ElementTree.parse(xml).iter("testcase"):
        if testcase.find("failure") is not None or testcase.find("error") is not None:
            raise RuntimeError(f"the cocotb test {testcase.get('name')} did not finish; see {work / 'sim.log'}")
    if not results.exists():
        raise RuntimeError("the bench reported no checks")
    return [json.loads(line) for line in results.read_text().splitlines() if line.strip()]


WORST = (("cold start time", "cold_start_worst_us"), ("lock from the presets", "preset_lock_worst_cycles"),
         ("lock in tracking", "track_lock_worst_cycles"))


def report(checks):
    """Lines for every case, with its misses, then the figures."""
    lines = []
    for name in dict.fromkeys(check["case"] for check in checks):
        own = [check for check in checks if check["case"] == name]
        misses = [check for check in own if not check["passed"]]
        lines.append(f"{'MISS' if misses else 'pass'} {name} ({len(own) - len(misses)}/{len(own)})")
        lines.extend(f"     {check['check']}: {check['detail']}" for check in misses)
    for check_name, figure in WORST:
        values = [check["value"] for check in checks if check["check"] == check_name and check["value"] is not None]
        if values:
            lines.append(f"{figure} = {max(values):.4g}")
    lines.append(f"cases = {len(set(check['case'] for check in checks))}")
    lines.append(f"checks = {len(checks)}")
    lines.append(f"failures = {sum(not check['passed'] for check in checks)}")
    return lines


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic" / "bench")
    work.mkdir(parents=True, exist_ok=True)
    selected = sys.argv[1:] or None
    start = os.times()
    try:
        names = expected_cases()
        checks = run(work, selected)
    except Exception as error:
        print(f"logic bench could not run: {error}", file=sys.stderr)
        return 1

    reported = {check["case"] for check in checks}
    missing = [name for name in (selected or names) if name not in reported]
    if missing:
        print(f"cases that reported nothing: {', '.join(missing)}", file=sys.stderr)
        return 1

    for line in report(checks):
        print(line)
    stop = os.times()
    print(f"cpu_s = {sum(stop[:4]) - sum(start[:4]):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
