#!/usr/bin/env python3
# Noise budget

import argparse
import math
import re
import sys

import numpy as np

BAND = (10e3, 25e6)
POINTS = (("100khz", 100e3), ("1mhz", 1e6), ("10mhz", 10e6))
SOURCES = ("ring", "pump", "lpf", "bias")
NUMBER = re.compile(r"^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$")
SCALARS = {"f0": 1, "ndiv": 1, "icp": 1, "kvco": 1, "filter": 3, "share": 1, "nodes": 1, "qmax": 1}
SPECTRA = ("pump_on", "pump_on_quiet", "pump_off", "pump_off_quiet", "lpf", "lpf_quiet")


class BudgetError(Exception):
    pass


def number(text, where):
    if not NUMBER.match(text):
        raise BudgetError(f"{where}: {text} is not a finite number")
    value = float(text)
    if not math.isfinite(value):
        raise BudgetError(f"{where}: {text} is not a finite number")
    return value


def parse(text, where):
    """Read the bench's tables into a dict, refusing anything missing, repeated, unknown or malformed."""
    if not text.endswith("\n"):
        raise BudgetError(f"{where} does not end with a newline: its last line was cut")
    scalars, spectra, isf, ring, frequency, title = {}, {}, [], [], None, ""
    for count, raw in enumerate(text.split("\n")[:-1], 1):
        line = raw.strip()
        if line.startswith("#") and not title:
            title = line.lstrip("# ")
        if not line or line.startswith("#"):
            continue
        record, *rest = line.split()
        here = f"{where}, line {count}"
        values = [number(x, here) for x in rest]
        if record in SCALARS:
            if record in scalars:
                raise BudgetError(f"{here}: record {record} appears twice")
            if len(values) != SCALARS[record]:
                raise BudgetError(f"{here}: {record} takes {SCALARS[record]} values, not {len(values)}")
            scalars[record] = values if len(values) > 1 else values[0]
        elif record == "frequency":
            if frequency is not None:
                raise BudgetError(f"{here}: record frequency appears twice")
            frequency = np.array(values)
        elif record == "isf":
            if len(values) != 2:
                raise BudgetError(f"{here}: isf takes a phase and a shift per charge, not {len(values)} values")
            isf.append(values)
        elif record == "ring":
            ring.append((here, values))
        elif record in SPECTRA:
            if record in spectra:
                raise BudgetError(f"{here}: record {record} appears twice")
            spectra[record] = (here, values)
        else:
            raise BudgetError(f"{here}: unknown record {record}")

    # Presence, sizes and signs
    for record in list(SCALARS) + ["frequency"] + list(SPECTRA):
        if record not in scalars and record not in spectra and not (record == "frequency" and frequency is not None):
            raise BudgetError(f"{where}: missing record {record}")
    if len(frequency) < 3 or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise BudgetError(f"{where}: frequency needs three or more ascending positive values")
    if frequency[0] > BAND[0] or frequency[-1] < 40 * BAND[1]:
        raise BudgetError(f"{where}: the noise sweep must reach from {BAND[0]:g} Hz or below to {40 * BAND[1]:g} Hz or above")
    if len(isf) < 20:
        raise BudgetError(f"{where}: {len(isf)} isf rows, fewer than the 20 phases an ISF needs")
    if len(ring) < 4:
        raise BudgetError(f"{where}: {len(ring)} ring rows, fewer than four bias points")
    model = {"frequency": frequency, "title": title}
    for key, value in scalars.items():
        model[key] = value
    for key in ("f0", "ndiv", "icp", "share", "nodes", "qmax"):
        if not model[key] > 0:
            raise BudgetError(f"{where}: {key} must be positive, not {model[key]}")
    if model["share"] >= 1:
        raise BudgetError(f"{where}: the pump's on-time share must be below 1, not {model['share']}")
    if model["kvco"] == 0 or any(x <= 0 for x in model["filter"]):
        raise BudgetError(f"{where}: kvco must not be zero and the filter's R, C1 and C2 must be positive")
    isf = np.array(sorted(isf))
    if np.any(isf[:, 0] < 0) or np.any(isf[:, 0] >= 1) or np.any(np.diff(isf[:, 0]) <= 0):
        raise BudgetError(f"{where}: isf phases must be distinct and lie in 0 to 1")
    model["isf"] = isf
    rows = []
    for here, values in ring:
        if len(values) != len(frequency) + 1:
            raise BudgetError(f"{here}: ring takes a phase and {len(frequency)} densities, not {len(values)} values")
        rows.append(values)
    rows = np.array(sorted(rows))
    model["ring_phase"] = rows[:, 0]
    model["ring"] = rows[:, 1:]
    if np.any(np.diff(model["ring_phase"]) <= 0) or rows[0, 0] < 0 or rows[-1, 0] >= 1:
        raise BudgetError(f"{where}: ring phases must be distinct and lie in 0 to 1")
    for name in SPECTRA:
        here, values = spectra[name]
        if len(values) != len(frequency):
            raise BudgetError(f"{here}: {name} takes {len(frequency)} densities, not {len(values)}")
        model[name] = np.array(values)
    for name in ("ring",) + SPECTRA:
        if np.any(model[name] <= 0):
            raise BudgetError(f"{where}: {name} holds a density that is not positive")
    return model


