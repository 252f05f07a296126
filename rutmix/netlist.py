"""Flatten SPICE subcircuits far enough to name every HBT's terminal nodes as ngspice does."""
import re

HBT_MODELS = {"npn13g2", "npn13g2l", "npn13g2v"}


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise ValueError(f"continuation with nothing before it: {raw!r}")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def parse_subckts(text):
    """Map each subcircuit name to (ports, instance lines); names are lower case."""
    subckts = {}
    current = None
    for line in _logical_lines(text):
        words = line.lower().split()
        if words[0] == ".subckt":
            ports = [w for w in words[2:] if "=" not in w]
            current = (words[1], ports, [])
            continue
        if words[0] == ".ends":
            if current is None:
                raise ValueError(".ends without .subckt")
            subckts[current[0]] = (current[1], current[2])
            current = None
            continue
        if current is not None and words[0].startswith("x"):
            current[2].append(words)
    if current is not None:
        raise ValueError(f"subcircuit {current[0]} has no .ends")
    return subckts


def _instance(words, subckts):
    """Split an X line into name, nodes and subcircuit, skipping parameters."""
    plain = [w for w in words if "=" not in w]
    name, rest = plain[0], plain[1:]
    for k in range(len(rest) - 1, -1, -1):
        if rest[k] in subckts or rest[k] in HBT_MODELS:
            return name, rest[:k], rest[k]
    return name, rest[:-1], rest[-1]


def hbt_terminals(text, top_lines):
    """(path, collector node, emitter node) for every HBT under the top-level instance lines."""
    subckts = parse_subckts(text)
    found = []

    def walk(words, prefix, mapping):
        name, nodes, cell = _instance(words, subckts)
        outer = [mapping.get(n, n if n in ("0", "gnd") else prefix + n) for n in nodes]
        path = prefix + name
        if cell in HBT_MODELS:
            found.append((path, outer[0], outer[2]))
            return
        if cell not in subckts:
            return
        ports, body = subckts[cell]
        if len(ports) != len(outer):
            raise ValueError(f"{path}: {len(outer)} nodes for {cell}, which has {len(ports)} ports")
        inner = dict(zip(ports, outer))
        for child in body:
            walk(child, path + ".", inner)

    for line in top_lines:
        walk(line.lower().split(), "", {})
    return found


def _voltage(node):
    return "0" if node in ("0", "gnd") else f"v({node})"


def vce_expression(collector, emitter):
    """ngspice expression of an HBT's collector-emitter voltage, or None where both are one node.

    Ground has no vector in ngspice. A shorted dummy, such as those at the ends of
    the drawn quad, has no Vce to measure.
    """
    if collector == emitter or {collector, emitter} <= {"0", "gnd"}:
        return None
    return f"{_voltage(collector)} - {_voltage(emitter)}"


def break_loop(text, cell, instance, terminal, node, forward="loop_forward"):
    """Insert a loop-gain injection at one terminal of one instance in a subcircuit.

    The terminal (0-based among the instance's nodes) must sit on `node`. It is
    moved to a new node `forward`, and a series source Vloop from `forward` to
    `node` and a shunt source Iloop into `forward` are added, both at 0 V and
    0 A DC, so the operating point stays the closed loop's. Raises ValueError
    where the subcircuit, the instance or the node is not as expected.
    """
    lines = text.splitlines()
    cell, instance, node, forward = cell.lower(), instance.lower(), node.lower(), forward.lower()
    start = end = None
    for number, line in enumerate(lines):
        words = line.lower().split()
        if words[:2] == [".subckt", cell]:
            if start is not None:
                raise ValueError(f"subcircuit {cell} is defined twice")
            start = number
        elif start is not None and end is None and words[:1] == [".ends"]:
            end = number
    if start is None or end is None:
        raise ValueError(f"no complete subcircuit {cell}")

    body = [line.lower().split() for line in lines[start + 1:end]]
    if any(forward in words for words in body):
        raise ValueError(f"node {forward} already exists in {cell}")
    found = [k for k, words in enumerate(body) if words[:1] == [instance]]
    if len(found) != 1:
        raise ValueError(f"{len(found)} instances named {instance} in {cell}")
    index = start + 1 + found[0]
    if index + 1 < len(lines) and lines[index + 1].lstrip().startswith("+"):
        raise ValueError(f"{instance} continues on a second line")

    words = lines[index].split()
    nodes = [w for w in words[1:] if "=" not in w]
    if not 0 <= terminal < len(nodes) - 1:
        raise ValueError(f"{instance} has no terminal {terminal}")
    if nodes[terminal].lower() != node:
        raise ValueError(f"terminal {terminal} of {instance} is on {nodes[terminal]}, not {node}")
    words[1 + terminal] = forward
    lines[index] = " ".join(words)
    lines[index + 1:index + 1] = [
        f"Vloop {forward} {node} dc 0 ac 0",
        f"Iloop 0 {forward} dc 0 ac 0",
    ]
    return "\n".join(lines) + "\n"
