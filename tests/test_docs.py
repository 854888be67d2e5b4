"""tools/docs.py: README.md, docs/datasheet.md and docs/runs.md's CI part equal their render from the committed
record (docs/run/), the open lists are signoff/pending's rows, the templates hold no figure outside a
placeholder, and a value the record lacks, a missing record file or a garbled line stops the render."""
import re
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import datasheet_rows as dr  # noqa: E402
import docs  # noqa: E402

CASES = ROOT / "tests" / "cases"


def unpack(name, dest):
    """A folder written out from a case file of '== PATH' sections (tests/cases/docs_*.txt)."""
    path = None
    for line in (CASES / name).read_text().splitlines(keepends=True):
        if line.startswith("== "):
            path = dest / line[3:].strip()
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text("")
        elif path is not None:
            with path.open("a") as fh:
                fh.write(line)
    return dest

# The specification's own constants, which a template may state as they are (4.0 GHz, 125 MHz, N = 32 has no
# unit, 1.2 V +-5 %, -40 to 125 C, the 200 fF load, the jitter band 10 kHz-62.5 MHz, div4's 500 MHz, the
# plan's phase-noise offset 1 MHz); the corners' supplies and temperatures and every row's limits are added from
# the configurations below.
SPEC_CONSTANTS = {"4.0 GHz", "4 GHz", "125 MHz", "1.2 V", "5 %", "125 °C", "200 fF", "10 kHz", "62.5 MHz",
                  "500 MHz", "1 MHz",
                  "80 %"}  # the 20-80 % edge of the locked ckout_edges row's definition
UNITS = (r"GHz|MHz|kHz|Hz|ps|fs|ns|µs|us|ms|s|min|mV|V|mW|µW|uW|W|µA|uA|nA|mA|pF|fF|nF|fC|kΩ|Ω|kOhm|dBc/Hz|"
         r"dBc|dB|%|°C|µm²|um2|core-minutes|CPU-minutes|CPU-s")
BARE = re.compile(r"(?<![\w.{\[/])[-+−]?\d[\d,]*(?:\.\d+)?\s?(?:" + UNITS + r")(?![\w/])")


def allowed():
    out = set(SPEC_CONSTANTS)
    import tomllib
    lim = tomllib.loads((ROOT / "signoff" / "pll.limits.toml").read_text())
    for c in lim["corner"]:
        out |= {f"{c['vdd']:g} V", f"{abs(c['temp']):g} °C"}
    for cfg in docs.CONFIGS:
        for s in dr.load_config(ROOT / cfg)["spec"]:
            for k in ("min", "max"):
                if s.get(k) is not None and s.get("unit"):
                    out.add(f"{abs(s[k]):g} {s['unit']}")
    return {a.replace("us", "µs") if a.endswith(" us") else a for a in out} | out


def bare_numbers(text):
    """Numbers with a unit in a template's prose: outside placeholders, generated blocks and fenced blocks (the
    block diagram, the commands)."""
    text = re.sub(r"(?ms)^```.*?^```", "", text)
    text = re.sub(r"\{\{[a-z_]+\}\}", "", text)
    text = docs._PLACE.sub("", text)
    return [m.group(0).lstrip("+-−").replace(",", "") for m in BARE.finditer(text)]


def test_committed_docs_equal_their_render_from_the_record():
    texts = docs.rendered()
    for target, text in texts.items():
        assert (ROOT / target).read_text() == text, (
            f"{target} differs from its render from docs/run: run `make docs` (python3 tools/docs.py render)")


def test_open_lists_are_the_pending_rows():
    keys = [k for k, _ in docs.pending_rows()]
    assert keys, "signoff/pending holds no row"
    readme = (ROOT / "README.md").read_text().split("## What stands open", 1)[1].split("\n## ", 1)[0]
    assert re.findall(r"(?m)^- `([^`]+)`: ", readme) == keys
    sheet = (ROOT / "docs" / "datasheet.md").read_text().split("## 10. What stands open", 1)[1]
    assert re.findall(r"(?m)^\| `([^`]+)` \| ", sheet) == keys


