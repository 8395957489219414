# ==============================================================================
# dapple_model.py: transfer and noise model of the analog chain
# ==============================================================================

import math
from dataclasses import dataclass

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import brentq

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15
REFERENCE_C = 25.0

Q1_UNITS = 8
Q2_UNITS = 64
TRIM_RANGE = (0.8, 1.25)


class ModelError(Exception):
    """The block figures can't give the model."""


def thermal_voltage(celsius):
    return BOLTZMANN * (np.asarray(celsius, float) + KELVIN) / CHARGE


# ---- equations ----
#   V0 = ((1 + G) (VP + Vos) - G VS) / (1 + 1/T),   VP = beta VR,   G = Rc / Rd
#   Is(T) exp(VS / (n VT)) = (VR - VS) / RS + (VP - VS) / Rd,   RS = R
# VR, beta and the junction come from the bandgap core, G, Rd, Vos and the loop gain T from the
# chopper amplifier, and the DC gain of the ripple filter from rcfilt.

def transfer(vp, vs, gain, loop_gain, vos=0.0):
    """The amplifier's output: ((1 + G)(VP + Vos) - G VS) / (1 + 1/T)."""
    return ((1 + gain) * (vp + vos) - gain * vs) / (1 + 1 / loop_gain)


def trimmed_reference(vr, vbe1, n_vt, trim):
    """VR with the core's PTAT current scaled by `trim` (R1 trimmed): Q1's junction follows the
    current, and R carries trim times its untrimmed drop."""
    return vbe1 + n_vt * math.log(trim) + trim * (vr - vbe1)


def sense_voltage(vr, vn, saturation, n_vt, rs, rd):
    """VS where the sense junction's current equals its feed from VR through RS plus Rd's
    current from the amplifier's input VN."""
    def excess(vs):
        return saturation * math.exp(vs / n_vt) - (vr - vs) / rs - (vn - vs) / rd

    low, high = 0.0, vr
    if excess(low) >= 0 or excess(high) <= 0:
        raise ModelError(f"no sense voltage between {low} and {high} V")
    return brentq(excess, low, high, xtol=1e-12, rtol=1e-12)


def emission_voltage(vbe1, vbe2, current1, current2):
    """n*VT from the core's two junctions: Q1 (Q1_UNITS units) and Q2 (Q2_UNITS units)."""
    density_ratio = (current1 / Q1_UNITS) / (current2 / Q2_UNITS)
    if np.any(density_ratio <= 1):
        raise ModelError("Q1 does not run at the higher current density")
    return (vbe1 - vbe2) / np.log(density_ratio)


def loop_gain_double(v_driver, v_load, i_injected):
    """Loop gain from a voltage and a current injection (Middlebrook): T = (Tv Ti - 1) /
    (Tv + Ti + 2), with Tv = -v_driver / v_load and Ti the current's share into the driver over
    its share into the load. i_injected is the current through the voltage source from the load
    side to the driver side, with 1 A injected into the driver side."""
    tv = -np.asarray(v_driver, float) / np.asarray(v_load, float)
    into_load = -np.asarray(i_injected, float)
    ti = (1 - into_load) / into_load
    return (tv * ti - 1) / (tv + ti + 2)


# ---- block figures ----

@dataclass
class BlockPoints:
    """Block figures at a set of temperatures, each an array over `celsius`."""
    celsius: np.ndarray

    # Core
    vr: np.ndarray
    vp: np.ndarray
    vs: np.ndarray              # with RS and QS only
    na: np.ndarray              # Q1's junction
    nc: np.ndarray              # Q2's junction
    i_rs: np.ndarray
    i_ra: np.ndarray            # Q1's leg
    i_rb: np.ndarray            # Q2's leg

    # Amplifier on copies of VP and VS
    amp: np.ndarray
    amp_raised: np.ndarray      # with VS + delta
    i_rd: np.ndarray            # from the VS input into Rd
    i_rd_raised: np.ndarray
    filtered: np.ndarray        # filter output from amp
    delta: float

    # Loop gain
    loop_celsius: np.ndarray
    v_driver: np.ndarray
    v_load: np.ndarray
    i_injected: np.ndarray


def polynomial(x, y, degree):
    return np.polynomial.Polynomial.fit(np.asarray(x, float), np.asarray(y, float), degree)


