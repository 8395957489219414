# ==============================================================================
# test_junctions.py: junction nodes from a netlist, and their figures
# ==============================================================================

import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

BENCHES = pathlib.Path(__file__).resolve().parents[1] / "benches"
CASE = pathlib.Path(__file__).resolve().parent / "cases" / "junctions"
sys.path.insert(0, str(BENCHES))
import junctions  # noqa: E402
import measure    # noqa: E402

NODES = ["avdd", "vout", "vr", "xdut.xamp.s1", "xdut.xcore.na"]


def write_raw(path, columns):
    """A binary rawfile as ngspice's write writes it: time first, then v(node) for each node."""
    names = list(columns)
    points = len(columns[names[0]])
    header = ["Title: * case", "Date: today", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    for index, name in enumerate(names):
        kind = "time" if name == "time" else "voltage"
        header.append(f"\t{index}\t{name if name == 'time' else f'v({name})'}\t{kind}")
    data = np.column_stack([np.asarray(columns[name], "<f8") for name in names])
    with open(path, "wb") as handle:
        handle.write(("\n".join(header) + "\nBinary:\n").encode())
        handle.write(data.tobytes())


def quiet_run():
    """Two microseconds with every node at rest: AVDD 3 V, VR 1.2 V, VOUT 1 V, NA 0.7 V, S1 0.4 V."""
    t = np.linspace(0, 2e-6, 2001)
    return {"time": t, "avdd": np.full_like(t, 3.0), "vout": np.full_like(t, 1.0), "vr": np.full_like(t, 1.2),
            "xdut.xamp.s1": np.full_like(t, 0.4), "xdut.xcore.na": np.full_like(t, 0.7)}


def bump(run, node, at, height):
    """A triangular excursion of `height` volts on node, 0.1 us wide at its foot, peaking at `at`."""
    run[node] = run[node] + height * np.clip(1 - np.abs(run["time"] - at) / 0.05e-6, 0, None)


WINDOWS = [("first", 0.0, 1e-6), ("second", 1e-6, None)]


# ---- netlist ----

def test_junctions_of_the_case_netlist():
    pairs = junctions.run_junctions(str(CASE), "xdut")
    # S1 of the extracted amp against VSS, the PMOS well, the HBT collector and the buffer's
    # output; the shorted dummy and the bench's own load are not there
    assert pairs["n"] == [("avdd", "0"), ("vout", "0"), ("xdut.xamp.s1", "0"), ("xdut.xcore.na", "0")]
    # the amp's PMOS drain is its port OUT (written in lower case), so VOUT
    assert pairs["p"] == [("vout", "avdd"), ("vr", "avdd")]
    assert pairs["hbt"] == [("xdut.xcore.na", "0")]
    assert junctions.nodes_of(pairs) == NODES


def test_netlist_refusals(tmp_path):
    cells = (CASE / "cells.spice").read_text()
    run = (CASE / "run.sp").read_text()
    with pytest.raises(measure.MeasureError):
        junctions.run_junctions(str(tmp_path), "xdut")
    (tmp_path / "cells.spice").write_text(cells.replace("cap_cmim", "cap_unknown"))
    (tmp_path / "run.sp").write_text(run)
    with pytest.raises(measure.MeasureError, match="cap_unknown"):
        junctions.run_junctions(str(tmp_path), "xdut")
    (tmp_path / "cells.spice").write_text(cells.replace(".ends core", ""))
    with pytest.raises(measure.MeasureError):
        junctions.run_junctions(str(tmp_path), "xdut")
    (tmp_path / "cells.spice").write_text(cells)
    with pytest.raises(measure.MeasureError, match="xnone"):
        junctions.run_junctions(str(tmp_path), "xnone")
    (tmp_path / "run.sp").write_text(run.replace("xcore AVDD VSS VR core", "xcore AVDD VSS core"))
    with pytest.raises(measure.MeasureError, match="ports"):
        junctions.run_junctions(str(tmp_path), "xdut")


def test_save_script_names_every_node():
    nodes = [f"xdut.n{k}" for k in range(21)]
    script = junctions.save_script(nodes)
    assert script.startswith("*ng_script\n.control\n")
    named = [word for line in script.splitlines() if line.startswith("set junction_nodes")
             for word in line.split("(", 1)[1].rstrip(") ").split() if word != "$junction_nodes"]
    assert named == nodes


def test_ngspice_saves_and_writes_the_listed_nodes(tmp_path):
    # The deck's own mechanism: source the script, save $junction_nodes, write them in binary.
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is needed to run this test"
    (tmp_path / "nodes.cmd").write_text(junctions.save_script(["xa.b", "c"]))
    (tmp_path / "deck.sp").write_text("""* junction nodes
.subckt rc a c
r1 a b 1k
c1 b 0 1n
r2 b c 1k
c2 c 0 1n
.ends
v1 a 0 pulse(0 1 1u 1n 1n 1u 4u)
xa a c rc
.control
source nodes.cmd
save $junction_nodes
tran 10n 4u
set filetype=binary
write nodes.raw $junction_nodes
.endc
.end
""")
    subprocess.run([ngspice, "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    data = junctions.read_raw_binary(str(tmp_path / "nodes.raw"))
    assert sorted(data) == ["c", "time", "xa.b"]
    # 1 V for 1 us into two 1 us RC sections: the first capacitor reaches about 0.5 V
    assert 0.3 < data["xa.b"].max() < 0.7
    assert data["c"].max() < data["xa.b"].max()


# ---- reading ----

def test_raw_refusals(tmp_path):
    write_raw(tmp_path / "a.raw", quiet_run())
    assert sorted(junctions.read_raw_binary(str(tmp_path / "a.raw"))) == sorted(["time", *NODES])
    blob = (tmp_path / "a.raw").read_bytes()
    (tmp_path / "cut.raw").write_bytes(blob[:-8])
    with pytest.raises(measure.MeasureError):
        junctions.read_raw_binary(str(tmp_path / "cut.raw"))
    (tmp_path / "text.raw").write_text("Title: * case\nNo. Variables: 2\n")
    with pytest.raises(measure.MeasureError):
        junctions.read_raw_binary(str(tmp_path / "text.raw"))
    nan = quiet_run()
    nan["vr"][5] = np.nan
    write_raw(tmp_path / "nan.raw", nan)
    with pytest.raises(measure.MeasureError):
        junctions.read_raw_binary(str(tmp_path / "nan.raw"))
    with pytest.raises(measure.MeasureError):
        junctions.read_raw_binary(str(tmp_path / "none.raw"))


# ---- figures ----

def figures_of(run):
    pairs = junctions.run_junctions(str(CASE), "xdut")
    return junctions.window_figures(run, pairs, WINDOWS)


def test_known_figures_in_each_window():
    run = quiet_run()
    bump(run, "xdut.xamp.s1", 0.5e-6, -0.6)    # S1 to -0.2 V
    bump(run, "xdut.xamp.s1", 1.5e-6, -0.85)   # S1 to -0.45 V
    bump(run, "vout", 0.3e-6, 2.2)             # VOUT 0.2 V above AVDD
    bump(run, "vr", 1.7e-6, 1.9)               # VR 0.1 V above AVDD
    bump(run, "xdut.xcore.na", 1.2e-6, 1.1)    # the HBT at 1.8 V
    found = figures_of(run)
    assert found["first"]["node_min_v"][:2] == pytest.approx((-0.2, 0.5e-6))
    assert found["second"]["node_min_v"][:2] == pytest.approx((-0.45, 1.5e-6))
    assert found["first"]["node_max_v"][:2] == pytest.approx((0.2, 0.3e-6))
    assert found["second"]["node_max_v"][:2] == pytest.approx((0.1, 1.7e-6))
    assert found["second"]["node_max_v"][2] == ("vr", "avdd")
    assert found["first"]["hbt_junction_max_v"][0] == pytest.approx(0.7)
    assert found["second"]["hbt_junction_max_v"][:2] == pytest.approx((1.8, 1.2e-6))
    worst = junctions.overall(found)
    assert worst["node_min_v"][0] == pytest.approx(-0.45) and worst["node_min_v"][2:] == (("xdut.xamp.s1", "0"), "second")
    assert worst["node_max_v"][0] == pytest.approx(0.2) and worst["node_max_v"][2:] == (("vout", "avdd"), "first")
    assert worst["hbt_junction_max_v"][0] == pytest.approx(1.8)


def test_worst_either_order():
    for first, second in ((-0.6, -0.85), (-0.85, -0.6)):
        run = quiet_run()
        bump(run, "xdut.xamp.s1", 0.5e-6, first)
        bump(run, "xdut.xamp.s1", 1.5e-6, second)
        worst = junctions.overall(figures_of(run))
        assert worst["node_min_v"][0] == pytest.approx(-0.45)
        assert worst["node_min_v"][3] == ("first" if first < second else "second")
    for first, second in ((2.2, 1.9), (1.9, 2.2)):
        run = quiet_run()
        bump(run, "vout", 0.3e-6, first)
        bump(run, "vout", 1.3e-6, second)
        assert junctions.overall(figures_of(run))["node_max_v"][0] == pytest.approx(0.2)


def test_signs_and_references():
    # an n node high, a p node low and a well that follows its drain bias nothing
    run = quiet_run()
    bump(run, "xdut.xamp.s1", 0.5e-6, 3.0)
    bump(run, "vr", 0.5e-6, -1.2)
    bump(run, "vout", 1.5e-6, 2.5)
    bump(run, "avdd", 1.5e-6, 2.5)
    found = figures_of(run)
    assert found["first"]["node_min_v"][0] == pytest.approx(0.4)
    assert found["first"]["node_max_v"][0] == pytest.approx(-1.8)
    assert found["second"]["node_max_v"][0] == pytest.approx(-1.8)
    # the HBT's base below its emitter counts by its size
    run = quiet_run()
    bump(run, "xdut.xcore.na", 1.5e-6, -2.3)
    assert figures_of(run)["second"]["hbt_junction_max_v"][0] == pytest.approx(1.6)
    # a well below the substrate is an n node below VSS
    run = quiet_run()
    bump(run, "avdd", 1.5e-6, -3.35)
    value, when, pair = figures_of(run)["second"]["node_min_v"]
    assert (value, when, pair) == (pytest.approx(-0.35), pytest.approx(1.5e-6), ("avdd", "0"))


def test_figures_refuse_missing_node_or_window():
    run = quiet_run()
    del run["vr"]
    with pytest.raises(measure.MeasureError, match="vr"):
        figures_of(run)
    pairs = junctions.run_junctions(str(CASE), "xdut")
    with pytest.raises(measure.MeasureError):
        junctions.window_figures(quiet_run(), pairs, [("late", 1e-6, 3e-6)])
    with pytest.raises(measure.MeasureError):
        junctions.window_figures(quiet_run(), pairs, [("empty", 1e-6, 1e-6)])


def test_print_figures(tmp_path, capsys):
    for name in ("cells.spice", "run.sp"):
        shutil.copy(CASE / name, tmp_path / name)
    run = quiet_run()
    bump(run, "xdut.xamp.s1", 1.5e-6, -0.85)
    write_raw(tmp_path / "a.raw", run)
    write_raw(tmp_path / "b.raw", quiet_run())
    junctions.print_figures(str(tmp_path), "xdut", [("a.raw", WINDOWS), ("b.raw", [("third", 0.0, None)])])
    printed = capsys.readouterr().out
    assert "node_min_second_v = -0.4500" in printed
    assert "node_min_third_v = 0.4000" in printed
    assert "node_min_v = -0.4500" in printed
    assert "# node_min_v lies in second: xdut.xamp.s1 against 0 at 1.500 us" in printed
    with pytest.raises(measure.MeasureError, match="two windows"):
        junctions.print_figures(str(tmp_path), "xdut", [("a.raw", WINDOWS), ("b.raw", WINDOWS)])


def test_save_command_fails_loudly(tmp_path):
    result = subprocess.run([sys.executable, str(BENCHES / "junctions.py"), "save", str(tmp_path), "xdut",
                             str(tmp_path / "nodes.cmd")], capture_output=True, text=True)
    assert result.returncode != 0 and result.stdout.startswith("Error:")
    assert not (tmp_path / "nodes.cmd").exists()
    for name in ("cells.spice", "run.sp"):
        shutil.copy(CASE / name, tmp_path / name)
    result = subprocess.run([sys.executable, str(BENCHES / "junctions.py"), "save", str(tmp_path), "xdut",
                             str(tmp_path / "nodes.cmd")], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout
    assert "xdut.xamp.s1" in (tmp_path / "nodes.cmd").read_text()


def test_window_from_zero_holds_a_run_started_with_uic():
    # ngspice keeps no point at t = 0 after 'tran ... uic': the first lies 40 ps in
    pairs = junctions.run_junctions(str(CASE), "xdut")
    run = quiet_run()
    run["time"] = run["time"] + 40e-12
    bump(run, "xdut.xamp.s1", 0.5e-6, -0.6)
    found = junctions.window_figures(run, pairs, WINDOWS)
    assert found["first"]["node_min_v"][0] == pytest.approx(-0.2, abs=1e-3)
    # a run that starts 10 ns in does not hold a window from 0
    run["time"] = run["time"] + 10e-9
    with pytest.raises(measure.MeasureError, match="does not lie"):
        junctions.window_figures(run, pairs, WINDOWS)