def test_templates_hold_no_bare_figure():
    ok = allowed()
    for src in docs.TARGETS.values():
        bad = [n for n in bare_numbers((ROOT / src).read_text()) if n not in ok]
        assert not bad, f"{src}: figures outside a placeholder: {bad}"


def test_the_bare_figure_check_catches_one():
    assert bare_numbers("hold error 4.7 ps at tt, {pll:loop.hold_err_ps@tt:.1f} ps") == ["4.7 ps"]
    assert bare_numbers("from 1.2 V and {=rss([a:b@tt], 2):.3f} ps") == ["1.2 V"]
    assert bare_numbers("```\n 2 kΩ\n```\nN = 32 and 8 bands") == []


def test_reference_jitter_is_the_root_sum_of_its_parts():
    rec = docs.Record()
    ref = rec.figure("ref", "jitter_fs", "tt")
    jit = rec.figure("row", "pll.jitter", "tt")
    got = docs.value(rec, "=rss([row:pll.jitter@tt], [ref:jitter_fs@tt] / 1000)")
    assert got == pytest.approx((jit ** 2 + (ref / 1000) ** 2) ** 0.5, rel=1e-12)
    assert got < jit + ref / 1000 * 0.2   # in power, far less than the plain sum
    assert docs.value(docs.Record(), "=rss(3, 4)") == 5


def case_record(tmp_path):
    return unpack("docs_record.txt", tmp_path / "run")


def case_run(tmp_path, monkeypatch):
    run = unpack("docs_signoff.txt", tmp_path / "signoff")
    monkeypatch.setattr(docs, "CONFIGS", (str(run / "configs" / "pll.toml"), str(run / "configs" / "drawn.toml")))
    return run


def test_case_record_renders_its_figures(tmp_path):
    rec = docs.Record(case_record(tmp_path))
    assert docs.fill(rec, "{pll:model.jitter_ps@ss_hot:.3f} ps") == "0.900 ps"
    assert docs.fill(rec, "{row:pll.ckout_duty.min@tt:.1f} to {row:pll.ckout_duty.max@tt:.1f}") == "48.0 to 51.5"
    assert docs.fill(rec, "{row:pll.static_phase_error@ff_cold:+.1f}") == "−3.0"
    assert docs.fill(rec, "{fig:drawn.pfd.area_um2:,.0f} µm²") == "1,000 µm²"
    assert docs.fill(rec, "{run:wall}, {run:cpu_min:.1f}") == "40 min 5 s, 150.5"
    assert docs.fill(rec, "{=[pll:loop.power_mw@tt] - [pll:vco.power_mw@tt]:.2f}") == "9.00"


@pytest.mark.parametrize("place, says", [
    ("{pll:model.jitter_ps@sf}", "no figure jitter_ps of bench model at sf"),
    ("{pll:model.nothing_ps@tt}", "no figure nothing_ps"),
    ("{row:pll.ckout_duty@tt}", "holds 2 values at tt"),
    ("{row:pll.no_row@tt}", "no row no_row"),
    ("{model:kp_hz_v@ss_hot}", "no model parameter kp_hz_v at ss_hot"),
    ("{fig:drawn.vco.area_um2}", "no report figure"),
    ("{ghost:x@tt}", "no namespace"),
    ("{=[pll:model.jitter_ps@tt] + [pll:loop.none@tt]:.2f}", "no figure none"),
    ("{=__import__('os'):.2f}", "not arithmetic"),
])
def test_a_value_the_record_lacks_stops_with_a_message(tmp_path, place, says):
    rec = docs.Record(case_record(tmp_path))
    with pytest.raises(docs.DocsError, match=re.escape(says)):
        docs.fill(rec, f"text {place} text")


@pytest.mark.parametrize("name", ["run.json", "printed.csv", "model.csv", "cpu.csv", "pll/spec/values.csv"])
def test_a_missing_record_file_stops(tmp_path, name):
    dest = case_record(tmp_path)
    (dest / name).unlink()
    with pytest.raises(docs.DocsError, match="no (record|values) file"):
        docs.Record(dest)


