# ==============================================================================
# model.py: model bench, blocks simulated and chain compared
# ==============================================================================

import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))

import measure
from dapple_model import BlockPoints, DappleModel, ModelError, noise_rms, output_noise_density
from startup import VR_MAX, VR_MIN

FIT_LOW, FIT_HIGH = 25, 45
FULL_LOW, FULL_HIGH = -20, 85
BAND = (0.1, 10.0)
VROK_HIGH = 0.8
DELTA = 10e-3

PHASES = ("a", "b")
BLOCK_NAMES = ("vr", "vp", "vs", "na", "nb", "nc", "irs", "ira", "irb", "vrok", "amp1", "amp2",
               "ird1", "ird2", "vout")
CHAIN_NAMES = ("vout", "vr", "vp", "vs", "vrok", "dvdd")
LOOP_NAMES = ("loop_celsius", "drv", "lod", "inj")
FAILED_RUN = re.compile(r"^\s*(error|fatal)|simulation\(s\) aborted|timestep too small|"
                        r"no such (plot|vector)", re.I | re.M)
# ngspice's last resort for an operating point is a short transient whose last point it keeps.
# The ripple filter is far from settled there (VOUT 112 mV low at slow, -20 C), so a run that
# used it gives no figure.
TRANSIENT_OP = re.compile(r"transient op started", re.I)


# ---- decks and runs ----

def deck_body(path):
    """A bench deck without its banner: the lines from the first that is not a comment."""
    lines = open(path).read().splitlines()
    start = next(i for i, line in enumerate(lines) if line.strip() and not line.startswith("*"))
    return "\n".join(lines[start:]) + "\n"


def write_deck(folder, name, title, header, netlist, body, top=None):
    text = [f"* {title}", open(header).read(), f".include {netlist}"]
    if top:
        text.append(f".include {top}")
    text.append(body)
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write("\n".join(text))
    return path


def write_blocks_deck(folder, header, netlist):
    here = os.path.dirname(os.path.abspath(__file__))
    return write_deck(folder, "model_blocks.sp", "model: the blocks", header, netlist,
                      deck_body(os.path.join(here, "model_blocks.sp")))


def check_log(text, deck):
    """A run's log must be free of ngspice's errors and of transient operating points: a run with
    either gives no figure."""
    found = FAILED_RUN.search(text)
    if found:
        raise measure.MeasureError(f"{deck}: ngspice reports '{found.group(0).strip()}'")
    if TRANSIENT_OP.search(text):
        raise measure.MeasureError(f"{deck}: an operating point came from ngspice's transient "
                                   "fallback, not a settled operating point")


def simulate(folder, deck):
    """Run a deck, and stop it at the first transient operating point: check_log refuses such a
    run anyway, and the fallback went on for every point after it (30 minutes on the faulted
    copy at fast in the CI run of 2026-12-27 11:12, design notes integration 49)."""
    log = os.path.join(folder, os.path.splitext(os.path.basename(deck))[0] + ".log")
    with open(log, "w") as handle:
        process = subprocess.Popen(["ngspice", "-b", os.path.basename(deck)], cwd=folder,
                                   stdout=handle, stderr=subprocess.STDOUT)
        while True:
            try:
                status = process.wait(timeout=2)
                break
            except subprocess.TimeoutExpired:
                if TRANSIENT_OP.search(open(log, errors="replace").read()):
                    process.kill()
                    process.wait()
                    raise measure.MeasureError(f"{deck}: an operating point went to ngspice's "
                                               f"transient fallback; the run was stopped there; see {log}")
    if status != 0:
        raise measure.MeasureError(f"{deck}: ngspice exited with {status}; see {log}")
    check_log(open(log).read(), deck)


# ---- reading and checks ----

def phase_columns(names):
    return ["celsius"] + [f"{name}_{phase}" for name in names for phase in PHASES]


