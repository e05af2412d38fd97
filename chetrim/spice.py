"""Deck assembly and batch runs of ngspice for the command benches."""

import fcntl
import os
import re
import subprocess
import sys
import tempfile
import threading
import time
from contextlib import contextmanager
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


# Benches whose runs are a chain of whole-loop cycles in series set the length of a sign-off, so their
# runs go ahead; every other run is started at a lower priority and takes the cores they leave.
BACKGROUND_NICE = 10

# The sign-off starts a bench for every core and most benches run several decks side by side. More
# ngspice runs than cores only share the cores and their cache, so every run takes one of a machine-wide
# set of slots, one a core, and a free slot goes to an urgent run first.
SLOT_DIR = Path(tempfile.gettempdir()) / "chetrim-ngspice-slots"
SLOT_POLL_S = 0.2


class SimulationError(RuntimeError):
    pass


_process_urgent = False
_priority = threading.local()


def set_urgent(urgent=True):
    """Every run of this process at normal priority and ahead of the others for a slot, or not."""
    global _process_urgent
    _process_urgent = urgent


@contextmanager
def _thread_priority(name):
    previous = getattr(_priority, name, False)
    setattr(_priority, name, True)
    try:
        yield
    finally:
        setattr(_priority, name, previous)


def background():
    """Runs made by this thread in the block take their turn with the other benches' runs."""
    return _thread_priority("background")


def urgent():
    """Runs made by this thread in the block go ahead of the others for a slot, as an urgent process's do."""
    return _thread_priority("urgent")


def urgent_now():
    if getattr(_priority, "background", False):
        return False
    return _process_urgent or getattr(_priority, "urgent", False)


def slot_count():
    return len(os.sched_getaffinity(0))


def _slot_file(name):
    SLOT_DIR.mkdir(parents=True, exist_ok=True)
    return open(SLOT_DIR / name, "a")


def urgent_run_waiting():
    """Whether an urgent run somewhere on the machine waits for a slot (it holds the waiting lock)."""
    with _slot_file("waiting") as handle:
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            return True
        fcntl.flock(handle, fcntl.LOCK_UN)
        return False


def _free_slot(count):
    for index in range(count):
        handle = _slot_file(f"slot{index}")
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            handle.close()
            continue
        return index, handle
    return None, None


@contextmanager
def ngspice_slot(urgent):
    """Hold one of the machine's ngspice slots for the block, waiting until one is free.

    An urgent run holds a shared lock on the waiting file while it waits, and a run that is not
    urgent takes no slot while anyone holds it.
    """
    count = slot_count()
    waiting = None
    try:
        while True:
            index, handle = (None, None) if not urgent and urgent_run_waiting() else _free_slot(count)
            if handle is not None:
                break
            if urgent and waiting is None:
                waiting = _slot_file("waiting")
                fcntl.flock(waiting, fcntl.LOCK_SH)
            time.sleep(SLOT_POLL_S)
    finally:
        if waiting is not None:
            waiting.close()
    try:
        yield index
    finally:
        handle.close()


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


def last_solver():
    """Solver of the last run that this thread finished."""
    return getattr(_cpu, "solver", "")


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
    urgent = urgent_now()
    command = ["ngspice", "-b", path.name]
    if not urgent:
        command = ["nice", "-n", str(BACKGROUND_NICE)] + command
    with ngspice_slot(urgent), open(log, "wb") as stream:
        proc = subprocess.Popen(command, cwd=workdir, env=env, stdin=subprocess.DEVNULL, stdout=stream,
                                stderr=subprocess.STDOUT)
        # wait4 gives this run's own CPU, which RUSAGE_CHILDREN mixes with the runs of other threads
        _, status, usage = os.wait4(proc.pid, 0)
        proc.returncode = os.waitstatus_to_exitcode(status)
    used = usage.ru_utime + usage.ru_stime
    _cpu.total = thread_cpu() + used
    with open(workdir / "cpu.txt", "a") as record:
        record.write(f"{name} {used:.1f}\n")
    chosen = SOLVER.search(deck)
    _cpu.solver = "KLU" if chosen and chosen.group(1).lower() == "klu" else "Sparse 1.3"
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


class WholeLines:
    """A text stream that writes each thread's output a whole line at a time.

    print() writes its text and its end apart, so two threads printing at
    once can join a figure line to another thread's text, which signoff then
    cannot read.
    """

    def __init__(self, stream):
        self.stream = stream
        self.lock = threading.Lock()
        self.pending = threading.local()

    def write(self, text):
        held = getattr(self.pending, "text", "") + text
        lines, _, rest = held.rpartition("\n")
        self.pending.text = rest
        if lines or held.endswith("\n"):
            self._out(lines + "\n")
        return len(text)

    def flush(self):
        held = getattr(self.pending, "text", "")
        if held:
            self.pending.text = ""
            self._out(held)
        self.stream.flush()

    def _out(self, text):
        kept = getattr(self.pending, "kept", None)
        if kept is not None:
            kept.append(text)
            return
        with self.lock:
            self.stream.write(text)
            self.stream.flush()

    @contextmanager
    def kept(self, lines):
        """What this thread writes in the block goes to the list lines instead of the stream."""
        self.pending.kept = lines
        try:
            yield lines
        finally:
            self.pending.kept = None

    def __getattr__(self, name):
        return getattr(self.stream, name)


def figure(name, value, fmt="{:.4g}"):
    """Print one figure in the form signoff reads."""
    if value is None or not np.isfinite(value):
        raise SimulationError(f"figure {name} has no value")
    print(f"{name} = {fmt.format(value)}", flush=True)


def raw_point(path, last=False):
    """[(name, kind, value)] at the first, or with last the last, point of an ASCII raw file."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no raw file {path}")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        first = lines.index("Variables:") + 1
        start = lines.index("Values:") + 1
    except (StopIteration, ValueError) as exc:
        raise SimulationError(f"{path} is not an ASCII raw file") from exc
    names = [line.split() for line in lines[first:first + count]]
    values = [line.split()[-1] for line in lines[start:] if line.strip()]
    if (len(names) != count or any(len(words) < 3 for words in names) or len(values) < count
            or len(values) % count):
        raise SimulationError(f"{path} holds {len(values)} values for {count} vectors")
    point = values[-count:] if last else values[:count]
    try:
        return [(words[1].lower(), words[2], float(value)) for words, value in zip(names, point)]
    except ValueError as exc:
        raise SimulationError(f"{path}: a value that is not a number") from exc

