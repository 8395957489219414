# ==============================================================================
# junctions.py: forward bias and HBT junction voltages at mode changes
# ==============================================================================

import os
import re
import sys

import numpy as np

import measure

MOS = {"sg13_hv_nmos": "n", "sg13_lv_nmos": "n", "sg13_hv_pmos": "p", "sg13_lv_pmos": "p"}
HBT = {"npn13g2"}
# Kit cells without a junction of their own: MIM capacitors and poly resistors over field oxide
PASSIVE = {"cap_cmim", "cap_rfcmim", "cparasitic", "rhigh", "rsil", "rppd"}
SUBSTRATE = "0"

FIRST_POINT = 1e-9          # s: how far after a window's start a run's first point may lie
NODE_MIN, NODE_MAX, HBT_MAX = "node_min_v", "node_max_v", "hbt_junction_max_v"


# ==============================================================================
# Netlist
# ==============================================================================
def logical_lines(text):
    """The lines of a SPICE text in lower case, continuations joined, comments dropped."""
    lines = []
    for line in text.splitlines():
        line = re.sub(r"(\s\$\s|;).*", "", line).strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise measure.MeasureError("a continuation line with nothing to continue")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def read_circuit(texts):
    """({subcircuit: (ports, lines)}, top-level lines) of one or more SPICE texts. The .control
    section is skipped."""
    subcircuits, top, inside, control = {}, [], None, False
    for line in (line for text in texts for line in logical_lines(text)):
        words = line.split()
        if words[0] == ".control":
            control = True
        elif words[0] == ".endc":
            control = False
        elif control:
            continue
        elif words[0] == ".subckt":
            if inside is not None:
                raise measure.MeasureError(f"subcircuit {words[1]} opens inside {inside}")
            inside = words[1]
            ports = [word for word in words[2:] if "=" not in word and word != "params:"]
            # ngspice keeps a subcircuit's first definition
            if inside not in subcircuits:
                subcircuits[inside] = (ports, [])
                body = subcircuits[inside][1]
            else:
                body = []
        elif words[0] == ".ends":
            if inside is None:
                raise measure.MeasureError(".ends without .subckt")
            inside = None
        elif inside is not None:
            body.append(line)
        else:
            top.append(line)
    if inside is not None:
        raise measure.MeasureError(f"subcircuit {inside} is never closed")
    return subcircuits, top


def instance_words(line):
    """(instance, nodes, cell) of an X line: the words before the first parameter."""
    words = re.split(r"\s+(?=\S+\s*=)|\s+params:", line)[0].split()
    if len(words) < 3:
        raise measure.MeasureError(f"an instance without nodes: {line}")
    return words[0], words[1:-1], words[-1]


def devices(subcircuits, top, root):
    """[(path, kind, nets)] of every kit MOS and HBT inside the top-level instance `root`, with
    nets named as ngspice names them (xdut.xchain.xamp.s2). kind is n, p or hbt; nets are
    (drain, gate, source, bulk) or (collector, base, emitter, substrate)."""
    found = []

    def expand(path, cell, nets):
        for line in subcircuits[cell][1]:
            if line[0] != "x":
                continue
            name, nodes, child = instance_words(line)
            here = [nets.get(node, node if node == SUBSTRATE else f"{path}.{node}") for node in nodes]
            place = f"{path}.{name}"
            if child in MOS or child in HBT:
                if len(here) != 4:
                    raise measure.MeasureError(f"{place}: {child} with {len(here)} terminals")
                found.append((place, MOS.get(child, "hbt"), tuple(here)))
            elif child in subcircuits:
                ports = subcircuits[child][0]
                if len(ports) != len(here):
                    raise measure.MeasureError(f"{place}: {len(here)} nodes on {child}'s {len(ports)} ports")
                expand(place, child, dict(zip(ports, here)))
            elif child not in PASSIVE:
                raise measure.MeasureError(f"{place}: no subcircuit {child} in the netlist")

    lines = [line for line in top if line.split()[0] == root]
    if not lines:
        raise measure.MeasureError(f"no instance {root} at the top level")
    _, nodes, cell = instance_words(lines[0])
    if cell not in subcircuits:
        raise measure.MeasureError(f"no subcircuit {cell} in the netlist")
    ports = subcircuits[cell][0]
    if len(ports) != len(nodes):
        raise measure.MeasureError(f"{root}: {len(nodes)} nodes on {cell}'s {len(ports)} ports")
    expand(root, cell, dict(zip(ports, nodes)))
    if not found:
        raise measure.MeasureError(f"no kit transistor inside {root}")
    return found


