# ==============================================================================
# offset.py: residual offset and chopper clock duty
# ==============================================================================

import os

import measure

PERIOD = 10e-6
WINDOW = 2          # whole periods before each run's intended stop
DUTY_LIMITS = (0.4995, 0.5005)
COLUMNS = {"vfb": "v(vfb)", "vs": "v(xdut.vs)", "vr": "v(vr)", "vn": "v(xdut.xamp.vn)",
           "vamp": "v(vamp)", "vp": "v(xdut.vp)"}
PHASES = ["v(xdut.ph1)", "v(xdut.ph2)"]
OUTPUT_PHASE = "v(xdut.po)"
HEADER = ["run", "duty", "lx", "stop"]


def phases(t, ph1, ph2, start, stop):
    """(phase-A share of the time in either phase, shortest non-overlap gap in seconds) between
    start and stop, each phase high above half of PH1's swing there."""
    inside = (t >= start) & (t <= stop)
    level = 0.5 * (ph1[inside].max() + ph1[inside].min())
    t_a = measure.high_time(t, ph1, level, start, stop)
    t_b = measure.high_time(t, ph2, level, start, stop)
    if t_a <= 0 or t_b <= 0:
        raise measure.MeasureError("a chopper phase never rose: no chopping")
    gaps = []
    for fall, rise in ((ph1, ph2), (ph2, ph1)):
        ups = measure.crossings(t, rise, level, True, start, stop)
        for when in measure.crossings(t, fall, level, False, start, stop):
            later = [x for x in ups if x > when]
            if later:
                gaps.append(later[0] - when)
    if not gaps:
        raise measure.MeasureError("no phase edge followed by the other phase's: no chopping")
    return t_a / (t_a + t_b), min(gaps)


def high_share(t, v, start, stop):
    """Share of start..stop that v spends above half its swing there."""
    inside = (t >= start) & (t <= stop)
    low, high = v[inside].min(), v[inside].max()
    if high - low < 0.5:
        raise measure.MeasureError("the output chopper phase never switched: no chopping")
    return measure.high_time(t, v, 0.5 * (high + low), start, stop) / (stop - start)


def run_row(path, duty, lx, stop):
    """One transient as a row: G, beta and the held phase A from its first point, the means over
    the periods before its intended stop."""
    data = measure.read_columns(path, ["time"] + list(COLUMNS.values()) + PHASES + [OUTPUT_PHASE])
    if data["time"][-1] < stop * (1 - 1e-9):
        raise measure.MeasureError(
            f"{path} ends at {data['time'][-1] * 1e6:.3f} us, before the deck's stop at {stop * 1e6:.3f} us")
    # G and beta from the held-phase operating point at t = 0, before CLK starts
    first = {key: data[name][0] for key, name in COLUMNS.items()}
    if abs(first["vn"] - first["vs"]) < 1e-3 or first["vr"] < 0.5:
        raise measure.MeasureError(f"{path}: the held-phase operating point is not a working one")
    row = {"duty": duty, "lx": lx,
           "g": (first["vfb"] - first["vn"]) / (first["vn"] - first["vs"]),
           "beta": first["vp"] / first["vr"],
           "held": first["vn"] - first["vp"],
           "held_level": first["vamp"] - first["vn"]}
    for key, name in COLUMNS.items():
        row[key] = measure.periods_mean(data["time"], data[name], stop, PERIOD, WINDOW)
    row["share_a"], row["gap"] = phases(data["time"], data[PHASES[0]], data[PHASES[1]],
                                        stop - WINDOW * PERIOD, stop)
    row["share_po"] = high_share(data["time"], data[OUTPUT_PHASE], stop - WINDOW * PERIOD, stop)
    return row


def read(folder):
    path = os.path.join(folder, "offset_runs.txt")
    try:
        lines = [line.split() for line in open(path) if line.strip()]
    except OSError as error:
        raise measure.MeasureError(f"can't read {path}: {error}") from None
    if not lines or lines[0] != HEADER:
        raise measure.MeasureError(f"{path} does not start with the header '{' '.join(HEADER)}'")
    rows = []
    for words in lines[1:]:
        try:
            if len(words) != len(HEADER):
                raise ValueError
            number = int(words[0])
            duty, lx, stop = (measure.parse_number(word) for word in words[1:])
        except ValueError:
            raise measure.MeasureError(f"{path}: an unread row: {' '.join(words)[:80]}") from None
        rows.append(run_row(os.path.join(folder, f"offset_{number}.txt"), duty, lx, stop))
    return rows


def residual(row):
    """Input-referred error of the amplifier around the ideal transfer, volts. Beside VP - VN it
    holds what the chopper's input currents add through Rc||Rd and the divider."""
    return (row["vfb"] + row["g"] * row["vs"]) / (1 + row["g"]) - row["beta"] * row["vr"]