def read(path):
    try:
        with open(path) as f:
            text = f.read()
    except OSError as error:
        raise BudgetError(f"can't read the tables: {error}")
    return parse(text, path)


def loglog(x, xs, ys):
    """Interpolate a positive table in log-log, inside its span only."""
    x = np.asarray(x, dtype=float)
    if np.any(x < xs[0] * (1 - 1e-9)) or np.any(x > xs[-1] * (1 + 1e-9)):
        raise BudgetError(f"offset outside the noise sweep {xs[0]:g} to {xs[-1]:g} Hz")
    return np.exp(np.interp(np.log(x), np.log(xs), np.log(ys)))


def jitter_ps(freqs, dbc, f0, band=BAND, points=4000):
    """Integrate L(f) over the band, log-log between the given points: sqrt(2 int L df) / (2 pi f0)."""
    freqs = np.asarray(freqs, dtype=float)
    dbc = np.asarray(dbc, dtype=float)
    if freqs.ndim != 1 or len(freqs) < 2 or len(freqs) != len(dbc):
        raise BudgetError("jitter: the profile needs two or more points with one level each")
    if not (np.all(np.isfinite(freqs)) and np.all(np.isfinite(dbc))) or np.any(np.diff(freqs) <= 0) or freqs[0] <= 0:
        raise BudgetError("jitter: the profile's frequencies must be finite, positive and ascending, its levels finite")
    if not f0 > 0:
        raise BudgetError("jitter: the carrier must be a positive frequency")
    grid = np.geomspace(band[0], band[1], points)
    level = loglog(grid, freqs, 10.0 ** (dbc / 10.0))
    area = np.sum(0.5 * (level[1:] + level[:-1]) * np.diff(grid))
    return math.sqrt(2.0 * area) / (2.0 * math.pi * f0) * 1e12


def periodic(x, xs, ys):
    return np.interp(np.mod(x, 1.0), xs, ys, period=1.0)


def ring_phase_noise(model, offsets):
    """Free-running phase noise S_phi (rad^2/Hz, one side) of the ring from its ISF and node noise."""
    xs, hs = model["isf"][:, 0], model["isf"][:, 1]
    h = periodic(model["ring_phase"], xs, hs)
    white = model["ring"][:, -1]
    folded = np.mean(h * h * white) - np.mean(h * np.sqrt(white)) ** 2
    columns = np.array([loglog(offsets, model["frequency"], row) for row in model["ring"]])
    dc = np.mean(h[:, None] * np.sqrt(columns), axis=0) ** 2
    return model["nodes"] * (dc + folded) / (2 * math.pi * offsets) ** 2


def loop(model, offsets):
    """Open-loop gain G at each offset."""
    r, c1, c2 = model["filter"]
    s = 2j * math.pi * offsets
    z = (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))
    return model["icp"] * abs(model["kvco"]) * z / (s * model["ndiv"])


def difference(total, quiet, name):
    # The held bias voltages carry six digits, so the two copies differ slightly and a thousandth is allowed
    extra = total - quiet
    if np.any(extra < -1e-3 * total):
        raise BudgetError(f"{name}: the copy with its bias held is noisier than the one on the bias cell")
    return np.maximum(extra, 0.0)


def gated(model, offsets, on, off):
    """Pump current noise at the offsets, the pump on for the share d of each reference period.

    The sources run all the time and reach VCTRL only while on, so their slow noise passes as d^2 and the
    white part, read at the sweep's top, as d. The off state's small noise is taken whole over 1 - d.
    """
    f = model["frequency"]
    d = model["share"]
    white = on[-1]
    slow = np.maximum(loglog(offsets, f, on) - white, 0.0)
    return d * d * slow + d * white + (1 - d) * loglog(offsets, f, off)