def junctions(found):
    """The junctions of the devices, as three sorted lists of node pairs:
    n: (n side, p side), forward when the n side is below the p side (n+ in the substrate, an
       n-well against the substrate, an HBT's collector against its substrate);
    p: (p side, n-well), forward when a PMOS drain or source is above its well;
    hbt: (a, b), the voltage across an HBT's base-emitter, base-collector and collector-substrate
       junctions and its collector-emitter path, either sign.
    A junction whose two sides are one net can't be biased and is left out."""
    n, p, hbt = set(), set(), set()
    for _, kind, nets in found:
        if kind == "n":
            drain, _, source, bulk = nets
            n.update({(drain, bulk), (source, bulk)})
        elif kind == "p":
            drain, _, source, well = nets
            p.update({(drain, well), (source, well)})
            n.add((well, SUBSTRATE))
        else:
            collector, base, emitter, substrate = nets
            n.add((collector, substrate))
            hbt.update({(base, emitter), (base, collector), (collector, substrate), (collector, emitter)})
    return {name: sorted((x, y) for x, y in pairs if x != y)
            for name, pairs in (("n", n), ("p", p), ("hbt", hbt))}


def nodes_of(pairs):
    """The nodes that a simulation must save for these junctions: all but the ground."""
    return sorted({node for group in pairs.values() for pair in group for node in pair} - {SUBSTRATE})


def run_junctions(folder, root):
    """The junctions of the circuit that signoff simulated in `folder` (run.sp and cells.spice)."""
    texts = []
    for name in ("cells.spice", "run.sp"):
        try:
            with open(os.path.join(folder, name)) as handle:
                texts.append(handle.read())
        except OSError as error:
            raise measure.MeasureError(f"can't read the simulated netlist: {error}") from None
    return junctions(devices(*read_circuit(texts), root))


# ==============================================================================
# Saving the nodes
# ==============================================================================
def save_script(nodes):
    """An ngspice script (*ng_script) that sets junction_nodes to the node list, eight nodes a
    line. A deck sources it, then saves and writes $junction_nodes. A save inside a sourced script
    lasts only until the script ends, so the script sets the list and the deck saves it."""
    lines = ["*ng_script", ".control", "set junction_nodes = ( )"]
    for start in range(0, len(nodes), 8):
        lines.append("set junction_nodes = ( $junction_nodes " + " ".join(nodes[start:start + 8]) + " )")
    lines.append(".endc")
    return "\n".join(lines) + "\n"


def write_save_script(folder, root, path):
    """Write the save script for the circuit simulated in folder. A failure prints an ngspice-style
    error, which voids the run, and writes nothing."""
    try:
        nodes = nodes_of(run_junctions(folder, root))
    except measure.MeasureError as error:
        print(f"Error: junctions.py: {error}")
        sys.exit(1)
    with open(path, "w") as handle:
        handle.write(save_script(nodes))


# ==============================================================================
# Reading the saved nodes
# ==============================================================================
def read_raw_binary(path):
    """{name: array} of a binary rawfile that ngspice's write wrote: real vectors, names in lower
    case, v(node) as node."""
    try:
        with open(path, "rb") as handle:
            blob = handle.read()
    except OSError as error:
        raise measure.MeasureError(f"can't read {path}: {error}") from None
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise measure.MeasureError(f"{path} is not a binary rawfile")
    header = blob[:marker].decode(errors="replace").split("\n")
    try:
        if any(line.startswith("Flags:") and "complex" in line for line in header):
            raise measure.MeasureError(f"{path}: complex vectors are not read here")
        count = int(next(line for line in header if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in header if line.startswith("No. Points:")).split(":")[1])
        start = header.index("Variables:") + 1
        names = [header[start + i].split()[1].lower() for i in range(count)]
    except (StopIteration, ValueError, IndexError):
        raise measure.MeasureError(f"{path}: its header can't be read") from None
    body = blob[marker + len("Binary:\n"):]
    if points == 0 or len(body) != 8 * count * points:
        raise measure.MeasureError(f"{path}: {len(body)} bytes for {count} vectors of {points} points")
    data = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(data)):
        raise measure.MeasureError(f"{path}: a value that is not finite")
    names = [name[2:-1] if name.startswith("v(") and name.endswith(")") else name for name in names]
    return {name: data[:, index] for index, name in enumerate(names)}


