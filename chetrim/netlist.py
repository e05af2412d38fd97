"""Subcircuit reading: element rows to copy into fixtures, and every npn13G2 terminal in a hierarchy."""

from pathlib import Path


class NetlistError(ValueError):
    pass


def logical_lines(text):
    """Lines of a netlist with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation line with nothing to continue")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def element_nodes(words):
    """Nodes of one netlist row split into words, comment dropped."""
    kind = words[0][0].lower()
    if kind in "crvi":
        return [w.lower() for w in words[1:3]]
    if kind == "x":
        return [w.lower() for w in words[1:] if "=" not in w][:-1]
    raise NetlistError(f"no rule for the nodes of '{' '.join(words)}'")


def subckt_rows(text, name):
    """Element rows of one subcircuit, split into words."""
    lines = logical_lines(text)
    lowered = [line.lower().split() for line in lines]
    try:
        first = next(i for i, words in enumerate(lowered) if words[:2] == [".subckt", name])
        last = next(i for i in range(first, len(lines)) if lowered[i][0] == ".ends")
    except StopIteration as exc:
        raise NetlistError(f"no subcircuit {name} in the text") from exc
    return [line.split() for line in lines[first + 1:last] if not line.startswith(".")]


def subcircuits(*texts):
    """{name: (ports, [(instance, nodes, model)])} of every .subckt in the texts, lower case."""
    found = {}
    current = None
    for text in texts:
        for line in logical_lines(text):
            words = line.lower().split()
            if words[0] == ".subckt":
                if current is not None:
                    raise NetlistError(f"subcircuit {current} has no .ends")
                current = words[1]
                ports = [w for w in words[2:] if "=" not in w]
                found[current] = (ports, [])
            elif words[0] == ".ends":
                if current is None:
                    raise NetlistError(".ends outside a subcircuit")
                current = None
            elif words[0].startswith("x") and current is not None:
                plain = [w for w in words if "=" not in w]
                if len(plain) < 3:
                    raise NetlistError(f"instance line too short: {line}")
                found[current][1].append((plain[0], plain[1:-1], plain[-1]))
    if current is not None:
        raise NetlistError(f"subcircuit {current} has no .ends")
    return found


def read(*paths):
    return subcircuits(*(Path(p).read_text() for p in paths))


def npn_terminals(subckts, model, path, nodes, device="npn13g2"):
    """(instance path, collector node, emitter node) of every npn13G2 below an instance.

    nodes are the instance's connections in the parent, already qualified.
    Internal nets take ngspice's names, path.net.
    """
    model = model.lower()
    if model not in subckts:
        raise NetlistError(f"no subcircuit {model}")
    ports, instances = subckts[model]
    if len(ports) != len(nodes):
        raise NetlistError(f"{path}: {len(nodes)} connections for {len(ports)} ports of {model}")
    net = dict(zip(ports, nodes))

    def qualify(n):
        if n in net:
            return net[n]
        if n in ("0", "gnd!"):
            return "0"
        return f"{path}.{n}"

    found = []
    for name, inst_nodes, inst_model in instances:
        here = [qualify(n) for n in inst_nodes]
        if inst_model == device:
            if len(here) < 3:
                raise NetlistError(f"{path}.{name}: npn13G2 with {len(here)} terminals")
            found.append((f"{path}.{name}", here[0], here[2]))
        elif inst_model in subckts:
            found += npn_terminals(subckts, inst_model, f"{path}.{name}", here, device)
    return found


def diode_devices(subckts, cell, node, supply):
    """Instances of a cell whose gate is node, with node and supply on its drain and source.

    A drawn diode comes back from the extraction as one device a finger, so there can be many, and a
    finger may name either of its diffusions first.
    """
    cell = cell.lower()
    if cell not in subckts:
        raise NetlistError(f"no subcircuit {cell}")
    node, supply = node.lower(), supply.lower()
    found = [name for name, nodes, _ in subckts[cell][1]
             if len(nodes) >= 3 and nodes[1] == node and {nodes[0], nodes[2]} == {node, supply}]
    if not found:
        raise NetlistError(f"{cell} has no diode from {node} to {supply}")
    return found


def vce_control(terminals, prefix="vce"):
    """ngspice control lines that print the highest VCE among the terminals."""
    if not terminals:
        raise NetlistError("no npn13G2 to measure")
    lines = [f"let {prefix}_max = -1"]
    for i, (_, c, e) in enumerate(terminals):
        c_expr = "0" if c == "0" else f"v({c})"
        e_expr = "0" if e == "0" else f"v({e})"
        lines.append(f"let {prefix}_{i} = vecmax({c_expr} - {e_expr})")
        lines.append(f"if {prefix}_{i} > {prefix}_max")
        lines.append(f"let {prefix}_max = {prefix}_{i}")
        lines.append("end")
    lines.append(f"print {prefix}_max")
    return lines


def saved_nodes(terminals):
    return sorted({n for _, c, e in terminals for n in (c, e) if n != "0"})
