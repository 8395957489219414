# ==============================================================================
# noise.py: 0.1 to 10 Hz output noise estimate from .noise
# ==============================================================================

import math
import os

import numpy as np

import measure

BLOCKS = {"xbg": "bgr", "xamp": "chopamp", "xflt": "rcfilt", "xsu": "startup", "xck": "chop_clk"}
# The chopped devices' flicker noise is moved to the chopping frequency, where the filter takes
# it. Their white density counts times pi^2/8 for the folded harmonics, although the true factor
# is nearer 1.
FOLDED = math.pi ** 2 / 8
FLICKER = ("_flicker", "_body 1/f noise", "_1overf", "_1overfbe", "_1overfbep")
BAND = (0.1, 10.0)
READING = (10.0, 100e3)
ADDS_UP = 0.01


def block_of(device):
    """The block a device belongs to, from its instance path (n.xdut.xbg.xm1.n... -> bgr)."""
    for part in device.lower().split("."):
        if part in BLOCKS:
            return BLOCKS[part]
    return "other"


def subckt_instances(text, name):
    """{instance: (terminals, model)} of the MOS instances of subcircuit `name` in a SPICE text,
    continuation lines joined, names in lower case."""
    lines, body, found = [], None, {}
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        words = line.lower().split()
        if not words:
            continue
        if words[0] == ".subckt" and len(words) > 1 and words[1] == name:
            body = True
        elif words[0] == ".ends" and body:
            break
        elif body and words[0].startswith("x") and len(words) >= 6 and words[5] in ("sg13_hv_pmos", "sg13_hv_nmos"):
            found[words[0]] = (words[1:5], words[5])
    if body is None:
        raise measure.MeasureError(f"no subcircuit {name} in the netlist")
    return found


def chopped_instances(text):
    """The chopamp instances inside its choppers (input pair, folding sinks, load mirror).

    They are found by connection, not by name, because an extracted netlist names its devices
    anew."""
    groups = {("pair", "g1", "tail", "f1"): [], ("pair", "g2", "tail", "f2"): [],
              ("sink", "ib", "vss", "f1"): [], ("sink", "ib", "vss", "f2"): [],
              ("mirror", "d1", "avdd", "m1"): [], ("mirror", "d1", "avdd", "m2"): []}
    for instance, ((drain, gate, source, _), _model) in subckt_instances(text, "chopamp").items():
        for key in groups:
            _, want_gate, rail, node = key
            if gate == want_gate and {drain, source} == {rail, node}:
                groups[key].append(instance)
    for group in ("pair", "sink", "mirror"):
        sides = [len(found) for key, found in groups.items() if key[0] == group]
        if min(sides) == 0 or sides[0] != sides[1]:
            raise measure.MeasureError(f"chopamp's {group} is not found on both sides: {sides} devices")
    return {instance for found in groups.values() for instance in found}


def is_chopped(device, instances):
    """True for a device of chopamp inside its choppers (n.xdut.xamp.INSTANCE.n...)."""
    parts = device.lower().split(".")
    return any(a == "xamp" and b in instances for a, b in zip(parts, parts[1:]))


def devices(vectors):
    """{device: density} of the device-level vectors onoise_DEVICE: those of which no other
    vector is a component (a component is named onoise_DEVICE_something)."""
    names = [name[len("onoise_"):] for name in vectors if name.startswith("onoise_") and name != "onoise_spectrum"]
    found = {}
    for name in names:
        if not any(name != other and name.startswith(other + "_") for other in names):
            found[name] = vectors["onoise_" + name]
    if not found:
        raise measure.MeasureError("no device noise vectors")
    return found


def flicker_power(pairs, totals):
    """{device: summed square of its 1/f components}, repeated component names each counted."""
    power = {device: 0.0 for device in totals}
    for name, density in pairs:
        if not name.startswith("onoise_") or not name.endswith(FLICKER):
            continue
        name = name[len("onoise_"):]
        owner = [device for device in totals if name.startswith(device + "_")]
        if owner:
            power[max(owner, key=len)] = power[max(owner, key=len)] + density ** 2
    return power


def estimate(totals, flicker, chopped):
    """{device: estimated density}: a chopped device's white part times sqrt(pi^2/8), others as given."""
    found = {}
    for device, density in totals.items():
        if device in chopped:
            white = np.sqrt(np.clip(density ** 2 - flicker[device], 0.0, None))
            found[device] = white * math.sqrt(FOLDED)
        else:
            found[device] = density
    return found


def main(folder):
    pairs = measure.read_raw_ascii(os.path.join(folder, "noise_spectra.raw"))
    vectors = dict(pairs)
    for name in ("frequency", "onoise_spectrum"):
        if name not in vectors:
            raise measure.MeasureError(f"noise_spectra.raw has no {name}")
    freq = vectors["frequency"]
    totals = devices(vectors)
    try:
        netlist = open(os.path.join(folder, "cells.spice")).read()
    except OSError as error:
        raise measure.MeasureError(f"can't read the cells: {error}") from None
    instances = chopped_instances(netlist)
    chopped = {device for device in totals if is_chopped(device, instances)}
    if len(chopped) != len(instances):
        raise measure.MeasureError(f"{len(chopped)} of the {len(instances)} chopped devices are in the run")

    held = measure.noise_rms(freq, vectors["onoise_spectrum"], *BAND)
    summed = math.sqrt(sum(measure.noise_rms(freq, density, *BAND) ** 2 for density in totals.values()))
    if abs(summed / held - 1) > ADDS_UP:
        raise measure.MeasureError(f"the devices add up to {summed * 1e6:.3f} uV rms, the total is {held * 1e6:.3f}")

    flicker = flicker_power(pairs, totals)
    by_device = estimate(totals, flicker, chopped)
    share = {name: measure.noise_rms(freq, density, *BAND) for name, density in by_device.items()}
    reading = math.sqrt(sum(measure.noise_rms(freq, density, *READING) ** 2 for density in by_device.values()))
    rhigh_flicker = math.sqrt(sum(measure.noise_rms(freq, density, *BAND) ** 2 for name, density in pairs
                                  if name.startswith("onoise_") and name.endswith("_body 1/f noise")))
    # A zero here means the models make no resistor flicker noise and the estimate would miss it.
    if rhigh_flicker <= 0:
        raise measure.MeasureError("the rhigh resistors make no 1/f noise in this run")

    groups = {}
    for name, value in share.items():
        groups[block_of(name)] = groups.get(block_of(name), 0.0) + value ** 2
    for name, value in sorted(share.items(), key=lambda item: -item[1])[:5]:
        print(f"# {value * 1e6:8.3f} uV rms  {name}")
    for block, power in sorted(groups.items()):
        print(f"vn_{block}_uvrms = {math.sqrt(power) * 1e6:.4f}")
    print(f"rhigh_flicker_uvrms = {rhigh_flicker * 1e6:.4f}")
    print(f"vn_held_uvrms = {held * 1e6:.4f}")
    print(f"vn_reading_uvrms = {reading * 1e6:.4f}")
    print(f"vn_uvrms = {math.sqrt(sum(value ** 2 for value in share.values())) * 1e6:.4f}")


if __name__ == "__main__":
    measure.run_post("noise.py", main)
