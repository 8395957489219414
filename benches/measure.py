# ==============================================================================
# measure.py: measurements on the benches' written data
# ==============================================================================

import math
import os
import sys

import numpy as np


class MeasureError(Exception):
    """The data can't give this figure."""


def read_columns(path, names):
    """{name: array} from a file that ngspice's wrdata wrote with wr_singlescale and wr_vecnames.

    A complex vector (from .ac or .noise) takes two columns under one name, real then imaginary,
    and is returned complex."""
    try:
        with open(path) as handle:
            header = [name.lower() for name in handle.readline().split()]
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error}") from None
    if not header or not rows:
        raise MeasureError(f"{path} holds no data")
    if any(len(row) != len(header) for row in rows):
        raise MeasureError(f"{path}: a row whose length is not the header's {len(header)}")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise MeasureError(f"{path}: a value that is not a number") from None
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value that is not finite")
    columns, index = {header[0]: data[:, 0]}, 1
    while index < len(header):
        name = header[index]
        if index + 1 < len(header) and header[index + 1] == name:
            columns[name] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            columns[name] = data[:, index]
            index += 1
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise MeasureError(f"{path} has no column {', '.join(missing)} (it has {', '.join(columns)})")
    return {name: columns[name.lower()] for name in names}


def best_line(x, y, lo, hi):
    """Least-squares line of y against x over lo <= x <= hi.

    Returns (slope, intercept, worst), where worst is the deviation of largest size from the
    line, with its sign, in units of y."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    inside = (x >= lo - 1e-9) & (x <= hi + 1e-9)
    if inside.sum() < 3:
        raise MeasureError(f"fewer than three points between {lo} and {hi}")
    if x[inside].max() - x[inside].min() < 0.5 * (hi - lo):
        raise MeasureError(f"the points cover less than half of {lo}..{hi}")
    slope, intercept = np.polyfit(x[inside], y[inside], 1)
    residual = y[inside] - (slope * x[inside] + intercept)
    worst = residual[np.argmax(np.abs(residual))]
    return float(slope), float(intercept), float(worst)


def linearity(temp, vout, lo, hi):
    """Slope in V/°C and the largest deviation from the best line over lo..hi, in °C (unsigned)."""
    slope, _, worst = best_line(temp, vout, lo, hi)
    if abs(slope) * (hi - lo) < 1e-6:
        raise MeasureError("the output does not move with temperature")
    return slope, abs(worst / slope)


def value_at(x, y, x0):
    """y at x0, interpolated linearly; x0 must lie inside the data."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    if not (x.min() - 1e-9 <= x0 <= x.max() + 1e-9):
        raise MeasureError(f"{x0} lies outside {x.min()}..{x.max()}")
    order = np.argsort(x)
    return float(np.interp(x0, x[order], y[order]))


def intercept_at(x, y, x0=0.0):
    """The straight line through the points (x, y), evaluated at x0: two or more points, whose x
    differ."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    if len(x) < 2 or len(x) != len(y):
        raise MeasureError("an intercept needs two or more points")
    if np.ptp(x) == 0:
        raise MeasureError("the points lie at one x: no line through them")
    slope, intercept = np.polyfit(x, y, 1)
    return float(slope * x0 + intercept)


def window_mean(t, v, start, stop):
    """Time average of v over start..stop (trapezoids), which must lie inside the data."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    if stop <= start:
        raise MeasureError(f"an empty window {start}..{stop}")
    if start < t[0] - 1e-15 or stop > t[-1] + 1e-15:
        raise MeasureError(f"the window {start}..{stop} reaches outside the data {t[0]}..{t[-1]}")
    inner = (t > start) & (t < stop)
    tt = np.concatenate(([start], t[inner], [stop]))
    vv = np.concatenate(([np.interp(start, t, v)], v[inner], [np.interp(stop, t, v)]))
    return float(np.sum(0.5 * (vv[1:] + vv[:-1]) * np.diff(tt)) / (stop - start))


