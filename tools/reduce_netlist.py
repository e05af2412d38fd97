"""Merges the parallel fingers of an extracted netlist into multiplied devices.

Magic extracts every finger of a MOS as a device of its own, so the switch's 1,582 mirror units and the
ring's multi-finger loads each cost a model evaluation a time step. Fingers that share model, width,
length and all four terminals become one instance with m set to their count, and the junction areas
and perimeters of each terminal are shared out evenly among them, so that every node keeps the
junction it had. The first finger's drain and source name the merged device's. Capacitors, resistors and bipolars pass unchanged.

usage: reduce_netlist.py EXTRACTED OUTPUT
"""

import sys
from collections import OrderedDict
from pathlib import Path

MOS_MODELS = {"sg13_lv_nmos", "sg13_hv_nmos", "sg13_lv_pmos", "sg13_hv_pmos"}
JUNCTION = ("ad", "as", "pd", "ps")


class ReduceError(ValueError):
    pass


def value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    if text[-1].lower() in scale:
        return float(text[:-1]) * scale[text[-1].lower()]
    return float(text)


def split(line):
    words = line.split()
    nodes = [w for w in words[1:] if "=" not in w]
    params = OrderedDict(w.split("=", 1) for w in words[1:] if "=" in w)
    return words[0], nodes[:-1], nodes[-1], params


def reduce_lines(lines):
    out, groups, order = [], {}, []
    for line in lines:
        if not line.startswith(("X", "x")):
            out.append((None, line))
            continue
        name, nodes, model, params = split(line)
        if model.lower() not in MOS_MODELS:
            out.append((None, line))
            continue
        if len(nodes) != 4 or "m" in params:
            raise ReduceError(f"unexpected MOS line: {line}")
        drain, gate, source, bulk = nodes
        low, high = sorted((drain, source))
        key = (low, high, gate, bulk, model, params["w"], params["l"])
        if key not in groups:
            groups[key] = {"name": name, "count": 0, "area": {low: 0.0, high: 0.0}, "perimeter": {low: 0.0, high: 0.0},
                           "params": params, "drain": drain, "source": source}
            order.append(key)
            out.append((key, None))
        group = groups[key]
        group["count"] += 1
        group["area"][drain] += value(params["ad"])
        group["area"][source] += value(params["as"])
        group["perimeter"][drain] += value(params["pd"])
        group["perimeter"][source] += value(params["ps"])

    text = []
    for key, line in out:
        if key is None:
            text.append(line)
            continue
        _, _, gate, bulk, model, w, l = key
        group = groups[key]
        count = group["count"]
        drain, source = group["drain"], group["source"]
        extra = " ".join(f"{k}={v}" for k, v in group["params"].items() if k not in JUNCTION + ("w", "l"))
        text.append(f"{group['name']} {drain} {gate} {source} {bulk} {model} w={w} l={l} "
                    f"ad={group['area'][drain] / count:.6g} as={group['area'][source] / count:.6g} "
                    f"pd={group['perimeter'][drain] / count:.6g} ps={group['perimeter'][source] / count:.6g} "
                    f"m={count}" + (f" {extra}" if extra else ""))
    return text


def logical(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def main(argv):
    if len(argv) != 2:
        raise ReduceError(__doc__.strip().splitlines()[-1])
    source, target = map(Path, argv)
    lines = logical(source.read_text())
    reduced = reduce_lines(lines)
    before = sum(1 for line in lines if line[:1] in "Xx")
    after = sum(1 for line in reduced if line[:1] in "Xx")
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(f"* {source.name} with parallel fingers merged by tools/reduce_netlist.py\n" + "\n".join(reduced) + "\n")
    print(f"{source.name}: {before} instances, {after} after merging parallel fingers")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (ReduceError, KeyError, ValueError) as exc:
        print(f"reduce_netlist: {exc}", file=sys.stderr)
        sys.exit(1)
