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
# Temperature scales (degrees) tried for the core amplifier's headroom term
HEADROOM_SCALES = np.geomspace(1.0, 40.0, 200)


class ModelError(Exception):
    """The block figures can't give the model."""


def thermal_voltage(celsius):
    return BOLTZMANN * (np.asarray(celsius, float) + KELVIN) / CHARGE


# ---- equations ----
#   V0 = ((1 + G) (VP + Vos) - G VS) / (1 + 1/T),   VP = beta VR,   G = Rc / Rd
#   VR = Vbe1 + RA IA,   RB IB = RA IA + Vc,   R1 IB = Vbe1 - Vbe2 - Vc
#   Vbe = n VT ln(I / (N Is)),   ln Is = ln Is25 + (XTI/n) ln(T/T25) + Eg/(n k) (1/T25 - 1/T)
#   Is(T) exp(VS / (n VT)) = (VR - VS) / RS + (VP - VS) / Rd,   RS = RA
# Vc = NA - NB is the core amplifier's input error. The core's resistors, junctions and
# amplifier come from the bandgap core, G, Rd, Vos and the loop gain T from the chopper
# amplifier, and the DC gain of the ripple filter from rcfilt.

def transfer(vp, vs, gain, loop_gain, vos=0.0):
    """The amplifier's output: ((1 + G)(VP + Vos) - G VS) / (1 + 1/T)."""
    return ((1 + gain) * (vp + vos) - gain * vs) / (1 + 1 / loop_gain)


def saturation_basis(celsius):
    kelvin = np.asarray(celsius, float) + KELVIN
    reference = REFERENCE_C + KELVIN
    return np.column_stack((np.ones_like(kelvin), np.log(kelvin / reference),
                            1 / reference - 1 / kelvin))


def fit_saturation(celsius, current, vbe, n_vt):
    """(ln Is25, XTI/n, Eg/(n k)) of a junction that carries `current` at `vbe`."""
    log_saturation = np.log(np.asarray(current, float)) - np.asarray(vbe, float) / np.asarray(n_vt, float)
    coefficients, *_ = np.linalg.lstsq(saturation_basis(celsius), log_saturation, rcond=None)
    return coefficients


def log_saturation(coefficients, celsius):
    return float(saturation_basis([celsius])[0] @ coefficients)


def junction_voltage(current, units, log_is, n_vt):
    """Vbe of `units` parallel unit junctions, each with ln Is = log_is, carrying `current`."""
    return n_vt * (math.log(current / units) - log_is)


def core_currents(n_vt, ra, rb, r1, offset):
    """(IA, IB) of the core's two legs, Q1's and Q2's, where the loop holds NA - NB = offset."""
    def excess(ia):
        ib = (ra * ia + offset) / rb
        return r1 * ib - n_vt * math.log((ia / Q1_UNITS) / (ib / Q2_UNITS)) + offset

    # Without an offset the legs carry n VT ln(8 RB/RA) over R1, scaled by RB/RA.
    guess = n_vt * math.log(Q2_UNITS / Q1_UNITS * rb / ra) * rb / (ra * r1)
    low, high = guess / 4, guess * 4
    if excess(low) >= 0 or excess(high) <= 0:
        raise ModelError(f"no core current between {low:.3g} and {high:.3g} A")
    ia = brentq(excess, low, high, xtol=1e-18, rtol=1e-13)
    return ia, (ra * ia + offset) / rb


def reference_voltage(log_is, n_vt, ra, rb, r1, offset):
    """VR from the core's loop: Q1's junction at IA plus RA's drop."""
    ia, _ = core_currents(n_vt, ra, rb, r1, offset)
    return junction_voltage(ia, Q1_UNITS, log_is, n_vt) + ra * ia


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