def wrong_states(data, vrok_high):
    """Every (phase, temperature, reason) where the core is not in its started state."""
    found = []
    for phase in PHASES:
        for t, level, ok in zip(data["celsius"], data[f"vr_{phase}"], data[f"vrok_{phase}"]):
            if not VR_MIN <= level <= VR_MAX:
                found.append((phase, t, f"VR {level:.4f} V outside {VR_MIN}..{VR_MAX} V"))
            if ok < vrok_high:
                found.append((phase, t, f"VROK {ok:.3f} V low"))
    return found


def check_started(data, vrok_high, what):
    wrong = wrong_states(data, vrok_high)
    for phase, t, reason in wrong:
        print(f"# {what}, phase {phase.upper()} at {t:g} C: {reason}")
    if wrong:
        raise measure.MeasureError(f"{what}: {len(wrong)} points in a wrong state")


def chopped(data, name):
    return 0.5 * (data[f"{name}_a"] + data[f"{name}_b"])


def block_points(blocks, loop):
    return BlockPoints(
        celsius=blocks["celsius"], vr=chopped(blocks, "vr"), vp=chopped(blocks, "vp"),
        vs=chopped(blocks, "vs"), na=chopped(blocks, "na"),
        nb=chopped(blocks, "nb"), nc=chopped(blocks, "nc"),
        i_rs=chopped(blocks, "irs"), i_ra=chopped(blocks, "ira"), i_rb=chopped(blocks, "irb"),
        amp=chopped(blocks, "amp1"), amp_raised=chopped(blocks, "amp2"),
        i_rd=chopped(blocks, "ird1"), i_rd_raised=chopped(blocks, "ird2"),
        filtered=chopped(blocks, "vout"), delta=DELTA, loop_celsius=loop["loop_celsius"],
        v_driver=loop["drv"], v_load=loop["lod"], i_injected=loop["inj"])


# ---- figures ----

def largest_error(celsius, model, chain):
    """(temperature, model - chain) where |model - chain| is largest."""
    difference = np.asarray(model, float) - np.asarray(chain, float)
    if len(difference) == 0 or len(difference) != len(celsius):
        raise measure.MeasureError("no points to compare, or unequal lengths")
    i = int(np.argmax(np.abs(difference)))
    return float(celsius[i]), float(difference[i])


def compare(model, chain):
    """The model's figures beside the chain's, at the chain's temperatures, as {name: value}."""
    celsius = chain["celsius"]
    for t in (FULL_LOW, FULL_HIGH, FIT_LOW, FIT_HIGH):
        if not np.any(np.abs(celsius - t) < 1e-6):
            raise measure.MeasureError(f"the chain has no point at {t} C")
    vout = chopped(chain, "vout")
    predicted = model.output(celsius)
    where, error = largest_error(celsius, predicted, vout)
    model_slope, model_dev = measure.linearity(celsius, predicted, FIT_LOW, FIT_HIGH)
    chain_slope, chain_dev = measure.linearity(celsius, vout, FIT_LOW, FIT_HIGH)
    fine = np.arange(FIT_LOW, FIT_HIGH + 0.5, 1.0)
    _, model_dev_fine = measure.linearity(fine, model.output(fine), FIT_LOW, FIT_HIGH)
    return {
        "err_max_mv": abs(error) * 1e3,
        "err_signed_mv": error * 1e3,
        "err_at_c": where,
        "model_slope_mv_per_c": model_slope * 1e3,
        "chain_slope_mv_per_c": chain_slope * 1e3,
        "model_dev_c": model_dev,
        "chain_dev_c": chain_dev,
        "model_dev_1c_c": model_dev_fine,
        "model_vout25_v": measure.value_at(celsius, predicted, 25.0),
        "chain_vout25_v": measure.value_at(celsius, vout, 25.0),
    }


