# ==============================================================================
# transfer_run.py: the transfer bench, its sweep and the retry of a failed point
# ==============================================================================
# signoff runs this once for each corner and sample. It writes transfer.sp after the corner's
# header, the cells and the top level, and runs it: one plain operating point a temperature,
# phase A then B. A plain operating point of this chain fails at a scattered point now and then
# (at tt, -5 C, phase A in the CI run of 2026-12-27 11:12; design notes, integration 49), and
# which point fails moves with any change to the netlist or to the points before it. Such a
# point is run again alone: first from the node voltages of a power-up of the same chain
# (chain_powerup.sp) as .nodeset, then plain. A point that fails both gives the run no figure,
# as does a retry in another mismatch sample, a transient operating point (its filter is not
# settled) or any other ngspice error. transfer.py then reads the points as before.

import os
import re
import subprocess
import sys

import numpy as np

import measure
import transfer
from startup import VR_MAX, VR_MIN

HERE = os.path.dirname(os.path.abspath(__file__))
TOP = os.path.join(HERE, "..", "top", "dapple_therm.spice")
QUANTITIES = ("vout", "vr", "vp", "vs", "vrok", "dvdd")
PROBES = ("v(vout)", "v(vr)", "v(xdut.vp)", "v(xdut.vs)", "v(vrok_d)", "v(dvdd)")
FAILED_RUN = re.compile(r"^\s*(error|fatal)|simulation\(s\) aborted|timestep too small|"
                        r"no such (plot|vector)|not available", re.I | re.M)
TRANSIENT_OP = re.compile(r"transient op started", re.I)
# wrnodev's lines: '.ic v(node) = value'. The supplies are sources and take no nodeset.
NODE_LINE = re.compile(r"^\.ic\s+v\(([^()\s]+)\)\s*=\s*(\S+)\s*$", re.I)
SUPPLIES = ("avdd", "dvdd")
VROK_HIGH = transfer.VROK_HIGH


# ---- decks ----

def deck_body(path):
    """A deck without its banner: the lines from the first that is not a comment."""
    lines = open(path).read().splitlines()
    start = next(i for i, line in enumerate(lines) if line.strip() and not line.startswith("*"))
    return "\n".join(lines[start:]) + "\n"


def netlist_part(body):
    """The lines of a deck body before its .control."""
    lines = body.splitlines()
    for i, line in enumerate(lines):
        if line.strip().lower() == ".control":
            return "\n".join(lines[:i]) + "\n"
    raise measure.MeasureError("the transfer deck has no .control")


def write_deck(folder, name, title, header, netlist, body):
    text = [f"* {title}", open(header).read(), f".include {netlist}",
            f".include {os.path.abspath(TOP)}", body]
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write("\n".join(text))
    return path


def point_body(netlist_text, phase, celsius, nodesets):
    """One operating point alone, in phase 'a' or 'b', at celsius, from nodesets if given."""
    text = re.sub(r"^\.param phase_b=0$", f".param phase_b={1 if phase == 'b' else 0}",
                  netlist_text, flags=re.M)
    if text == netlist_text and phase == "b":
        raise measure.MeasureError("the transfer deck does not set .param phase_b=0")
    lets = "\n".join(f"let q{i} = {probe}" for i, probe in enumerate(PROBES))
    names = " ".join(f"q{i}" for i in range(len(PROBES)))
    control = (".control\n"
               "set wr_singlescale\nset wr_vecnames\n"
               "let area = @q.xdut.xbg.xq1_1.qnpn13g2[area]\n"
               'echo "area $&area" > transfer_point_area.txt\n'
               f"option temp={celsius:g}\nop\n{lets}\n"
               f"wrdata transfer_point.txt {names}\n"
               ".endc\n.end\n")
    return text + "\n".join(nodesets) + ("\n" if nodesets else "") + control


# ---- runs ----

def simulate(folder, deck):
    """Run a deck; (exit status, log text)."""
    log = os.path.join(folder, os.path.splitext(os.path.basename(deck))[0] + ".log")
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", os.path.basename(deck)], cwd=folder,
                                stdout=handle, stderr=subprocess.STDOUT).returncode
    return status, open(log).read()


def clean(status, text):
    """A run that ended without an error and without a transient operating point."""
    return status == 0 and not FAILED_RUN.search(text) and not TRANSIENT_OP.search(text)


# ---- reading ----

def read_area(path):
    """The emitter-area factor that the sweep echoed, as its text."""
    try:
        words = open(path).read().split()
    except OSError as error:
        raise measure.MeasureError(f"can't read {path}: {error}") from None
    if len(words) != 2 or words[0] != "area":
        raise measure.MeasureError(f"{path} does not read 'area VALUE'")
    return words[1]


def read_point(folder):
    """(area text, {quantity: value}) from a retried point's two files."""
    area = read_area(os.path.join(folder, "transfer_point_area.txt"))
    names = [f"q{i}" for i in range(len(QUANTITIES))]
    columns = measure.read_columns(os.path.join(folder, "transfer_point.txt"), names)
    if any(len(columns[name]) != 1 for name in names):
        raise measure.MeasureError("a retried point's file holds more than one row")
    return area, {quantity: float(columns[name][0]) for quantity, name in zip(QUANTITIES, names)}


def failed_points(data):
    """(phase, index) of every point without an operating point: the sweep leaves all its
    values at 0 there, and a converged point always holds DVDD at its supply."""
    return [(phase, i) for phase in transfer.PHASES
            for i, supply in enumerate(data[f"dvdd_{phase}"]) if supply == 0.0]


