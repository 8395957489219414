"""Post script of the noise bench: output noise over 0.1..10 Hz, an estimate from .noise.

Reads noise_spectra.raw (ngspice's noise1 plot as an ASCII rawfile: onoise_spectrum and each
device's output noise density and its components, V/sqrt(Hz)) from $SIGNOFF_DIR. Prints
vn_uvrms (the integral of onoise_spectrum squared over 0.1..10 Hz, square-rooted); the rms of
each block's devices; the five largest devices as comments; and rhigh_flicker_uvrms, the rms of
the kit rhigh resistors' 1/f components, which must not be zero (else the models make no
resistor flicker noise and the estimate would miss it). A missing or garbled file prints no figure."""

import math
import os

import measure

BLOCKS = {"xbg": "bgr", "xamp": "chopamp", "xflt": "rcfilt", "xsu": "startup", "xck": "chop_clk"}
BAND = (0.1, 10.0)


def block_of(device):
    """The block a device belongs to, from its instance path (n.xdut.xbg.xm1.n... -> bgr)."""
    for part in device.lower().split("."):
        if part in BLOCKS:
            return BLOCKS[part]
    return "other"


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


def main(folder):
    vectors = measure.read_raw_ascii(os.path.join(folder, "noise_spectra.raw"))
    for name in ("frequency", "onoise_spectrum"):
        if name not in vectors:
            raise measure.MeasureError(f"noise_spectra.raw has no {name}")
    freq = vectors["frequency"]
    vn = measure.noise_rms(freq, vectors["onoise_spectrum"], *BAND)
    by_device = {name: measure.noise_rms(freq, density, *BAND) for name, density in devices(vectors).items()}
    flicker = [measure.noise_rms(freq, density, *BAND) for name, density in vectors.items()
               if name.startswith("onoise_") and name.endswith("_body 1/f noise")]
    rhigh_flicker = math.sqrt(sum(value ** 2 for value in flicker))
    if rhigh_flicker <= 0:
        raise measure.MeasureError("the rhigh resistors make no 1/f noise in this run")
    groups = {}
    for name, value in by_device.items():
        groups[block_of(name)] = groups.get(block_of(name), 0.0) + value ** 2
    for name, value in sorted(by_device.items(), key=lambda item: -item[1])[:5]:
        print(f"# {value * 1e6:8.3f} uV rms  {name}")
    for block, power in sorted(groups.items()):
        print(f"vn_{block}_uvrms = {math.sqrt(power) * 1e6:.4f}")
    print(f"rhigh_flicker_uvrms = {rhigh_flicker * 1e6:.4f}")
    print(f"vn_uvrms = {vn * 1e6:.4f}")


if __name__ == "__main__":
    measure.run_post("noise.py", main)