# ==============================================================================
# Figures
# ==============================================================================
def worst(data, pairs, sign):
    """(value, index, pair) of the worst junction and sample in data: the lowest V(a) - V(b)
    for sign -1, the highest for +1, the highest |V(a) - V(b)| for 0."""
    best = None
    for a, b in pairs:
        va = data[a] if a != SUBSTRATE else 0.0
        vb = data[b] if b != SUBSTRATE else 0.0
        across = np.asarray(va - vb, float)
        if sign == 0:
            across = np.abs(across)
        index = int(np.argmin(across) if sign < 0 else np.argmax(across))
        value = float(across[index])
        if best is None or (value < best[0] if sign < 0 else value > best[0]):
            best = (value, index, (a, b))
    return best


def window_figures(data, pairs, windows):
    """{window: {figure: (value, time, pair)}} of one run's saved junction nodes.

    node_min_v is the lowest voltage of an n-type node against the p-type region around it,
    node_max_v the highest of a p-type node against its n-well, hbt_junction_max_v the largest
    voltage across an HBT junction. windows is [(name, start, stop)] in seconds, stop None for
    the end of the run, and each must lie in the data."""
    t = data.get("time")
    if t is None:
        raise measure.MeasureError("the saved data has no time")
    missing = [node for node in nodes_of(pairs) if node not in data]
    if missing:
        raise measure.MeasureError(f"{len(missing)} junction nodes are not in the saved data, such as {missing[0]}")
    if not pairs["n"] or not pairs["p"]:
        raise measure.MeasureError("no NMOS or no PMOS junction in the circuit")
    found = {}
    for name, start, stop in windows:
        stop = t[-1] if stop is None else stop
        # A transient started with uic keeps no point at t = 0: its first lies some 40 ps in.
        if stop <= start or start < t[0] - FIRST_POINT or stop > t[-1] + 1e-12:
            raise measure.MeasureError(f"the window {name} ({start}..{stop} s) does not lie in the run")
        inside = np.nonzero((t >= start - 1e-12) & (t <= stop + 1e-12))[0]
        if len(inside) < 2:
            raise measure.MeasureError(f"the window {name} holds fewer than two points")
        part = {node: values[inside] for node, values in data.items()}
        found[name] = {}
        for figure, group, sign in ((NODE_MIN, "n", -1), (NODE_MAX, "p", 1), (HBT_MAX, "hbt", 0)):
            if pairs[group]:
                value, index, pair = worst(part, pairs[group], sign)
                found[name][figure] = (value, float(t[inside[index]]), pair)
    return found


def overall(found):
    """{figure: (value, time, pair, window)}: the worst of each figure over all windows."""
    worst_of = {}
    for name, values in found.items():
        for figure, (value, when, pair) in values.items():
            held = worst_of.get(figure)
            if held is None or (value < held[0] if figure == NODE_MIN else value > held[0]):
                worst_of[figure] = (value, when, pair, name)
    return worst_of


def report(found):
    """Lines to print: each figure per window, the worst of each, and where the worst lies."""
    lines = []
    for name, values in found.items():
        for figure, (value, _, _) in values.items():
            lines.append(f"{figure[:-2]}_{name}_v = {value:.4f}")
    for figure, (value, when, (a, b), name) in overall(found).items():
        lines.append(f"{figure} = {value:.4f}")
        lines.append(f"# {figure} lies in {name}: {a} against {b} at {when * 1e6:.3f} us")
    return lines


def print_figures(folder, root, runs):
    """Print the figures of the junction nodes that a deck wrote to folder, one binary rawfile a
    run: runs is [(rawfile, windows)], each window's name used once."""
    pairs = run_junctions(folder, root)
    found = {}
    for raw, windows in runs:
        data = read_raw_binary(os.path.join(folder, raw))
        for name, values in window_figures(data, pairs, windows).items():
            if name in found:
                raise measure.MeasureError(f"two windows named {name}")
            found[name] = values
    for line in report(found):
        print(line)


if __name__ == "__main__":
    if len(sys.argv) != 5 or sys.argv[1] != "save":
        print("Error: junctions.py: usage: junctions.py save RUN_FOLDER INSTANCE SCRIPT")
        sys.exit(2)
    write_save_script(*sys.argv[2:])
