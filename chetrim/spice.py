"""Deck assembly and batch runs of ngspice for the command benches."""

import os
import re
import subprocess
import sys
import threading
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
KIT = "ihp-sg13g2"
STDCELL_SPICE = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# ngspice prints these for a run that went wrong but still exits 0; a singular
# matrix or a short time step on the way to an operating point is recovered by
# gmin and source stepping, and is fatal only when the analysis is aborted
FATAL = re.compile(
    r"(^\s*Error[: ]|error on line|Unknown model type|could not find a valid modelname|"
    r"simulation\(s\) aborted|Fatal error|"
    r"no such (vector|function)|measure .* failed|Could not open|doAnalyses: )",
    re.IGNORECASE | re.MULTILINE,
)


# KLU runs these device-bound decks faster than the default Sparse 1.3 but breaks a noise analysis,
# so a deck with one keeps Sparse
KLU = ".options klu"
NOISE = re.compile(r"^\s*\.?noise\s", re.IGNORECASE | re.MULTILINE)
SOLVER = re.compile(r"^\s*\.options?\b.*\b(klu|sparse)\b", re.IGNORECASE | re.MULTILINE)


class SimulationError(RuntimeError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, KIT).is_dir():
        raise SimulationError(f"PDK_ROOT does not hold {KIT}")
    return Path(root)


def corner():
    """Corner settings that signoff passes to a command bench."""
    missing = [k for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(k)]
    if missing:
        raise SimulationError("not started by signoff: " + ", ".join(missing) + " unset")
    env = os.environ
    return {
        "name": env.get("SIGNOFF_CORNER", ""),
        "header": Path(env["SIGNOFF_HEADER"]),
        "netlist": Path(env["SIGNOFF_NETLIST"]),
        "dir": Path(env["SIGNOFF_DIR"]),
        "vdd": float(env["SIGNOFF_VDD"]),
        "vddd": float(env.get("SIGNOFF_VDDD", "1.2")),
        "temp": float(env["SIGNOFF_TEMP"]),
        "seed": env.get("SIGNOFF_SEED", ""),
    }


def includes(settings, stdcells=False, extra=()):
    """The .include lines every bench deck starts with."""
    lines = [f".include {settings['header']}", f".include {settings['netlist']}"]
    if stdcells:
        lines.append(f".include {pdk_root() / KIT / STDCELL_SPICE}")
    lines += [f".include {Path(p).resolve()}" for p in extra]
    return "\n".join(lines)


def _spiceinit(workdir):
    # Runs started side by side in one folder must never read a half-written
    # file, so the copy goes in under a private name and is renamed into place.
    source = pdk_root() / KIT / "libs.tech/ngspice/.spiceinit"
    target = Path(workdir) / ".spiceinit"
    text = source.read_bytes()
    if target.is_file() and target.read_bytes() == text:
        return
    partial = target.with_name(f".spiceinit.{os.getpid()}.{threading.get_ident()}")
    partial.write_bytes(text)
    os.replace(partial, target)


def with_solver(deck):
    """The deck with KLU chosen below its title line, unless it has a noise analysis or names a solver."""
    if NOISE.search(deck) or SOLVER.search(deck):
        return deck
    title, _, rest = deck.partition("\n")
    return f"{title}\n{KLU}\n{rest}"


_cpu = threading.local()


def thread_cpu():
    """CPU seconds of the ngspice runs that this thread has made so far.

    Runs made side by side by other threads are not counted, so a run's CPU a
    cycle is its own even while other runs go on.
    """
    return getattr(_cpu, "total", 0.0)


def run(deck, workdir, name):
    """Run one deck in batch mode in workdir and return its log text.

    The kit's .spiceinit is copied beside the deck because it loads the PSP and
    r3_cmc OSDI models that the header's libraries need. Every deck without a
    noise analysis runs on KLU first.
    """
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    _spiceinit(workdir)
    chosen = with_solver(deck)
    if chosen == deck:
        return _batch(deck, workdir, name)
    try:
        return _batch(chosen, workdir, name)
    except SimulationError as exc:
        # KLU loses some operating points that Sparse 1.3 finds (the output buffer's chain at slow
        # and 110 C), so a deck that fails on KLU is run again on Sparse before the failure stands
        failed = workdir / f"{name}.log"
        failed.replace(workdir / f"{name}_klu.log")
        print(f"{name}: failed on KLU ({exc}), run again on Sparse 1.3", file=sys.stderr, flush=True)
        return _batch(deck, workdir, name)


def _batch(deck, workdir, name):
    path = workdir / f"{name}.cir"
    path.write_text(deck if deck.endswith("\n") else deck + "\n")
    log = workdir / f"{name}.log"
    env = dict(os.environ, PDK=KIT, PDK_ROOT=str(pdk_root()))
    with open(log, "wb") as stream:
        proc = subprocess.Popen(["ngspice", "-b", path.name], cwd=workdir, env=env,
                                stdin=subprocess.DEVNULL, stdout=stream, stderr=subprocess.STDOUT)
        # wait4 gives this run's own CPU, which RUSAGE_CHILDREN mixes with the runs of other threads
        _, status, usage = os.wait4(proc.pid, 0)
        proc.returncode = os.waitstatus_to_exitcode(status)
    _cpu.total = thread_cpu() + usage.ru_utime + usage.ru_stime
    text = log.read_text(errors="replace")
    if proc.returncode != 0:
        raise SimulationError(f"{name}: ngspice exit {proc.returncode}, see {log}")
    bad = FATAL.search(text)
    if bad:
        raise SimulationError(f"{name}: '{bad.group(0).strip()}' in {log}")
    return text


def read_wrdata(path, names):
    """Read a file written by `wrdata file v1 v2 ...` into {name: array}, with 'time'.

    wrdata writes the scale before every vector, so a file of n vectors has 2n
    columns. A missing or short file raises.
    """
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no waveform file {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != 2 * len(names):
        raise SimulationError(f"{path}: {data.shape} does not hold {len(names)} vectors")
    out = {"time": data[:, 0]}
    for i, n in enumerate(names):
        out[n] = data[:, 2 * i + 1]
    return out


def measures(text):
    """`meas` results from an ngspice log, {name: value}; failed ones are absent."""
    found = {}
    for m in re.finditer(r"^\s*([a-z_][\w]*)\s*=\s*([-+0-9.eE]+)(?:\s|$)", text, re.MULTILINE | re.IGNORECASE):
        try:
            found[m.group(1).lower()] = float(m.group(2))
        except ValueError:
            continue
    return found


def figure(name, value, fmt="{:.4g}"):
    """Print one figure in the form signoff reads."""
    if value is None or not np.isfinite(value):
        raise SimulationError(f"figure {name} has no value")
    print(f"{name} = {fmt.format(value)}", flush=True)
