"""The drawn blocks' benches (signoff/drawn.toml: pfd_skew, prop_mismatch, int_charge) measure inside their plain
decks, so these tests run each deck's own measurement (its .param and .csparam lines, its drive sources and its
whole .control section, read from benches/) in ngspice on small typed-in cases (tests/cases/drawn_*.json), with
ideal sources in place of the cell and its loads: no kit models are needed.  Known answers tight enough to catch a
swapped sign, a factor, the wrong edge or window, the worst picked in both orders; and a measure that finds
nothing must make the run an error (an ngspice error line or a failed measure, which signoff refuses), never a
figure of zero."""
import json
import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest


ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
CASES = ROOT / "tests" / "cases"
VDD = 1.2

# a missing ngspice fails these tests (a check that can't run is never a skip)


def cases(name):
    return json.loads((CASES / f"drawn_{name}.json").read_text())["cases"]


def logical_lines(text):
    """Lines as ngspice reads them: '+' continuations joined to the last line that is not a comment, whole-line
    comments ('*' first) and blank lines dropped."""
    out = []
    for raw in text.splitlines():
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+") and out:
            out[-1] += " " + s[1:].strip()
        else:
            out.append(s)
    return out


def deck_lines(name):
    """The deck's logical lines (continuations joined), comments and the title dropped."""
    text = (BENCHES / f"{name}.sp").read_text()
    return logical_lines("\n".join(text.split("\n")[1:]))


def harness(name, keep, circuit):
    """The deck's .param, .csparam and .options lines, the sources named in keep, and its .control section, around
    a typed-in circuit; the supply parameter as signoff gives it."""
    lines = deck_lines(name)
    a = next(i for i, ln in enumerate(lines) if ln.lower() == ".control")
    b = next(i for i, ln in enumerate(lines) if ln.lower() == ".endc")
    head = [ln for ln in lines[:a] if ln.split()[0].lower() in (".param", ".csparam", ".options")
            or ln.split()[0].lower() in keep]
    found = {ln.split()[0].lower() for ln in head}
    missing = [k for k in keep if k not in found]
    assert not missing, f"benches/{name}.sp has no {missing}"
    return "\n".join([f"* {name} on a typed-in case", *head, circuit.strip(), *lines[a:b + 1],
                      f".param vdd={VDD}", ".end"]) + "\n"


def run(deck, tmp_path):
    path = tmp_path / "case.sp"
    path.write_text(deck)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path))   # an empty start-up folder: no kit here
    done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=tmp_path, env=env,
                          timeout=300)
    return done.stdout + done.stderr


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def figures(text):
    """{name: value} of the 'name = number' lines, as signoff reads them (the last of each)."""
    out = {}
    for m in re.finditer(rf"(?m)^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\s*$", text):
        out[m.group(1).lower()] = float(m.group(2))
    return out


def void(text):
    """Whether signoff would refuse the run: an ngspice error line, or a measure that failed."""
    return bool(re.search(r"(?m)^\s*(Error|ERROR)\b(?!\s*=)|\bfailed!", text))


def failed(text, name):
    return re.search(rf"(?im)^\s*\.?meas\w*\s+\w+\s+{name}\b.*failed!", text) is not None


# ---- pfd_skew: t(dn) - t(up) at vdd/2 on the second edge pair ----

def edge_pwl(rise_fall, high_first=False, ramp=50e-12):
    """PWL points of a wave with 50 % crossings at the given (first, second) times in ns, linear ramps of `ramp`;
    low first (up, dn: rise then fall) or high first (upb, dnb: fall then rise)."""
    lo, hi = (VDD, 0.0) if high_first else (0.0, VDD)
    pts = [(0.0, lo)]
    for pair in rise_fall:
        if pair is None:
            continue
        t1, t2 = pair[0] * 1e-9, pair[1] * 1e-9
        pts += [(t1 - ramp / 2, lo), (t1 + ramp / 2, hi), (t2 - ramp / 2, hi), (t2 + ramp / 2, lo)]
    return " ".join(f"{t:.6e} {v:.3f}" for t, v in pts)


def pfd_circuit(case):
    first, second = case["first"], case["second"]
    out = []
    for net in ("up", "dn", "upb", "dnb"):
        out.append(f"v{net} {net} 0 pwl({edge_pwl([first[net], second[net]], high_first=net.endswith('b'))})")
    return "\n".join(out)


@pytest.mark.parametrize("case", cases("pfd_skew"), ids=lambda c: c["name"])
def test_pfd_skew_known_answers(case, tmp_path):
    text = run(harness("pfd_skew", [], pfd_circuit(case)), tmp_path)
    got = figures(text)
    if "fails" in case:
        assert failed(text, case["fails"]), text[-2000:]
        assert void(text)
        assert "skew_ps" not in got, "a failed measure gave a figure"
        return
    assert not void(text), text[-2000:]
    for key in ("skew_ps", "skewf_ps", "skewb_ps", "netw_ps", "reset_ps"):
        assert abs(got[key] - case[key]) < 0.02, f"{key}: {got.get(key)} against {case[key]}"


# ---- prop_mismatch: worst signed (I_up - I_dn)/mean over the 10 mV sweep ----

def pump_current(p, node="out"):
    i0, slope = p
    return f"{i0:.6e}*(1+({slope:.6e})*(v({node})-0.6))"


def prop_circuit(case):
    # vyu = 0 turns UP on (it drives into out); vyd = 0 turns DN on (it draws out of out)
    return (f"bup 0 out i=(v(yu) < 0.6 ? {pump_current(case['up'])} : 0)\n"
            f"bdn out 0 i=(v(yd) < 0.6 ? {pump_current(case['dn'])} : 0)\n"
            "rleak out 0 1e12\n")