def operating(rows, duty):
    """The run at this duty with the product's own feedback (the smallest RX), where the output
    stage holds the level that a reading holds."""
    level = [row for row in rows if row["duty"] == duty]
    if not level:
        raise measure.MeasureError(f"no run at {duty * 100:g} % duty")
    return min(level, key=lambda row: row["lx"])


def intercepts(rows):
    """{duty: (offset at VAMP = VN, slope against VAMP - VN, VP - VN at VAMP = VN)}, from the two
    output levels that a record runs at each duty."""
    result = {}
    for duty in sorted({row["duty"] for row in rows}):
        level = [row for row in rows if row["duty"] == duty]
        if len(level) < 2:
            raise measure.MeasureError(f"duty {duty}: one output level only")
        x = [row["vamp"] - row["vn"] for row in level]
        y = [residual(row) for row in level]
        at_zero = measure.intercept_at(x, y, 0.0)
        slope = (measure.intercept_at(x, y, 1.0) - at_zero)
        vd = measure.intercept_at(x, [row["vp"] - row["vn"] for row in level], 0.0)
        result[duty] = (at_zero, slope, vd)
    return result


def duty_limits(rows):
    """{duty limit: (offset, VP - VN)} from the operating run at 50 % duty. Phase A runs while CLK
    is low, so at duty D the chopped mean leans (1 - 2D) of the way towards the phase-A held
    error, and phase B's is its mirror. The input currents come from the edges, which a duty
    change only moves."""
    row = operating(rows, 0.5)
    vos, vd = residual(row), row["vp"] - row["vn"]
    return {duty: (vos + (1 - 2 * duty) * row["held"], vd - (1 - 2 * duty) * row["held"])
            for duty in DUTY_LIMITS}


def main(folder):
    rows = read(folder)
    limits = duty_limits(rows)
    row = operating(rows, 0.5)
    print(f"vos_duty_50_uv = {residual(row) * 1e6:.3f}")
    print(f"vd_duty_50_uv = {(row['vp'] - row['vn']) * 1e6:.3f}")
    print(f"vos_held_a_uv = {row['held'] * 1e6:.3f}")
    print(f"level_v = {row['vamp'] - row['vn']:.4f}")
    for duty, (vos, vd) in limits.items():
        tag = "lo" if duty < 0.5 else "hi"
        print(f"vos_duty_{tag}_uv = {vos * 1e6:.3f}")
        print(f"vd_duty_{tag}_uv = {vd * 1e6:.3f}")
        print(f"injection_duty_{tag}_uv = {(vos + vd) * 1e6:.3f}")
    worst = max((values[0] for values in limits.values()), key=abs)
    print(f"vos_uv = {worst * 1e6:.3f}")

    # A record (make duty-record) runs two output levels at 50 % and at both duty limits: the
    # intercept at VAMP = VN and the finite-gain term that the operating level holds beyond it,
    # and the limits themselves simulated beside those derived above.
    middle = [r for r in rows if r["duty"] == 0.5]
    if len(middle) >= 2:
        vos0, slope, _ = intercepts(middle)[0.5]
        print(f"vos_intercept_uv = {vos0 * 1e6:.3f}")
        print(f"gain_term_uv_per_v = {slope * 1e6:.3f}")
        print(f"level_term_uv = {(residual(row) - vos0) * 1e6:.3f}")
    for duty in DUTY_LIMITS:
        if not any(r["duty"] == duty for r in rows):
            continue
        tag = "lo" if duty < 0.5 else "hi"
        other = operating(rows, duty)
        vos, vd = residual(other), other["vp"] - other["vn"]
        print(f"vos_duty_{tag}_simulated_uv = {vos * 1e6:.3f}")
        print(f"vos_duty_{tag}_difference_uv = {(limits[duty][0] - vos) * 1e6:.3f}")
        print(f"injection_duty_{tag}_difference_uv = {(sum(limits[duty]) - vos - vd) * 1e6:.3f}")

    # Phase A (PH1) runs while CLK is low, so the clock path's own duty error is the phase-A share
    # minus CLK's low fraction. PO is high in phase A and gives the output choppers' error.
    input_error = max((r["share_a"] - (1 - r["duty"]) for r in rows), key=abs)
    output_error = max((r["share_po"] - (1 - r["duty"]) for r in rows), key=abs)
    print(f"input_duty_error_pct = {input_error * 100:.4f}")
    print(f"output_duty_error_pct = {output_error * 100:.4f}")
    print(f"chop_duty_error_pct = {max(input_error, output_error, key=abs) * 100:.4f}")
    print(f"nonoverlap_ns = {min(r['gap'] for r in rows) * 1e9:.2f}")


if __name__ == "__main__":
    measure.run_post("offset.py", main)