def powerup_nodesets(path):
    """The .nodeset lines from the power-up's wrnodev file. The power-up must have ended
    started (VR in its window, VROK high against DVDD): a nodeset from an unstarted chain would
    lead Newton to the wrong state."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise measure.MeasureError(f"can't read {path}: {error}") from None
    nodes = {}
    for line in lines:
        if not line.strip() or line.startswith("*"):
            continue
        found = NODE_LINE.match(line.strip())
        if not found:
            raise measure.MeasureError(f"{path}: a line that is not '.ic v(node) = value': {line!r}")
        try:
            value = float(found.group(2))
        except ValueError:
            raise measure.MeasureError(f"{path}: {found.group(2)!r} is not a number") from None
        if not np.isfinite(value):
            raise measure.MeasureError(f"{path}: v({found.group(1)}) is not finite")
        nodes[found.group(1).lower()] = value
    for name in ("vr", "vrok_d", "dvdd"):
        if name not in nodes:
            raise measure.MeasureError(f"{path}: no v({name})")
    if not VR_MIN <= nodes["vr"] <= VR_MAX:
        raise measure.MeasureError(f"the power-up ended unstarted: VR {nodes['vr']:.4f} V "
                                   f"outside {VR_MIN}..{VR_MAX} V")
    if nodes["vrok_d"] < VROK_HIGH * nodes["dvdd"]:
        raise measure.MeasureError(f"the power-up ended with VROK low ({nodes['vrok_d']:.3f} V)")
    return [f".nodeset v({name})={value:.9g}" for name, value in nodes.items()
            if name not in SUPPLIES]


def write_columns(path, data):
    names = transfer.COLUMNS
    rows = [" ".join(f"{data[name][i]:.10e}" for name in names) for i in range(len(data["celsius"]))]
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n" + "\n".join(rows) + "\n")


# ---- the bench ----

def retry(folder, header, netlist, netlist_text, phase, celsius, area, powerup):
    """The point's values from a run alone, or None; powerup() gives the nodesets once."""
    for start in ("power-up", "plain"):
        nodesets = powerup() if start == "power-up" else []
        name = f"transfer_point_{phase}_{celsius:g}_{start.replace('-', '')}.sp"
        deck = write_deck(folder, name, f"transfer: phase {phase.upper()} at {celsius:g} C alone",
                          header, netlist, point_body(netlist_text, phase, celsius, nodesets))
        for old in ("transfer_point.txt", "transfer_point_area.txt"):
            if os.path.exists(os.path.join(folder, old)):
                os.remove(os.path.join(folder, old))
        status, text = simulate(folder, deck)
        if not clean(status, text):
            print(f"# phase {phase.upper()} at {celsius:g} C alone, {start}: no operating point")
            continue
        drawn, values = read_point(folder)
        if drawn != area:
            raise measure.MeasureError(f"the retry of phase {phase.upper()} at {celsius:g} C drew "
                                       f"area {drawn}, the sweep {area}: not the same sample")
        print(f"# phase {phase.upper()} at {celsius:g} C alone, {start}: converged")
        return values
    return None


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not (folder and header and netlist):
        raise measure.MeasureError("runs under signoff: SIGNOFF_DIR, _HEADER and _NETLIST must be set")
    body = deck_body(os.path.join(HERE, "transfer.sp"))
    netlist_text = netlist_part(body)
    sweep = write_deck(folder, "transfer.sp", "transfer: the sweep", header, netlist, body)
    status, text = simulate(folder, sweep)
    if status != 0:
        raise measure.MeasureError(f"{sweep}: ngspice exited with {status}")
    area = read_area(os.path.join(folder, "transfer_area.txt"))
    data = measure.read_columns(os.path.join(folder, "transfer.txt"), transfer.COLUMNS)
    failed = failed_points(data)
    # A failed point ends in ngspice's transient fallback; more fallbacks than failed points
    # means a point converged there, with its filter unsettled, and no line says which.
    fallbacks = len(TRANSIENT_OP.findall(text))
    if fallbacks > len(failed):
        raise measure.MeasureError(f"the sweep started {fallbacks} transient operating points "
                                   f"for {len(failed)} failed points")
    nodesets = []

    def powerup():
        if not nodesets:
            deck = write_deck(folder, "chain_powerup.sp", "transfer: the chain powered up", header,
                              netlist, deck_body(os.path.join(HERE, "chain_powerup.sp")))
            status, text = simulate(folder, deck)
            if not clean(status, text):
                raise measure.MeasureError(f"{deck}: the power-up ended in an ngspice error")
            nodesets.extend(powerup_nodesets(os.path.join(folder, "chain_powerup_nodes.txt")))
        return nodesets

    for phase, i in failed:
        celsius = float(data["celsius"][i])
        print(f"# phase {phase.upper()} at {celsius:g} C: the sweep's operating point failed")
        values = retry(folder, header, netlist, netlist_text, phase, celsius, area, powerup)
        if values is None:
            raise measure.MeasureError(f"phase {phase.upper()} at {celsius:g} C: no operating point "
                                       "in the sweep, alone from the power-up, or alone plain")
        for name, value in values.items():
            data[f"{name}_{phase}"][i] = value
    if failed:
        os.replace(os.path.join(folder, "transfer.txt"), os.path.join(folder, "transfer_sweep.txt"))
        write_columns(os.path.join(folder, "transfer.txt"), data)
    print(f"retried_points = {len(failed)}")
    transfer.main(folder)


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        print(f"transfer_run.py: no figure: {error}", file=sys.stderr)
        sys.exit(1)
