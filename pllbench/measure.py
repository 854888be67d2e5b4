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


def columns(waves, names, where):
    """The named columns of a read waveform file, each with at least two points; MeasureError names the first
    one missing."""
    out = []
    for n in names:
        if n not in waves:
            raise MeasureError(f"{where}: no column {n}")
        a = np.asarray(waves[n], dtype=float)
        if a.size < 2:
            raise MeasureError(f"{where}: column {n} has fewer than two points")
        out.append(a)
    return out


def phase_level(t, v, a, b, what):
    """The level of one phase of a clock, a to b its vdd/2 crossings: the median of v over the middle half of the
    phase, each sample weighted by the time it stands for (to the midpoints with its neighbours, clipped to the
    middle half), so that a simulator's short steps around a spike do not outvote the plateau.  MeasureError, with
    `what` and a, when the middle half holds fewer than four samples (so does a phase of fewer than four)."""
    q0, q1 = a + 0.25 * (b - a), a + 0.75 * (b - a)
    sel = (t >= q0) & (t <= q1)
    n = int(sel.sum())
    if n < 4:
        raise MeasureError(f"the {what} phase from {a:.6g} s holds {n} samples in its middle half, four needed")
    ts, vs = t[sel], v[sel]
    w = np.diff(np.concatenate(([q0], (ts[1:] + ts[:-1]) / 2, [q1])))
    order = np.argsort(vs, kind="stable")
    cw = np.cumsum(w[order])
    return float(vs[order][int(np.searchsorted(cw, 0.5 * cw[-1]))])


def clock_levels(t, v, vdd, t0, periods=8):
    """A CMOS clock over `periods` whole periods from its first rising crossing of vdd/2 at or after t0.

    Periods run from one rising vdd/2 crossing to the next; the first is the first rising crossing at or after t0
    with a falling crossing before it in the record.  Each period's high phase runs from its rising vdd/2 crossing
    to its falling one, its low phase from there to the next rising one; a phase's level is its median over the
    middle half of the phase (phase_level), not its extreme, so that the last stage's switching kick is not read
    as the level.  Returns a dict:
      duty_pct   mean over the periods of (falling crossing - rising crossing) / period, in %
      high_pct   the least of the periods' high levels, in % of vdd
      low_pct    the greatest of the periods' low levels, in % of vdd (below zero: the low phase sits below ground)
      peak_pct   the highest sample over the periods, in % of vdd (overshoot; the level is high_pct)
      trough_pct the lowest sample over the periods, in % of vdd (undershoot; the level is low_pct)
      edge_ps    the slowest 20-80 % edge (of vdd), rising or falling, of the periods' edges
      rise_ps, fall_ps   the slowest rising and the slowest falling 20-80 % edge
      period_ps  mean period
      t_start, t_end   the first and last rising vdd/2 crossings of the periods read (s)
    Each rising edge's 20 % crossing must lie after the falling vdd/2 crossing before it and its 80 % crossing
    before the next falling one (and the other way round for a falling edge), so that a clock that does not swing
    through 20-80 % of vdd on every edge has no edge figure.  MeasureError, never a figure, when the clock never
    crosses vdd/2, has fewer than `periods` whole periods after t0, has other than one falling crossing a period,
    or has a phase whose middle half holds fewer than four samples."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.size < 2 or t.size != v.size:
        raise MeasureError("clock levels need two equal arrays of at least two points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("clock levels: non-finite samples")
    if not (vdd > 0 and math.isfinite(vdd)):
        raise MeasureError(f"clock levels: supply {vdd!r} is not a positive number")
    if periods < 1:
        raise MeasureError("clock levels: at least one period")
    mid, lo20, hi80 = 0.5 * vdd, 0.2 * vdd, 0.8 * vdd
    rise = crossings(t, v, mid, "rise")
    fall = crossings(t, v, mid, "fall")
    if rise.size == 0 and fall.size == 0:
        raise MeasureError(f"the clock never crosses vdd/2 ({mid:.3f} V): it lies between {np.min(v):.3f} and "
                           f"{np.max(v):.3f} V")
    # a period's rising edge must have the falling crossing before it in the record (a whole edge)
    r = rise[(rise >= t0) & (rise > (fall[0] if fall.size else np.inf))]
    if r.size < periods + 1:
        raise MeasureError(f"{max(r.size - 1, 0)} whole periods after {t0:g} s, {periods} needed")
    r = r[: periods + 1]
    r20, r80 = crossings(t, v, lo20, "rise"), crossings(t, v, hi80, "rise")
    f80, f20 = crossings(t, v, hi80, "fall"), crossings(t, v, lo20, "fall")
    duty, highs, lows, peaks, troughs, rises, falls = [], [], [], [], [], [], []
    for k in range(periods):
        a, b = r[k], r[k + 1]
        ff = fall[(fall > a) & (fall < b)]
        if ff.size != 1:
            raise MeasureError(f"{ff.size} falling vdd/2 crossings in the period from {a:.6g} s, one expected")
        fk = ff[0]
        duty.append((fk - a) / (b - a))
        highs.append(phase_level(t, v, a, fk, "high"))
        lows.append(phase_level(t, v, fk, b, "low"))
        sel = (t >= a) & (t <= b)
        peaks.append(float(np.max(v[sel])))
        troughs.append(float(np.min(v[sel])))
        # rising edge at a: its 20 % crossing after the falling crossing before it, its 80 % one before fk
        before = fall[fall < a]
        lo_bound = before[-1] if before.size else t[0]
        c20 = r20[(r20 > lo_bound) & (r20 <= a)]
        c80 = r80[(r80 >= a) & (r80 < fk)]
        if c20.size == 0 or c80.size == 0:
            raise MeasureError(f"the rising edge at {a:.6g} s does not pass through 20 % and 80 % of vdd "
                               f"(highest {100 * peaks[-1] / vdd:.1f} %, lowest {100 * troughs[-1] / vdd:.1f} %)")
        rises.append(c80[0] - c20[-1])
        # falling edge at fk: its 80 % crossing after a, its 20 % one before the next rising crossing
        c80f = f80[(f80 > a) & (f80 <= fk)]
        c20f = f20[(f20 >= fk) & (f20 < b)]
        if c80f.size == 0 or c20f.size == 0:
            raise MeasureError(f"the falling edge at {fk:.6g} s does not pass through 80 % and 20 % of vdd "
                               f"(highest {100 * peaks[-1] / vdd:.1f} %, lowest {100 * troughs[-1] / vdd:.1f} %)")
        falls.append(c20f[0] - c80f[-1])
    d = 100 * float(np.mean(duty))
    if not 0 < d < 100:
        raise MeasureError(f"duty {d:g} %: not a clock")
    return {"duty_pct": d, "high_pct": 100 * min(highs) / vdd, "low_pct": 100 * max(lows) / vdd,
            "peak_pct": 100 * max(peaks) / vdd, "trough_pct": 100 * min(troughs) / vdd,
            "edge_ps": 1e12 * max(max(rises), max(falls)), "rise_ps": 1e12 * max(rises),
            "fall_ps": 1e12 * max(falls), "period_ps": 1e12 * float(np.mean(np.diff(r))),
            "t_start": float(r[0]), "t_end": float(r[periods])}