def budget(model, offsets):
    """Phase noise S_phi by source at the offsets, closed loop, and the free-running ring's."""
    f = model["frequency"]
    pump = gated(model, offsets, model["pump_on_quiet"], model["pump_off_quiet"])
    bias = (difference(gated(model, offsets, model["pump_on"], model["pump_off"]), pump, "pump")
            + difference(loglog(offsets, f, model["lpf"]), loglog(offsets, f, model["lpf_quiet"]), "filter"))
    lpf = loglog(offsets, f, model["lpf_quiet"])
    g = loop(model, offsets)
    low = np.abs(g / (1 + g)) ** 2
    high = np.abs(1 / (1 + g)) ** 2
    gain = (2 * math.pi * model["ndiv"] / model["icp"]) ** 2 * low
    free = ring_phase_noise(model, offsets)
    out = {"ring": free * high, "pump": gain * pump, "lpf": gain * lpf, "bias": gain * bias}
    out["total"] = sum(out[s] for s in SOURCES)
    return out, free, np.sqrt(low)


def dbc(s_phi):
    return 10 * np.log10(s_phi / 2)


def bandwidth(offsets, closed):
    below = np.nonzero(closed < math.sqrt(0.5))[0]
    if not len(below) or below[0] == 0:
        raise BudgetError("the closed loop has no -3 dB point inside the band")
    i = below[0]
    return float(np.exp(np.interp(math.log(math.sqrt(0.5)), np.log([closed[i], closed[i - 1]]),
                                  np.log([offsets[i], offsets[i - 1]]))))


def report(model, plot=None):
    offsets = np.geomspace(BAND[0], BAND[1], 4000)
    phase, free, closed = budget(model, offsets)
    xs, hs = model["isf"][:, 0], model["isf"][:, 1]

    # Gamma over the cycle by trapezoids, the phases taken periodically
    edge = np.concatenate([xs, [xs[0] + 1]])
    value = np.concatenate([hs, [hs[0]]])
    step = np.diff(edge)
    gamma_dc = np.sum(0.5 * (value[1:] + value[:-1]) * step) * model["qmax"]
    gamma_rms = math.sqrt(np.sum(0.5 * (value[1:] ** 2 + value[:-1] ** 2) * step)) * model["qmax"]

    print("noise_budget: every figure below is an estimate from simulated sensitivities and device noise,")
    print("noise_budget: not a measured random jitter; the reference is taken as noiseless")
    figures = [("gamma_rms", gamma_rms), ("gamma_dc", gamma_dc),
               ("ring_free_1mhz_dbc", float(dbc(free[np.argmin(abs(offsets - 1e6))])))]
    for name, at in POINTS:
        picked = budget(model, np.array([at]))[0]
        for source in ("total",) + SOURCES:
            figures.append((f"pn_{source}_{name}_dbc", float(dbc(picked[source][0]))))
    for source in SOURCES:
        figures.append((f"jitter_{source}_ps", jitter_ps(offsets, dbc(phase[source]), model["f0"])))
    figures.append(("loop_bw_mhz", bandwidth(offsets, closed) / 1e6))
    figures.append(("jitter_ps", jitter_ps(offsets, dbc(phase["total"]), model["f0"])))
    for name, value in figures:
        if not math.isfinite(value):
            raise BudgetError(f"figure {name} is not a finite number: {value}")
        print(f"{name} = {value:.4g}")

    if plot:
        with open(plot, "w") as f:
            f.write(f"# {model['title']}\n")
            f.write("# offset_hz total ring pump lpf bias ring_free (dBc/Hz, estimate)\n")
            for i in range(0, len(offsets), 20):
                row = [phase[s][i] for s in ("total",) + SOURCES] + [free[i]]
                f.write(f"{offsets[i]:.6e} " + " ".join(f"{float(dbc(x)):.3f}" for x in row) + "\n")
    return dict(figures)


def main(argv):
    parser = argparse.ArgumentParser(description="phase-noise budget from the noise bench's tables")
    parser.add_argument("tables")
    parser.add_argument("--plot", help="write the phase noise by source to this file")
    args = parser.parse_args(argv)
    try:
        print(f"noise_budget: reading {args.tables}")
        report(read(args.tables), args.plot)
    except BudgetError as error:
        print(f"noise_budget: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