@pytest.mark.parametrize("name, line", [("printed.csv", "pll,model,tt,jitter_ps\n"),
                                        ("printed.csv", "pll,model,tt,jitter_ps,0.8x\n"),
                                        ("model.csv", "tt,i_p,1e-4,extra\n"),
                                        ("pll/spec/values.csv", "jitter,tt,zero,ps,configured\n")])
def test_a_garbled_record_line_stops(tmp_path, name, line):
    dest = case_record(tmp_path)
    with (dest / name).open("a") as fh:
        fh.write(line)
    with pytest.raises(docs.DocsError):
        docs.Record(dest)


def test_record_copies_a_run_folder_and_renders_from_it(tmp_path, monkeypatch):
    run = case_run(tmp_path, monkeypatch)
    out = tmp_path / "record"
    docs.record(run, "CI of case", "CI time: wall 40 min 5 s; CPU (user + system) 150.5 core-minutes",
                commit="0000000", out=out)
    rec = docs.Record(out)
    assert rec.meta["name"] == "CI of case" and rec.meta["wall_s"] == 2405 and rec.meta["cpu_min"] == 150.5
    assert rec.meta["configs"]["pll"]["verdict"] == "PASS"
    assert rec.figure("pll", "model.jitter_ps", "ss_hot") == 0.9
    assert rec.figure("pll", "loop.hold_err_ps", "tt") == 20.5
    assert rec.figure("model", "kp_hz_v", "tt") == pytest.approx(2.1e8)
    assert rec.figure("row", "pll.jitter", "tt") == 0.8
    table = docs.cpu_table(rec)
    assert "| pll |" not in table and "| model |" in table
    # the last row sums the rows above it
    rows = [ln.split("|") for ln in table.splitlines()[2:]]
    assert float(rows[-1][7]) == pytest.approx(sum(float(r[7]) for r in rows[:-1]), abs=0.05 * len(rows))
    rec.cpu.append({"config": "pll", "folder": "model", "runs": "1", "cpu_s": "1", "wall_s": "1", "own_s": ""})
    with pytest.raises(docs.DocsError, match="not spec/BENCH/POINT"):
        docs.cpu_table(rec)
    assert (out / "pll" / "spec" / "values.csv").read_text().startswith("# generated by tools/docs.py")


@pytest.mark.parametrize("remove, says", [
    ("pll/spec/loop", "no command.log of bench loop"),
    ("drawn/report.json", "report.json"),
    ("pll/spec/model/ss_hot/model/params_ss_hot.json", "no model parameters of ss_hot"),
    ("pll/spec/model/tt/run/ngspice.cpu", "holds no ngspice.cpu"),
    ("drawn/spec/values.csv", "the run of"),
    ("pll", "the run of"),
])
def test_record_stops_on_a_missing_section(tmp_path, monkeypatch, remove, says):
    run = case_run(tmp_path, monkeypatch)
    for cpu in (run / "pll").rglob("ngspice.cpu") if remove.endswith("ngspice.cpu") else ():
        cpu.unlink()
    target = run / remove
    if target.is_dir():
        shutil.rmtree(target)
    elif target.exists():
        target.unlink()
    with pytest.raises(docs.DocsError, match=re.escape(says)):
        docs.record(run, "CI of case", "CI time: wall 40 min 5 s; CPU (user + system) 150.5 core-minutes",
                    commit="0", out=tmp_path / "out")


def test_record_stops_on_an_unread_ci_time(tmp_path, monkeypatch):
    run = case_run(tmp_path, monkeypatch)
    with pytest.raises(docs.DocsError, match="not .ci/run's line"):
        docs.record(run, "CI of case", "forty minutes", commit="0", out=tmp_path / "out")


def test_first_clause_and_pending_rows(tmp_path):
    assert docs.first_clause("not met (a; b): x 3 MHz; more") == "not met (a; b): x 3 MHz"
    p = tmp_path / "pending"
    p.write_text("# comment\n\nKEY-1   reason one; more\nKEY-2\n")
    with pytest.raises(docs.DocsError, match="line 4 has a key and no reason"):
        docs.pending_rows(p)
    p.write_text("# comment\nKEY-1   reason one; more\n")
    assert docs.pending_rows(p) == [("KEY-1", "reason one; more")]