def periods_mean(t, v, stop, period, count):
    """Mean of v over the last `count` whole periods ending at stop."""
    if count < 1:
        raise MeasureError("no whole period asked for")
    return window_mean(t, v, stop - count * period, stop)


def settle_time(t, v, final, tol, start):
    """Time after start at which v last lay farther than tol from final: the settling time,
    counted from start. Zero if it never left the band after start; an error if it is outside
    the band at the end of the data."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    after = t >= start
    if not after.any():
        raise MeasureError(f"no data after {start}")
    outside = np.abs(v - final) > tol
    if outside[-1]:
        raise MeasureError("the signal is outside the band at the end of the data")
    index = np.nonzero(outside & after)[0]
    if len(index) == 0:
        return 0.0
    last = index[-1]
    # Interpolate where the signal enters the band between the last sample outside and the next.
    t0, t1, e0, e1 = t[last], t[last + 1], abs(v[last] - final), abs(v[last + 1] - final)
    crossing = t0 + (t1 - t0) * (e0 - tol) / (e0 - e1) if e0 != e1 else t1
    return float(crossing - start)


def first_crossing(t, v, level, rising=True, start=None):
    """Time of the first crossing of level (rising or falling), after start if given."""
    found = crossings(t, v, level, rising, t[0] if start is None else start, t[-1])
    if not found:
        raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level}")
    return found[0]


def crossings(t, v, level, rising, start, stop):
    """Times of every crossing of level in one direction between start and stop, interpolated."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    before, now = v[:-1], v[1:]
    hit = (before < level) & (now >= level) if rising else (before > level) & (now <= level)
    index = np.nonzero(hit)[0]
    times = t[index] + (t[index + 1] - t[index]) * (level - before[index]) / (now[index] - before[index])
    return [float(x) for x in times if start <= x <= stop]


def high_time(t, v, level, start, stop):
    """Time that v spends above level between start and stop, its crossings interpolated."""
    if stop <= start or start < t[0] or stop > t[-1]:
        raise MeasureError(f"the window {start}..{stop} is not inside the data")
    edges = sorted([(x, True) for x in crossings(t, v, level, True, start, stop)]
                   + [(x, False) for x in crossings(t, v, level, False, start, stop)])
    high, since, total = value_at(t, v, start) > level, start, 0.0
    for when, rising in edges:
        if high and not rising:
            total += when - since
        since, high = when, rising
    if high:
        total += stop - since
    return total


def noise_rms(freq, density, lo, hi):
    """rms of a noise whose spectral density (V/sqrt(Hz)) is given at the frequencies freq,
    integrated from lo to hi: sqrt of the integral of density squared, trapezoids in f."""
    freq, density = np.asarray(freq, float), np.asarray(density, float)
    if len(freq) < 2 or np.any(np.diff(freq) <= 0):
        raise MeasureError("the frequencies must rise, two or more")
    if freq[0] > lo * (1 + 1e-6) or freq[-1] < hi * (1 - 1e-6):
        raise MeasureError(f"the data {freq[0]}..{freq[-1]} Hz does not cover {lo}..{hi} Hz")
    if np.any(density < 0):
        raise MeasureError("a negative noise density")
    inside = (freq > lo) & (freq < hi)
    f = np.concatenate(([lo], freq[inside], [hi]))
    power = np.interp(f, freq, density ** 2)
    return float(math.sqrt(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(f))))


def tian_loop_gain(v_driver, v_load, i_driver, i_load):
    """Complex loop gain T from Middlebrook's double injection at one break, in Tian's set-up.

    The voltages come from the voltage injection and the currents from the current injection,
    each on the driver and the load side of the break. The series source's + terminal must be on
    the load side, because the signs assume it. T > 0 at low frequency is then negative feedback."""
    vd, vl = np.asarray(v_driver, complex), np.asarray(v_load, complex)
    idr, il = np.asarray(i_driver, complex), np.asarray(i_load, complex)
    if not (len(vd) == len(vl) == len(idr) == len(il)) or len(vd) == 0:
        raise MeasureError("the two injections' data differ in length, or are empty")
    if np.any(vl == 0) or np.any(il == 0):
        raise MeasureError("no signal on the load side of the break")
    tv = -vd / vl
    ti = idr / il
    denominator = tv + ti + 2
    if np.any(denominator == 0):
        raise MeasureError("a singular double injection")
    return (tv * ti - 1) / denominator


