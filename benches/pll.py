"""The model and loop benches, and the loop's run in lock at a finer step, each from the block figures measured at its corner."""

import importlib
import importlib.util
import resource
import sys
import traceback
from concurrent.futures import Future, ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from chetrim import model, spice  # noqa: E402

PARTS = ("model", "loop", "dither_fine")


def characterised_corner(settings, tuned=None, band=None):
    """(Corner, integral LSB in A or None) from the block benches, or the first loop's figures while they are not built.

    tuned goes to characterise, which calls it once the tuning curve is known; band is the future of the
    open-loop chain's band for a loop held in that band.
    """
    if importlib.util.find_spec("chetrim.characterise") is None:
        print("chetrim/characterise.py is not there, so the first loop's nominal figures stand in")
        spice.figure("characterised", 0)
        return model.nominal_corner(settings["name"]), None
    corner, extra = importlib.import_module("chetrim.characterise").characterise(settings, tuned, band)
    if not isinstance(corner, model.Corner):
        raise spice.SimulationError("characterise did not return a Corner")
    spice.figure("characterised", 1)
    # characterise keeps each figure in SI units, whatever its printed name says
    return corner, extra.get("integral_lsb_na")


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main(argv):
    if len(argv) != 2 or argv[1] not in PARTS:
        print(f"usage: pll.py {'|'.join(PARTS)}", file=sys.stderr)
        return 2
    part = argv[1]
    sys.stdout = spice.WholeLines(sys.stdout)
    try:
        settings = spice.corner()
        if part == "model":
            from chetrim import model_bench
            model_bench.main(settings, lambda tuned: characterised_corner(settings, tuned)[0])
        else:
            # the transistor benches load only when asked for, and start their open-loop search
            # while the blocks are characterised; their runs in series set the length of a sign-off,
            # so they run ahead of every other bench's
            closed_loop = importlib.import_module("chetrim.closed_loop")
            spice.set_urgent()
            band = Future()
            with ThreadPoolExecutor(1) as pool:
                characterised = pool.submit(characterised_corner, settings, None, band)
                getattr(closed_loop, f"{part}_bench")(settings, characterised, band)
    except Exception:
        traceback.print_exc()
        return 1
    spice.figure("cpu_s", cpu_seconds())
    sys.stdout.flush()
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
