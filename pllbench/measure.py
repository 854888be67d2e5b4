"""Measurements read from ngspice output: edges, frequency, phase error at the PFD, power.

Every function fails on missing or garbled input: a measurement that finds nothing is an error, never a zero.
Decks write vectors with `set wr_singlescale`, `set wr_vecnames` and `wrdata FILE v(a) v(b) ...`.
"""
import math
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    """A measurement that cannot be made from its input."""


def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, as {name: array}."""
    p = Path(path)
    if not p.is_file():
        raise MeasureError(f"missing waveform file {p}")
    lines = p.read_text().splitlines()
    if len(lines) < 3:
        raise MeasureError(f"{p}: too few lines for a waveform")
    names = lines[0].split()
    if not names:
        raise MeasureError(f"{p}: no vector names in the first line")
    rows = []
    for k, line in enumerate(lines[1:], start=2):
        parts = line.split()
        if len(parts) != len(names):
            raise MeasureError(f"{p}:{k}: {len(parts)} columns where the header names {len(names)}")
        try:
            rows.append([float(x) for x in parts])
        except ValueError as e:
            raise MeasureError(f"{p}:{k}: unparsed number ({e})") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{p}: non-finite values")
    return {n: data[:, i] for i, n in enumerate(names)}


def crossings(t, v, level, edge="rise"):
    """Times at which v crosses level, linearly interpolated; edge is 'rise', 'fall' or 'both'."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.size < 2 or t.size != v.size:
        raise MeasureError("crossings need two equal arrays of at least two points")
    if edge not in ("rise", "fall", "both"):
        raise MeasureError(f"unknown edge {edge!r}")
    a, b = v[:-1] - level, v[1:] - level
    rise = (a < 0) & (b >= 0)
    fall = (a > 0) & (b <= 0)
    sel = rise if edge == "rise" else fall if edge == "fall" else (rise | fall)
    i = np.nonzero(sel)[0]
    frac = a[i] / (a[i] - b[i])
    return t[i] + frac * (t[i + 1] - t[i])


def frequency(t, v, level, t0, t1, edge="rise"):
    """Mean frequency over [t0, t1]: whole periods between the first and last edge inside the window."""
    e = crossings(t, v, level, edge)
    e = e[(e >= t0) & (e <= t1)]
    if e.size < 2:
        raise MeasureError(f"fewer than two {edge} edges between {t0:g} and {t1:g} s")
    return (e.size - 1) / (e[-1] - e[0])


def differential_frequency(t, vp, vn, t0, t1):
    """Mean frequency of a differential signal, from its zero crossings rising."""
    return frequency(t, np.asarray(vp) - np.asarray(vn), 0.0, t0, t1, "rise")


def phase_errors(ref_edges, fb_edges, period):
    """Phase error at each reference edge: fb edge time minus ref edge time, in s, positive when fb lags.

    Each reference edge is paired with the fb edge nearest it, within half a period; an edge without a partner
    is an error (a cycle slipped or the divider stopped).
    """
    ref = np.asarray(ref_edges, dtype=float)
    fb = np.asarray(fb_edges, dtype=float)
    if ref.size == 0 or fb.size == 0:
        raise MeasureError("no edges to compare")
    out = []
    for r in ref:
        k = int(np.argmin(np.abs(fb - r)))
        d = fb[k] - r
        if abs(d) >= period / 2:
            raise MeasureError(f"reference edge at {r:.4e} s has no feedback edge within half a period")
        out.append(d)
    return np.array(out)


def worst_abs(values):
    """The value of largest magnitude, with its sign."""
    v = np.asarray(values, dtype=float)
    if v.size == 0 or not np.all(np.isfinite(v)):
        raise MeasureError("no finite values to pick the worst of")
    return float(v[int(np.argmax(np.abs(v)))])


def mean_power(t, i_supply, vdd, t0, t1):
    """Mean power drawn from a supply over [t0, t1], in W.

    i_supply is the current of the supply's voltage source as ngspice prints it (into its + node), so power
    drawn is -vdd * mean(i).  Integrated by the trapezoid rule over the window.
    """
    t = np.asarray(t, dtype=float)
    i = np.asarray(i_supply, dtype=float)
    sel = (t >= t0) & (t <= t1)
    if sel.sum() < 2:
        raise MeasureError(f"fewer than two points between {t0:g} and {t1:g} s")
    ts, js = t[sel], i[sel]
    q = float(np.sum((js[1:] + js[:-1]) * np.diff(ts)) / 2)
    return -vdd * q / (ts[-1] - ts[0])


def duty_cycle(t, v, level, t0, t1):
    """Share of the period that v is above level, over whole periods in [t0, t1]."""
    r = crossings(t, v, level, "rise")
    f = crossings(t, v, level, "fall")
    r = r[(r >= t0) & (r <= t1)]
    if r.size < 2:
        raise MeasureError("fewer than two rising edges for a duty cycle")
    highs = []
    for a, b in zip(r[:-1], r[1:]):
        ff = f[(f > a) & (f < b)]
        if ff.size != 1:
            raise MeasureError("not one falling edge between two rising edges")
        highs.append((ff[0] - a) / (b - a))
    return float(np.mean(highs))


def must(value, what):
    """A figure that must be a finite number."""
    if value is None or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MeasureError(f"{what}: no finite value")
    return value
