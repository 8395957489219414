"""Post script of the noise bench: output noise over 0.1..10 Hz, an estimate from .noise.

Reads noise_spectra.raw (ngspice's noise1 plot as an ASCII rawfile: onoise_spectrum and each
device's output noise density and its components, V/sqrt(Hz)) from $SIGNOFF_DIR. ngspice has no
periodic noise analysis, so the chopped chain's noise is estimated from the held-phase .noise by
the stated method of the noise budget: the devices between the input chopper and the output or
mirror choppers (the input pair, the folding sinks and the load mirror) have their flicker noise
moved to the chopping frequency, where the filter takes it, and count with their white density
times pi^2/8 for the folded harmonics (the true factor is nearer 1). Every other device counts as
.noise gives it.

Prints vn_uvrms (the estimate over 0.1..10 Hz, the row's figure), vn_held_uvrms (the held-phase
total, flicker of every device kept), each block's share of the estimate, vn_reading_uvrms (the
estimate over 10 Hz..100 kHz, what a single reading sees), the five largest devices as comments,
and rhigh_flicker_uvrms, the rms of the kit rhigh resistors' 1/f components, which must not be
zero (else the models make no resistor flicker noise and the estimate would miss it). A missing
or garbled file, a chopped device missing from the run, or device densities that do not add up to
the total print no figure."""

import math
import os

import numpy as np

import measure

BLOCKS = {"xbg": "bgr", "xamp": "chopamp", "xflt": "rcfilt", "xsu": "startup", "xck": "chop_clk"}
CHOPPED = ("xmp1", "xmp2", "xmn1", "xmn2", "xmpm1", "xmpm2")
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


def is_chopped(device):
    """True for the chopper amplifier's devices inside its choppers (n.xdut.xamp.xmp1.n...)."""
    parts = device.lower().split(".")
    return any(a == "xamp" and b in CHOPPED for a, b in zip(parts, parts[1:]))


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


def estimate(totals, flicker):
    """{device: estimated density}: a chopped device's white part times sqrt(pi^2/8), others as given."""
    found = {}
    for device, density in totals.items():
        if is_chopped(device):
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
    chopped = sorted(device for device in totals if is_chopped(device))
    if len(chopped) != len(CHOPPED):
        raise measure.MeasureError(f"{len(chopped)} of the {len(CHOPPED)} chopped devices are in the run: {chopped}")

    held = measure.noise_rms(freq, vectors["onoise_spectrum"], *BAND)
    summed = math.sqrt(sum(measure.noise_rms(freq, density, *BAND) ** 2 for density in totals.values()))
    if abs(summed / held - 1) > ADDS_UP:
        raise measure.MeasureError(f"the devices add up to {summed * 1e6:.3f} uV rms, the total is {held * 1e6:.3f}")

    flicker = flicker_power(pairs, totals)
    by_device = estimate(totals, flicker)
    share = {name: measure.noise_rms(freq, density, *BAND) for name, density in by_device.items()}
    reading = math.sqrt(sum(measure.noise_rms(freq, density, *READING) ** 2 for density in by_device.values()))
    rhigh_flicker = math.sqrt(sum(measure.noise_rms(freq, density, *BAND) ** 2 for name, density in pairs
                                  if name.startswith("onoise_") and name.endswith("_body 1/f noise")))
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