class OffsetLaw:
    """The core amplifier's input error: a quadratic drift plus a headroom term that grows as
    exp((T - T_hot) / scale) towards the hot end, where the input pair nears triode at the fast
    corner. The scale is the best of HEADROOM_SCALES, the rest a linear fit."""

    def __init__(self, celsius, offset):
        celsius, offset = np.asarray(celsius, float), np.asarray(offset, float)
        self.hot = celsius[-1]
        best = None
        for scale in HEADROOM_SCALES:
            coefficients, *_ = np.linalg.lstsq(self.basis(celsius, scale), offset, rcond=None)
            residual = self.basis(celsius, scale) @ coefficients - offset
            if best is None or residual @ residual < best[0]:
                best = (residual @ residual, scale, coefficients)
        _, self.scale, self.coefficients = best

    def basis(self, celsius, scale):
        celsius = np.atleast_1d(np.asarray(celsius, float))
        return np.column_stack((np.ones_like(celsius), celsius, celsius ** 2,
                                np.exp((celsius - self.hot) / scale)))

    def __call__(self, celsius):
        return float(self.basis(celsius, self.scale)[0] @ self.coefficients)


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
    nb: np.ndarray              # top of R1, the amplifier's other input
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
        if len(celsius) < 6 or np.any(np.diff(celsius) <= 0):
            raise ModelError("the block figures need six or more rising temperatures")
        if len(points.loop_celsius) < 2:
            raise ModelError("the loop gain needs two or more temperatures")
        self.celsius = celsius

        # ---- bandgap core ----
        # Each resistor follows rhigh's quadratic law, and both junctions share one unit law.
        n_vt = emission_voltage(points.na, points.nc, points.i_ra, points.i_rb)
        self.emission = polynomial(celsius, n_vt / thermal_voltage(celsius), 2)
        n_vt = self.emission(celsius) * thermal_voltage(celsius)
        self.ra = polynomial(celsius, (points.vr - points.na) / points.i_ra, 2)
        self.rb = polynomial(celsius, (points.vr - points.nb) / points.i_rb, 2)
        self.r1 = polynomial(celsius, (points.nb - points.nc) / points.i_rb, 2)
        self.core_offset = OffsetLaw(celsius, points.na - points.nb)
        self.core_saturation = fit_saturation(celsius, points.i_ra / Q1_UNITS, points.na, n_vt)
        self.beta = polynomial(celsius, points.vp / points.vr, 2)

        # ---- sense junction ----
        # RS is taken as drawn, equal to R, so that a miswired feed shows as a disagreement.
        self.sense_saturation = fit_saturation(celsius, points.i_rs, points.vs, n_vt)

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
        # The residual stays per temperature. Under mismatch G comes from two copies with their
        # own offsets, and only the copy's own residual at each point puts its transfer back.
        self.vos = CubicSpline(celsius, vos)
        self.filter_gain = polynomial(celsius, points.filtered / points.amp, 1)

    # ---- laws of temperature ----

    def loop_gain(self, celsius):
        return float(np.exp(self.log_loop_gain(celsius)))

    def n_vt(self, celsius):
        return float(self.emission(celsius)) * float(thermal_voltage(celsius))

    def inside(self, celsius):
        return self.celsius[0] - 1e-9 <= celsius <= self.celsius[-1] + 1e-9

    def reference(self, celsius, trim=1.0):
        """VR from the core's loop, with the PTAT current scaled by `trim` (R1 over trim)."""
        return reference_voltage(log_saturation(self.core_saturation, celsius), self.n_vt(celsius),
                                 float(self.ra(celsius)), float(self.rb(celsius)),
                                 float(self.r1(celsius)) / trim, self.core_offset(celsius))

    # ---- the chain ----

    def node_voltages(self, celsius, trim=1.0):
        """(VR, VP, VS, VAMP, VOUT) at one temperature, with the PTAT term trimmed by `trim`."""
        if not self.inside(celsius):
            raise ModelError(f"{celsius} C lies outside the block figures' {self.celsius[0]}..{self.celsius[-1]} C")
        n_vt = self.n_vt(celsius)
        vr = self.reference(celsius, trim)
        vp = float(self.beta(celsius)) * vr
        vs = sense_voltage(vr, vp, math.exp(log_saturation(self.sense_saturation, celsius)), n_vt,
                           float(self.ra(celsius)), float(self.rd(celsius)))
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
            "vr_v": self.reference(celsius),
            "beta": float(self.beta(celsius)),
            "n": float(self.emission(celsius)),
            "eg_ev": float(self.core_saturation[2] * BOLTZMANN / CHARGE * self.emission(celsius)),
            "r_kohm": float(self.ra(celsius)) / 1e3,
            "r_over_r1": float(self.ra(celsius) / self.r1(celsius)),
            "core_offset_uv": self.core_offset(celsius) * 1e6,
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