class DappleModel:
    """The chain's model, its parameters laws of temperature fitted to the block figures."""

    def __init__(self, points):
        celsius = np.asarray(points.celsius, float)
        if len(celsius) < 5 or np.any(np.diff(celsius) <= 0):
            raise ModelError("the block figures need five or more rising temperatures")
        if len(points.loop_celsius) < 2:
            raise ModelError("the loop gain needs two or more temperatures")
        self.celsius = celsius
        kelvin = celsius + KELVIN

        # ---- bandgap core ----
        self.vr = CubicSpline(celsius, points.vr)
        self.vbe1 = CubicSpline(celsius, points.na)
        self.beta = polynomial(celsius, points.vp / points.vr, 2)
        self.resistance = polynomial(celsius, (points.vr - points.na) / points.i_ra, 3)

        # ---- sense junction ----
        n_vt = emission_voltage(points.na, points.nc, points.i_ra, points.i_rb)
        self.emission = polynomial(celsius, n_vt / thermal_voltage(celsius), 2)
        log_saturation = np.log(points.i_rs) - points.vs / n_vt
        reference = REFERENCE_C + KELVIN
        basis = np.column_stack((np.ones_like(kelvin), np.log(kelvin / reference),
                                 1 / reference - 1 / kelvin))
        coefficients, *_ = np.linalg.lstsq(basis, log_saturation, rcond=None)
        self.log_saturation_25, self.xti_over_n, self.eg_over_nk = coefficients

        # ---- chopper amplifier and filter ----
        loop = loop_gain_double(points.v_driver, points.v_load, points.i_injected)
        if np.any(loop <= 1):
            raise ModelError("a loop gain at or below 1")
        self.log_loop_gain = polynomial(points.loop_celsius, np.log(loop),
                                        min(2, len(points.loop_celsius) - 1))
        rd = points.delta / (points.i_rd_raised - points.i_rd)
        if np.any(rd <= 0):
            raise ModelError("Rd is not positive")
        self.rd = polynomial(celsius, rd, 3)
        loop_here = np.exp(self.log_loop_gain(celsius))
        gain = (points.amp - points.amp_raised) / points.delta * (1 + 1 / loop_here)
        self.gain = polynomial(celsius, gain, 1)
        vos = (points.amp * (1 + 1 / loop_here) - (1 + gain) * points.vp + gain * points.vs) / (1 + gain)
        self.vos = CubicSpline(celsius, vos)
        self.filter_gain = polynomial(celsius, points.filtered / points.amp, 1)

    # ---- laws of temperature ----

    def saturation(self, celsius):
        """Is(T) of the whole sense junction, as n*VT sees it."""
        kelvin = celsius + KELVIN
        reference = REFERENCE_C + KELVIN
        return math.exp(self.log_saturation_25 + self.xti_over_n * math.log(kelvin / reference)
                        + self.eg_over_nk * (1 / reference - 1 / kelvin))

    def loop_gain(self, celsius):
        return float(np.exp(self.log_loop_gain(celsius)))

    def inside(self, celsius):
        return self.celsius[0] - 1e-9 <= celsius <= self.celsius[-1] + 1e-9

    # ---- the chain ----

    def node_voltages(self, celsius, trim=1.0):
        """(VR, VP, VS, VAMP, VOUT) at one temperature, with the PTAT term trimmed by `trim`."""
        if not self.inside(celsius):
            raise ModelError(f"{celsius} C lies outside the block figures' {self.celsius[0]}..{self.celsius[-1]} C")
        n_vt = float(self.emission(celsius)) * float(thermal_voltage(celsius))
        vr = trimmed_reference(float(self.vr(celsius)), float(self.vbe1(celsius)), n_vt, trim)
        vp = float(self.beta(celsius)) * vr
        vs = sense_voltage(vr, vp, self.saturation(celsius), n_vt,
                           float(self.resistance(celsius)), float(self.rd(celsius)))
        vamp = transfer(vp, vs, float(self.gain(celsius)), self.loop_gain(celsius),
                        float(self.vos(celsius)))
        return vr, vp, vs, vamp, vamp * float(self.filter_gain(celsius))

    def output(self, celsius, trim=1.0):
        """VOUT at each temperature of `celsius`."""
        return np.array([self.node_voltages(float(t), trim)[4] for t in np.atleast_1d(celsius)])

    def calibrate(self, celsius, target):
        """The PTAT trim that puts VOUT at `target` at one temperature."""
        def miss(trim):
            return self.node_voltages(celsius, trim)[4] - target

        if miss(TRIM_RANGE[0]) * miss(TRIM_RANGE[1]) > 0:
            raise ModelError(f"no trim within {TRIM_RANGE} puts VOUT at {target} V at {celsius} C")
        return brentq(miss, *TRIM_RANGE, xtol=1e-12)

    def parameters(self, celsius=REFERENCE_C):
        """The model's parameters at one temperature, by name."""
        return {
            "vr_v": float(self.vr(celsius)),
            "beta": float(self.beta(celsius)),
            "n": float(self.emission(celsius)),
            "eg_ev": float(self.eg_over_nk * BOLTZMANN / CHARGE * self.emission(celsius)),
            "rs_kohm": float(self.resistance(celsius)) / 1e3,
            "rd_kohm": float(self.rd(celsius)) / 1e3,
            "g": float(self.gain(celsius)),
            "loop_gain_db": 20 * math.log10(self.loop_gain(celsius)),
            "vos_uv": float(self.vos(celsius)) * 1e6,
        }


# ---- noise ----

def output_noise_density(core_density, amplifier_density, filter_density):
    """Output noise density (V/sqrt(Hz)) from each block's own: the core's as (1 + G) VP - G VS,
    the amplifier's at its output with quiet inputs, the filter's with a quiet input. The blocks'
    devices are independent, so the densities add in power."""
    return np.sqrt(np.asarray(core_density) ** 2 + np.asarray(amplifier_density) ** 2
                   + np.asarray(filter_density) ** 2)


def noise_rms(frequency, density, low, high):
    """rms over low..high of a density given at rising frequencies (trapezoids in power)."""
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise ModelError("the frequencies must rise, two or more")
    if frequency[0] > low * (1 + 1e-6) or frequency[-1] < high * (1 - 1e-6):
        raise ModelError(f"the densities do not cover {low}..{high} Hz")
    inside = (frequency > low) & (frequency < high)
    f = np.concatenate(([low], frequency[inside], [high]))
    power = np.interp(f, frequency, density ** 2)
    return float(math.sqrt(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(f))))