def phase_margin(freq, loop):
    """Unity-gain frequency (Hz), phase margin (degrees) and low-frequency gain (dB) of `loop`.

    T > 0 at low frequency is taken as negative feedback, so PM = 180 + phase(T) where |T| = 1."""
    freq, loop = np.asarray(freq, float), np.asarray(loop, complex)
    if len(freq) < 3 or np.any(np.diff(freq) <= 0):
        raise MeasureError("the frequencies must rise, three or more")
    magnitude = np.abs(loop)
    if magnitude[0] <= 1:
        raise MeasureError("the loop gain is below 1 at the lowest frequency")
    if np.real(loop[0]) <= 0:
        raise MeasureError("the loop is positive feedback at the lowest frequency")
    below = np.nonzero(magnitude <= 1)[0]
    if len(below) == 0:
        raise MeasureError("the loop gain never falls to 1")
    i = below[0]
    # Interpolate in log frequency and log magnitude.
    l0, l1 = math.log(magnitude[i - 1]), math.log(magnitude[i])
    share = l0 / (l0 - l1) if l0 != l1 else 1.0
    f_unity = math.exp(math.log(freq[i - 1]) + share * (math.log(freq[i]) - math.log(freq[i - 1])))
    phase = np.unwrap(np.angle(loop))
    phase = phase - 2 * math.pi * round(phase[0] / (2 * math.pi))
    phase_unity = phase[i - 1] + share * (phase[i] - phase[i - 1])
    return f_unity, 180.0 + math.degrees(phase_unity), 20 * math.log10(magnitude[0])


SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def parse_number(word):
    """A number as ngspice writes it or as a deck gives it: 1.5e-3, 300u, 2meg. ValueError if not."""
    text = word.strip().lower()
    for suffix in sorted(SCALES, key=len, reverse=True):
        if text.endswith(suffix):
            head = text[: -len(suffix)]
            try:
                return float(head) * SCALES[suffix]
            except ValueError:
                break
    value = float(text)
    if not math.isfinite(value):
        raise ValueError(word)
    return value


def read_raw_ascii(path):
    """Vectors of an ASCII rawfile written by ngspice ('set filetype=ascii', 'write'): real
    vectors only, as a list of (name, array) in the file's order. Names may hold spaces (ngspice's
    noise components) and may stand twice (the kit's PSP model names two noise sources 'flicker')."""
    try:
        lines = open(path).read().split("\n")
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error}") from None
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        if any(line.startswith("Flags:") and "complex" in line for line in lines[:start]):
            raise MeasureError(f"{path}: complex vectors are not read here")
        names = [lines[start + i].split("\t")[2] for i in range(count)]
        values_at = lines.index("Values:") + 1
        numbers = []
        for line in lines[values_at:]:
            words = line.split()
            if not words:
                continue
            numbers.append(float(words[-1]))
    except MeasureError:
        raise
    except (StopIteration, ValueError, IndexError):
        raise MeasureError(f"{path} is not an ngspice ASCII rawfile") from None
    if len(numbers) != count * points or points == 0:
        raise MeasureError(f"{path}: {len(numbers)} values for {count} vectors of {points} points")
    data = np.array(numbers).reshape(points, count)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value that is not finite")
    return [(name, data[:, index]) for index, name in enumerate(names)]


def run_post(script, main, *args):
    """Run a post script's main(folder, *args) on $SIGNOFF_DIR (or the current folder). A
    MeasureError prints 'SCRIPT: no figure: why' on stderr and exits 1: a run that gives no figure
    fails, never passes silently."""
    try:
        main(os.environ.get("SIGNOFF_DIR", "."), *args)
    except MeasureError as error:
        print(f"{script}: no figure: {error}", file=sys.stderr)
        sys.exit(1)