def prop_expected(case):
    v = np.round(np.arange(0.4, 0.8 + 1e-9, 0.01), 4)
    iu = case["up"][0] * (1 + case["up"][1] * (v - 0.6))
    idn = case["dn"][0] * (1 + case["dn"][1] * (v - 0.6))
    mm = 200 * (iu - idn) / (iu + idn)
    worst = mm[np.argmax(np.abs(mm))]
    return {"mismatch_pct": worst, "mm040_pct": mm[0], "mm060_pct": mm[20], "mm080_pct": mm[-1],
            "ip_ua": 1e6 * (iu[20] + idn[20]) / 2}


@pytest.mark.parametrize("case", cases("prop_mismatch"), ids=lambda c: c["name"])
def test_prop_mismatch_known_answers(case, tmp_path):
    text = run(harness("prop_mismatch", ["vyu", "vyd", "vout"], prop_circuit(case)), tmp_path)
    if case.get("error"):
        assert void(text), "a pump current that is not positive must be an error"
        return
    assert not void(text), text[-2000:]
    got = figures(text)
    for key, want in prop_expected(case).items():
        assert abs(got[key] - want) < 1e-4 * max(1.0, abs(want)), f"{key}: {got.get(key)} against {want}"


def test_prop_mismatch_worst_in_both_orders(tmp_path):
    # the same pair of pumps with UP and DN exchanged: the worst value keeps its size and changes its sign
    a = {"up": [280e-6, -0.05], "dn": [276e-6, 0.05]}
    b = {"up": a["dn"], "dn": a["up"]}
    fa = figures(run(harness("prop_mismatch", ["vyu", "vyd", "vout"], prop_circuit(a)), tmp_path))
    fb = figures(run(harness("prop_mismatch", ["vyu", "vyd", "vout"], prop_circuit(b)), tmp_path))
    assert fa["mismatch_pct"] > 0 > fb["mismatch_pct"]
    assert abs(fa["mismatch_pct"] + fb["mismatch_pct"]) < 1e-6


# ---- int_charge: net charge of one period at three held levels, pins set to 150 ps ----

def int_circuit(case):
    drive_u = "v(yu)" if not case.get("no_pulse") else "1.2"
    drive_d = "v(yd)" if not case.get("no_pulse") else "1.2"
    return (f"bup up 0 v={VDD}-{drive_u}\nbupb upb 0 v={drive_u}\n"
            f"bdn dn 0 v={VDD}-{drive_d}\nbdnb dnb 0 v={drive_d}\n"
            f"bq 0 out i=({pump_current(case['up'])})*v(up)/{VDD}-({pump_current(case['dn'])})*v(dn)/{VDD}"
            f"+{case['leak']:.6e}\n"
            "rl1 upb 0 1e9\nrl2 dnb 0 1e9\n")


def int_expected(case, width=150e-12, period=8e-9):
    q = {}
    for v in (0.35, 0.6, 0.85):
        iu = case["up"][0] * (1 + case["up"][1] * (v - 0.6))
        idn = case["dn"][0] * (1 + case["dn"][1] * (v - 0.6))
        q[v] = 1e15 * ((iu - idn) * width + case["leak"] * period)
    worst = max(q.values(), key=abs)
    return {"qnet_fc": worst, "q035_fc": q[0.35], "q060_fc": q[0.6], "q085_fc": q[0.85]}


@pytest.mark.parametrize("case", cases("int_charge"), ids=lambda c: c["name"])
def test_int_charge_known_answers(case, tmp_path):
    text = run(harness("int_charge", ["vyu", "vyd", "vsu", "vsd", "vout"], int_circuit(case)), tmp_path)
    got = figures(text)
    if "fails" in case:
        assert failed(text, case["fails"]), text[-2000:]
        assert void(text), "a failed measure must void the run"
        return
    if case.get("error"):
        assert void(text), "a dead pump must be an error, not a charge of zero"
        return
    assert not void(text), text[-2000:]
    assert abs(got["iup060_ua"] - 1e6 * case["up"][0]) < 1e-3 and abs(got["idn060_ua"] - 1e6 * case["dn"][0]) < 1e-3
    for key, want in int_expected(case).items():
        # 0.002 fC: the trapezoid sum over the deck's own steps, against the exact area
        assert abs(got[key] - want) < 2e-3, f"{key}: {got.get(key)} against {want}"
    # the pins' width set to 150 ps by the deck's own calibration, equal on up and dn here
    for key in ("wup_ps", "wdn_ps"):
        assert abs(got[key] - 150) < 0.5, f"{key}: {got.get(key)}"
    assert abs(got["wdiff_ps"]) < 0.1


def test_int_charge_sign_follows_up(tmp_path):
    # UP at twice DN's current: about +(20 - 10.5) uA * 150 ps = +1.425 fC at every level; exchanged, negative
    for up, dn, sign in ((20e-6, 10.5e-6, 1), (10.5e-6, 20e-6, -1)):
        case = {"up": [up, 0.0], "dn": [dn, 0.0], "leak": 0.0}
        got = figures(run(harness("int_charge", ["vyu", "vyd", "vsu", "vsd", "vout"], int_circuit(case)), tmp_path))
        for key in ("q035_fc", "q060_fc", "q085_fc", "qnet_fc"):
            assert abs(got[key] - sign * 1.425) < 0.005, f"{key}: {got.get(key)}"


def test_harness_refuses_a_deck_without_its_sources():
    with pytest.raises(AssertionError):
        harness("int_charge", ["vyu", "vyd", "vsu", "vsd", "vout", "vnothere"], "")
