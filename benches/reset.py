"""Reset test of the logic in Icarus: every output must be known in and after reset."""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "tests" / "logic" / "tb_reset.sv"
RESULT = re.compile(r"^unknown outputs (\d+)$", re.MULTILINE)


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic" / "reset")
    work.mkdir(parents=True, exist_ok=True)
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not sources:
        print("no rtl sources found", file=sys.stderr)
        return 1

    image = work / "tb_reset.vvp"
    build = subprocess.run(
        ["iverilog", "-g2012", "-s", "tb_reset", "-o", str(image), str(BENCH), *map(str, sources)],
        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
    )
    (work / "iverilog.log").write_text(build.stdout)
    if build.returncode != 0:
        print(build.stdout, file=sys.stderr)
        print(f"iverilog failed with exit {build.returncode}", file=sys.stderr)
        return 1

    run = subprocess.run(
        ["vvp", "-n", str(image)], cwd=work,
        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
    )
    (work / "vvp.log").write_text(run.stdout)
    if run.returncode != 0:
        print(run.stdout, file=sys.stderr)
        print(f"vvp failed with exit {run.returncode}", file=sys.stderr)
        return 1

    for line in run.stdout.splitlines():
        if line.startswith("unknown output "):
            print(line)
    found = RESULT.findall(run.stdout)
    if len(found) != 1:
        print("the testbench printed no count of unknown outputs", file=sys.stderr)
        return 1
    print(f"unknown_outputs = {int(found[0])}")
    used = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"cpu_s = {sum(u.ru_utime + u.ru_stime for u in used):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