def noise_figures(folder):
    """The model's noise over 0.1..10 Hz from each block's .noise, beside the chain's: both with
    the choppers held in phase A, so each keeps the amplifier's flicker noise."""
    spectra = {}
    for name in ("core", "amp", "filter", "chain"):
        data = measure.read_columns(os.path.join(folder, f"model_noise_{name}.txt"),
                                    ["frequency", "onoise_spectrum"])
        spectra[name] = (np.real(data["frequency"]), np.abs(data["onoise_spectrum"]))
    frequency = spectra["core"][0]
    for name, (f, _) in spectra.items():
        if len(f) != len(frequency) or np.any(np.abs(f / frequency - 1) > 1e-6):
            raise measure.MeasureError(f"the {name} noise is not at the core's frequencies")
    total = output_noise_density(spectra["core"][1], spectra["amp"][1], spectra["filter"][1])
    figures = {f"model_noise_{name}_uvrms": noise_rms(frequency, spectra[name][1], *BAND) * 1e6
               for name in ("core", "amp", "filter")}
    figures["model_noise_held_uvrms"] = noise_rms(frequency, total, *BAND) * 1e6
    figures["chain_noise_held_uvrms"] = noise_rms(frequency, spectra["chain"][1], *BAND) * 1e6
    return figures


def block_model(folder, vdd):
    """The model from the block figures in folder, the core checked at every point."""
    blocks = measure.read_columns(os.path.join(folder, "model_blocks.txt"), phase_columns(BLOCK_NAMES))
    loop = measure.read_columns(os.path.join(folder, "model_loop.txt"), LOOP_NAMES)
    check_started(blocks, VROK_HIGH * vdd, "blocks")
    try:
        return DappleModel(block_points(blocks, loop))
    except ModelError as error:
        raise measure.MeasureError(f"model: {error}") from None


def analyse(folder, vdd):
    """Every figure of the bench from the data in folder, as {name: value}, with the model."""
    model = block_model(folder, vdd)
    chain = measure.read_columns(os.path.join(folder, "model_chain.txt"), phase_columns(CHAIN_NAMES))
    chain_vrok = {"celsius": chain["celsius"]}
    for phase in PHASES:
        chain_vrok[f"vr_{phase}"] = chain[f"vr_{phase}"]
        chain_vrok[f"vrok_{phase}"] = chain[f"vrok_{phase}"] / chain[f"dvdd_{phase}"]
    check_started(chain_vrok, VROK_HIGH, "chain")
    try:
        figures = compare(model, chain)
        figures.update(noise_figures(folder))
    except ModelError as error:
        raise measure.MeasureError(f"model: {error}") from None
    return model, chain, figures


def report(model, chain, figures):
    print("# T(C)   model VOUT(V)  chain VOUT(V)  diff(mV)  model VS(V)  chain VS(V)")
    vout = chopped(chain, "vout")
    for t, measured, vs in zip(chain["celsius"], vout, chopped(chain, "vs")):
        nodes = model.node_voltages(float(t))
        print(f"# {t:5.1f}  {nodes[4]:.6f}       {measured:.6f}       {(nodes[4] - measured) * 1e3:+.4f}"
              f"   {nodes[2]:.6f}     {vs:.6f}")
    for name, value in model.parameters().items():
        print(f"model25_{name} = {value:.6g}")
    for name, value in figures.items():
        if name != "err_max_mv":
            print(f"{name} = {value:.6g}")
    print(f"err_max_mv = {figures['err_max_mv']:.5f}")


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not (folder and header and netlist and vdd):
        raise measure.MeasureError("runs under signoff: SIGNOFF_DIR, _HEADER, _NETLIST and _VDD must be set")
    here = os.path.dirname(os.path.abspath(__file__))
    top = os.path.join(here, "..", "top", "dapple_therm.spice")
    # The model is built from the blocks' figures alone, and only then compared with the chain.
    blocks = write_blocks_deck(folder, header, netlist)
    chain = write_deck(folder, "model_chain.sp", "model: the whole chain", header, netlist,
                       deck_body(os.path.join(here, "model_chain.sp")), top=os.path.abspath(top))
    simulate(folder, blocks)
    simulate(folder, chain)
    report(*analyse(folder, float(vdd)))


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        print(f"model.py: no figure: {error}", file=sys.stderr)
        sys.exit(1)
