"""loutick's datasheet: the electrical-characteristics table and the plots of doc/datasheet.md.

    python3 -m loutick.datasheet table --values RUN/spec/values.csv --commit SHA
    python3 -m loutick.datasheet sim   --run RUN --out build/ds_runs
    python3 -m loutick.datasheet plots --run RUN --own build/ds_runs --commit SHA

RUN is a folder that `signoff run signoff/loutick.toml` leaves (default build/signoff/loutick; CI writes
it on a clean clone). `make datasheet` runs the three steps; none of them is part of CI.

- table: reads the run's spec/values.csv (columns row, where, value, unit, netlist), the rows and limits
  of signoff/loutick.limits.toml and signoff/loutick.toml, signoff's verdict per row from the run's
  report.json when it lies beside spec/, and signoff/pending, and writes the table between the two
  marker lines of doc/datasheet.md. It judges nothing itself: a row's status is signoff's, or, without a
  report.json, whether signoff/pending lists it. A row that the run did not measure stays in the table
  and says so.
- sim: the few whole-clock transients that the signoff benches do not make, on the run's own model
  headers and netlists (spec/<bench>/<corner>/header.spice and cells.spice: the ring extracted, the
  other four blocks schematic) with the bench fixture of loutick/benches.py, at most two ngspice runs at
  once: supply current and duty against f at tt (the trimmed code, VCTRL 0.6 to 1.1 V), and four more
  supplies at each corner's 2 MHz point of the supply bench. Writes power.csv and supply.csv in its
  folder; a failed run fails the step.
- plots: PNGs of about 600 x 400 px into doc/, each titled with its run and view: tuning curves (tune
  bench), f against supply (supply bench and the sim step), start-up (startup bench's waveform at tt),
  duty and supply current against f (sim step; the tune bench's duty), and the mismatch spread of f
  (the clock bench's 30 samples). Model curves (--model-csv) and a phase-noise curve (--pnoise-csv)
  are drawn when given: the model and the phase-noise estimate are built elsewhere.

A missing file, a line that does not parse, or a run that fails stops the step with an error: no
figure is made up, left at zero or skipped in silence.
"""
import argparse
import csv
import hashlib
import json
import math
import re
import resource
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from loutick import benches, measure, spice

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_cold", "ff_hot")
BLOCKS = ("bias", "vtoi", "ring", "schmitt", "div2")
BEGIN = "<!-- BEGIN electrical characteristics: written by `python3 -m loutick.datasheet table`; do not edit by hand -->"
END = "<!-- END electrical characteristics -->"
FIG_BEGIN = "<!-- BEGIN figures: written by `python3 -m loutick.datasheet plots`; do not edit by hand -->"
FIG_END = "<!-- END figures -->"
VALUES_COLUMNS = ["row", "where", "value", "unit", "netlist"]
JOBS = 2                                    # ngspice runs at once, one thread each

# sim step: VCTRL points at tt (trimmed code) and the supplies added to the supply bench's three
POWER_VCTRL = (0.6, 0.7, 0.8, 0.9, 1.0, 1.1)
SUPPLY_EXTRA = (1.74, 1.77, 1.83, 1.86)
MIN_PERIODS = 3                             # whole periods under a duty and current figure


class DatasheetError(RuntimeError):
    """An input that is missing or cannot be read, or a run that failed."""


# -- inputs: signoff's files and the project's ----------------------------------------------------

def _text(path, what):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{what} {path} is missing")
    return path.read_text(errors="replace")


def _float(s, where):
    try:
        x = float(s)
    except (TypeError, ValueError):
        raise DatasheetError(f"{where}: {s!r} is not a number") from None
    return x


def read_values(path):
    """Rows of a signoff spec/values.csv as dicts (row, where, value as float, unit, netlist).

    The header must be exactly VALUES_COLUMNS; every value a finite number; at least one row."""
    text = _text(path, "values file")
    rows = list(csv.reader(text.splitlines()))
    if not rows or rows[0] != VALUES_COLUMNS:
        raise DatasheetError(f"{path}: header {rows[0] if rows else None} is not {VALUES_COLUMNS}")
    out = []
    for k, r in enumerate(rows[1:], start=2):
        if not r:
            continue
        if len(r) != len(VALUES_COLUMNS):
            raise DatasheetError(f"{path} line {k}: {len(r)} columns, expected {len(VALUES_COLUMNS)}")
        value = _float(r[2], f"{path} line {k}")
        if not math.isfinite(value):
            raise DatasheetError(f"{path} line {k}: value {r[2]!r} is not finite")
        if not r[0] or not r[1]:
            raise DatasheetError(f"{path} line {k}: empty row or where")
        out.append({"row": r[0], "where": r[1], "value": value, "unit": r[3], "netlist": r[4]})
    if not out:
        raise DatasheetError(f"{path}: no rows")
    return out


def read_specs(limits=ROOT / "signoff" / "loutick.limits.toml", project=ROOT / "signoff" / "loutick.toml"):
    """The [[spec]] rows of the locked limits file, then the project's, in file order, each a dict
    with 'locked' set; and the project's [[bench]] and [[cell]] tables."""
    specs = []
    for path, locked in ((limits, True), (project, False)):
        try:
            data = tomllib.loads(_text(path, "configuration"))
        except tomllib.TOMLDecodeError as exc:
            raise DatasheetError(f"{path}: {exc}") from None
        for s in data.get("spec", []):
            if "name" not in s or "figure" not in s:
                raise DatasheetError(f"{path}: a [[spec]] without name or figure: {s}")
            specs.append(dict(s, locked=locked))
        if not locked:
            project_data = data
    names = [s["name"] for s in specs]
    dup = {n for n in names if names.count(n) > 1}
    if dup:
        raise DatasheetError(f"rows named twice: {sorted(dup)}")
    return specs, project_data.get("bench", []), project_data.get("cell", [])


def read_pending(path=ROOT / "signoff" / "pending"):
    """{key: reason} of signoff/pending (comment lines start with #; key, spaces, reason)."""
    out = {}
    for k, line in enumerate(_text(path, "pending list").splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) != 2:
            raise DatasheetError(f"{path} line {k}: a key without a reason: {line!r}")
        out[parts[0]] = parts[1].strip()
    return out


def read_verdicts(report):
    """{row: 'pass' | 'fail'} from a signoff report.json's spec check; None when the file is absent."""
    report = Path(report)
    if not report.is_file():
        return None
    try:
        data = json.loads(report.read_text())
        items = data["checks"]["spec"]["items"]
    except (ValueError, KeyError, TypeError) as exc:
        raise DatasheetError(f"{report}: no spec items to read ({exc})") from None
    out = {}
    for it in items:
        if it.get("status") not in ("pass", "fail") or not it.get("name"):
            raise DatasheetError(f"{report}: a spec item without a name or a pass/fail status: {it}")
        out[it["name"]] = it["status"]
    return out


def check_inputs(report, root=ROOT):
    """Compare the hashes of ip/*.spice and benches/*.sp that signoff recorded in report.json with
    the files here; a difference is an error (the run is of another circuit). Returns a note."""
    report = Path(report)
    if not report.is_file():
        return "no report.json beside the run: its netlist was not compared with ip/"
    try:
        inputs = json.loads(report.read_text())["inputs"]
    except (ValueError, KeyError, TypeError) as exc:
        raise DatasheetError(f"{report}: no inputs to compare ({exc})") from None
    checked, differ = 0, []
    for name, digest in sorted(inputs.items()):
        if not (name.startswith("ip/") or name.startswith("benches/")):
            continue                      # the GDS carries a time stamp; its LVS is signoff's
        path = Path(root) / name
        if not path.is_file() or hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            differ.append(name)
        checked += 1
    if differ:
        raise DatasheetError(f"the run was made on other sources than these: {', '.join(differ)}")
    if not checked:
        raise DatasheetError(f"{report}: no ip/ or benches/ file among its inputs")
    return f"the run's {checked} netlist and bench files match this tree"


# -- command logs of the signoff benches -----------------------------------------------------------

_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_TUNE = re.compile(rf"^tune vctrl ({_NUM}) V: ({_NUM}) MHz, duty ({_NUM}|nan) %$")
_SUPPLY = re.compile(rf"^supply ({_NUM}) V: ({_NUM}) MHz at vctrl ({_NUM}) V$")
_VFOR = re.compile(rf"^vctrl for ({_NUM}) MHz at code ([01]{{2}}): ({_NUM}) V gives ({_NUM}) MHz$")
_FIG = re.compile(rf"^([A-Za-z_][A-Za-z0-9_]*) = ({_NUM}|nan)$")


def figures(text, where="log"):
    """{name: value} of the `name = value` lines; a name given twice is an error."""
    out = {}
    for line in text.splitlines():
        m = _FIG.match(line.strip())
        if m:
            if m.group(1) in out:
                raise DatasheetError(f"{where}: {m.group(1)} is printed twice")
            out[m.group(1)] = float(m.group(2))
    return out


def _code(text, where):
    fig = figures(text, where)
    if "code" not in fig:
        raise DatasheetError(f"{where}: no `code = N` line (the bench did not finish its trim)")
    code = fig["code"]
    if code not in (0, 1, 2, 3):
        raise DatasheetError(f"{where}: code = {code:g} is not a 2-bit code")
    return int(code)


def parse_tune(text, where="tune log"):
    """(code, vctrl V, f MHz, duty %) from the tune bench's command.log: every `tune vctrl` line.

    A `tune vctrl` line that does not parse, fewer than two points, a VCTRL that does not increase,
    or a duty that is not a number where f is not 0 is an error."""
    code = _code(text, where)
    pts = []
    for line in text.splitlines():
        s = line.strip()
        if not s.startswith("tune vctrl"):
            continue
        m = _TUNE.match(s)
        if not m:
            raise DatasheetError(f"{where}: cannot read {s!r}")
        v, f, d = float(m.group(1)), float(m.group(2)), float(m.group(3))
        if f < 0 or (f > 0 and not math.isfinite(d)):
            raise DatasheetError(f"{where}: {s!r}: a frequency without its duty")
        pts.append((v, f, d))
    if len(pts) < 2:
        raise DatasheetError(f"{where}: {len(pts)} tuning point(s); the sweep did not run")
    v = np.array([p[0] for p in pts])
    if not np.all(np.diff(v) > 0):
        raise DatasheetError(f"{where}: VCTRL does not increase along the sweep")
    return code, v, np.array([p[1] for p in pts]), np.array([p[2] for p in pts])


def parse_vctrl_for(text, target, where="log"):
    """(code, vctrl V, f MHz) of the bench's `vctrl for TARGET MHz at code CC` line."""
    code = _code(text, where)
    hits = []
    for line in text.splitlines():
        m = _VFOR.match(line.strip())
        if m and abs(float(m.group(1)) - target) < 1e-9:
            hits.append((int(m.group(2), 2), float(m.group(3)), float(m.group(4))))
    if len(hits) != 1:
        raise DatasheetError(f"{where}: {len(hits)} `vctrl for {target:g} MHz` lines, expected one")
    if hits[0][0] != code:
        raise DatasheetError(f"{where}: the VCTRL search ran at code {hits[0][0]}, the trim chose {code}")
    return hits[0]


def parse_supply(text, where="supply log"):
    """(code, vctrl V, {vdd V: f MHz}) from the supply bench's command.log: its three supplies at
    one VCTRL (1.71, 1.80 and 1.89 V must all be there, at the same VCTRL)."""
    code, v, _ = parse_vctrl_for(text, 2.0, where)
    pts = {}
    for line in text.splitlines():
        s = line.strip()
        if not s.startswith("supply "):
            continue
        m = _SUPPLY.match(s)
        if not m:
            raise DatasheetError(f"{where}: cannot read {s!r}")
        vdd, f, vc = (float(m.group(k)) for k in (1, 2, 3))
        if abs(vc - v) > 5e-5:
            raise DatasheetError(f"{where}: supply {vdd} V ran at VCTRL {vc} V, not the {v} V found for 2 MHz")
        pts[round(vdd, 3)] = f
    if sorted(pts) != [1.71, 1.8, 1.89]:
        raise DatasheetError(f"{where}: supplies {sorted(pts)}, expected 1.71, 1.8 and 1.89 V")
    return code, v, pts


def en_rise(deck_text, where="deck"):
    """The time (s) at which EN's one rise starts in a deck's `VEN en_s 0 pwl(...)` source: the last
    breakpoint before its 50% crossing, the instant the startup bench counts from."""
    lines = [ln for ln in deck_text.splitlines() if ln.split()[:1] == ["VEN"]]
    if len(lines) != 1:
        raise DatasheetError(f"{where}: {len(lines)} VEN lines, expected one")
    m = re.search(r"pwl\(([^)]*)\)", lines[0], re.IGNORECASE)
    if not m:
        raise DatasheetError(f"{where}: VEN is not a pwl source: {lines[0]!r}")
    nums = [_float(x, where) for x in m.group(1).split()]
    if len(nums) < 4 or len(nums) % 2:
        raise DatasheetError(f"{where}: VEN's pwl has {len(nums)} numbers")
    t, v = np.array(nums[0::2]), np.array(nums[1::2])
    top = v.max()
    if top <= 0:
        raise DatasheetError(f"{where}: EN never rises")
    r = measure.crossings(t, v, 0.5 * top, "rise")
    if r.size != 1:
        raise DatasheetError(f"{where}: EN rises {r.size} times")
    return float(t[t < r[0]][-1])


def sample_figures(folder, bench="clock", corner="tt", name="f_mhz"):
    """[(sample number, value)] of NAME in every <bench>/<corner>_sample_N/post.log (or run.log) of a
    run's spec folder; samples must be numbered 1..N with none missing."""
    folder = Path(folder) / bench
    pat = re.compile(rf"^{re.escape(corner)}_sample_(\d+)$")
    found = []
    for d in sorted(folder.glob(f"{corner}_sample_*")):
        m = pat.match(d.name)
        if not m:
            continue
        n = int(m.group(1))
        fig = {}
        for log in ("post.log", "run.log"):
            if (d / log).is_file():
                fig.update(figures((d / log).read_text(errors="replace"), str(d / log)))
        if name not in fig:
            raise DatasheetError(f"{d}: no `{name} = ...` line in post.log or run.log")
        found.append((n, fig[name]))
    if not found:
        raise DatasheetError(f"no {corner}_sample_* folders under {folder}")
    found.sort()
    if [n for n, _ in found] != list(range(1, len(found) + 1)):
        raise DatasheetError(f"{folder}: samples {[n for n, _ in found]} are not 1..{len(found)}")
    return found


def ring_view(cells_text):
    """'extracted' or 'schematic': how the ring stands in a netlist that signoff wrote (the comment
    line above `.subckt ring`)."""
    lines = cells_text.splitlines()
    for k, ln in enumerate(lines):
        if ln.lower().startswith(".subckt ring "):
            above = lines[k - 1].lower() if k else ""
            return "extracted" if "extracted" in above else "schematic"
    raise DatasheetError("the netlist has no .subckt ring")


# -- the table --------------------------------------------------------------------------------------

def fmt(x):
    """A figure to 4 significant digits, as signoff's table prints it."""
    if x == 0:
        return "0"
    return f"{x:.4g}"


def limit_text(spec):
    lo, hi = spec.get("min"), spec.get("max")
    if lo is not None and hi is not None:
        return f"{lo:g} to {hi:g}"
    if lo is not None:
        return f">= {lo:g}"
    if hi is not None:
        return f"<= {hi:g}"
    return "none (reported)"


def spread(entries):
    """(min, typ, max) cells of one row's values.csv entries: typ is the tt figure, min and max the
    least and greatest over the corners (or samples), each with where it was read."""
    if not entries:
        return "-", "-", "-"
    typ = [e for e in entries if e["where"] == "tt"]
    typ_s = fmt(typ[0]["value"]) if typ else "-"
    if len(entries) == 1:
        e = entries[0]
        if e["where"] == "tt":
            return "-", typ_s, "-"
        one = f"{fmt(e['value'])} ({e['where']})"
        return one, typ_s, one
    lo = min(entries, key=lambda e: e["value"])
    hi = max(entries, key=lambda e: e["value"])
    if lo["value"] == hi["value"]:
        same = f"{fmt(lo['value'])} (all {len(entries)})"
        return same, typ_s, same
    return (f"{fmt(lo['value'])} ({lo['where']})", typ_s, f"{fmt(hi['value'])} ({hi['where']})")


WHOLE = "ring extracted, rest schematic"


def bench_cells(bench, benches_cfg, root=ROOT):
    """The leaf blocks a bench simulates: a command bench's `cell` list, or the subcircuits that a
    plain deck instantiates (the top cell counts as all five)."""
    cfg = {b["name"]: b for b in benches_cfg}
    if bench not in cfg:
        return None
    b = cfg[bench]
    if "command" in b:
        cells = b.get("cell", [])
        return [cells] if isinstance(cells, str) else list(cells)
    deck = _text(Path(root) / b["deck"], "deck")
    used = set()
    for ln in deck.splitlines():
        parts = ln.split()
        if parts and parts[0][:1] in "xX" and len(parts) > 2:
            sub = parts[-1] if "=" not in parts[-1] else next(p for p in reversed(parts) if "=" not in p)
            if sub == "loutick":
                used.update(BLOCKS)
            elif sub in BLOCKS:
                used.add(sub)
    return [c for c in BLOCKS if c in used]


def view_of(spec, entries, benches_cfg, cells_cfg, root=ROOT):
    """The view of a row's figures: 'model', 'extracted', 'schematic', or the whole clock's mix."""
    bench = spec["figure"].split(".")[0]
    nets = {e["netlist"] for e in entries}
    if nets == {"model"} or bench == "model":
        return "model"
    cells = bench_cells(bench, benches_cfg, root)
    if not cells:
        return "bench not built"
    drawn = {c["name"] for c in cells_cfg if c.get("layout")}
    ext = [c for c in cells if c in drawn]
    sch = [c for c in cells if c not in drawn]
    if set(cells) == set(BLOCKS) and ext == ["ring"]:
        return ("estimate (.noise x ISF), " if bench == "pnoise" else "") + WHOLE
    if not ext:
        return "schematic (" + ", ".join(cells) + ")"
    if not sch:
        return "extracted (" + ", ".join(ext) + ")"
    return ", ".join(ext) + " extracted; " + ", ".join(sch) + " schematic"


def status_of(spec, entries, verdicts, pending):
    key = f"loutick:spec:{spec['name']}"
    listed = key in pending
    if not entries:
        if spec.get("stretch"):
            return "**not measured** in this run (stretch row: gates nothing)"
        return "**not measured** in this run" + ("; listed in signoff/pending" if listed else
                                                  "; NOT listed in signoff/pending")
    if spec.get("stretch"):
        return "reported (stretch)"
    if verdicts is not None:
        if spec["name"] not in verdicts:
            raise DatasheetError(f"row {spec['name']} has figures but no verdict in report.json")
        if verdicts[spec["name"]] == "pass":
            return "met" + (" (still listed in signoff/pending)" if listed else "")
        return "**not met**" + ("; listed in signoff/pending" if listed else "; NOT listed in signoff/pending")
    return "**listed as not met** in signoff/pending" if listed else "not listed in signoff/pending"


def table_block(values, specs, benches_cfg, cells_cfg, pending, verdicts, commit, source, input_note,
                root=ROOT):
    """The markdown between BEGIN and END: the header sentence, the table, the open rows."""
    by_row = {}
    for e in values:
        by_row.setdefault(e["row"], []).append(e)
    known = {s["name"] for s in specs}
    extra = sorted(set(by_row) - known)
    if extra:
        raise DatasheetError(f"values.csv has rows that no configuration defines: {extra}")
    verdict_src = ("signoff's verdict per row (report.json)" if verdicts is not None
                   else "whether signoff/pending lists the row (no report.json beside this values.csv)")
    out = [BEGIN, "",
           f"Figures from `signoff run signoff/loutick.toml` on commit **{commit}** ({source}; {input_note}). "
           "Min and max are the least and greatest over the corners the row is judged at (or over its "
           "mismatch samples), each with where it was read; typ is the tt figure. Status: " + verdict_src + ".",
           ""]
    groups = (("Rows of the specification (locked, signoff/loutick.limits.toml)", True),
              ("The project's own rows (signoff/loutick.toml: EN falling, power-up, IREF late, modes, low end, margins)",
               False))
    views = set()
    for title, locked in groups:
        out += [f"**{title}**", "",
                "| row | parameter | min | typ | max | unit | limit | view | bench | status |",
                "|---|---|---|---|---|---|---|---|---|---|"]
        for s in specs:
            if s["locked"] != locked:
                continue
            entries = by_row.get(s["name"], [])
            lo, typ, hi = spread(entries)
            unit = s.get("unit", entries[0]["unit"] if entries else "")
            if s.get("samples") and s.get("statistic"):
                lo = hi = "-"
                typ = (f"{fmt(entries[0]['value'])} ({entries[0]['where']})" if entries else "-")
            view = view_of(s, entries, benches_cfg, cells_cfg, root)
            views.add(view)
            bench = s["figure"].split(".")[0]
            status = status_of(s, entries, verdicts, pending)
            about = s.get("about", "").replace("|", "/")
            out.append(f"| {s['name']} | {about} | {lo} | {typ} | {hi} | {unit} | {limit_text(s)} | "
                       f"{view} | `{bench}` | {status} |")
        out.append("")
    if WHOLE in views:
        out += [f"View \"{WHOLE}\": the whole clock with the drawn ring's extracted netlist (layout/ring.py, "
                "Magic's capacitance extraction; signoff/loutick.toml gives the ring its layout key) and bias, "
                "vtoi, schmitt and div2 as schematic transistors with junction areas and wire estimates. "
                "signoff's values.csv calls this view \"schematic\", since four of the five blocks are.", ""]
    open_rows = [(k, r) for k, r in pending.items() if k.startswith("loutick:spec:")]
    other = [(k, r) for k, r in pending.items() if not k.startswith("loutick:")]
    out += ["**Rows open in signoff/pending** (the project's list of rows not met or not measured, with "
            "figures, attempts and reasons, as it stands beside this table):", ""]
    out += [f"- `{k.split(':')[-1]}`: {r}" for k, r in open_rows] or ["- none"]
    out += ["", "**Other open items in signoff/pending** (parts not built and the project's own figures not "
            "met):", ""]
    out += [f"- `{k}`: {r}" for k, r in other] or ["- none"]
    out += ["", END]
    return "\n".join(out) + "\n"


def replace_block(doc_text, block, begin=BEGIN, end=END):
    """doc_text with the lines from `begin` to `end` (both included) replaced by `block`; the two
    markers must each appear exactly once, in that order."""
    if doc_text.count(begin) != 1 or doc_text.count(end) != 1:
        raise DatasheetError(f"the document must hold each marker once: {begin!r} and {end!r}")
    a = doc_text.index(begin)
    b = doc_text.index(end) + len(end)
    if b <= a:
        raise DatasheetError("the end marker comes before the begin marker")
    if b < len(doc_text) and doc_text[b] == "\n":
        b += 1
    return doc_text[:a] + block + doc_text[b:]


def cmd_table(a):
    values_path = Path(a.values)
    values = read_values(values_path)
    specs, benches_cfg, cells_cfg = read_specs()
    pending = read_pending()
    report = values_path.resolve().parent.parent / "report.json"
    verdicts = read_verdicts(report)
    note = check_inputs(report)
    # a run folder beside the values shows how signoff simulated the ring (--schematic drops the layout)
    nets = sorted(values_path.resolve().parent.glob("*/*/cells.spice"))
    if nets and ring_view(nets[0].read_text(errors="replace")) == "schematic":
        cells_cfg = [c for c in cells_cfg if c.get("name") != "ring"]
        note += "; the run simulated the ring's schematic"
    block = table_block(values, specs, benches_cfg, cells_cfg, pending, verdicts, a.commit,
                        a.source or f"{values_path}", note)
    doc = Path(a.doc)
    doc.write_text(replace_block(_text(doc, "datasheet"), block))
    print(f"table: {len(values)} figures of {len({v['row'] for v in values})} rows written into {doc} "
          f"({note})")


# -- the sim step ------------------------------------------------------------------------------------

def _header_env(folder, out, corner):
    """An Environment on the header.spice and cells.spice that signoff wrote into a bench's folder."""
    folder = Path(folder)
    header = _text(folder / "header.spice", "model header")
    cells = _text(folder / "cells.spice", "netlist")
    vdd = re.findall(rf"^\.param vdd=({_NUM})\s*$", header, re.M)
    temp = re.findall(rf"^\.temp ({_NUM})\s*$", header, re.M)
    if len(vdd) != 1 or len(temp) != 1:
        raise DatasheetError(f"{folder}/header.spice: no single .param vdd and .temp")
    env = spice.Environment(header=folder / "header.spice", netlist=folder / "cells.spice",
                            dir=Path(out) / corner, corner=corner, vdd=float(vdd[0]), temp=float(temp[0]))
    return env, ring_view(cells)


def power_point(b, vctrl, code):
    """(f MHz, duty %, idd uA, periods) of one whole-clock run at (vctrl, code), read as the power
    bench reads idd: the supply source's current, IREF included, over whole periods from its window's
    start."""
    vdd = b.env.vdd
    t0, t1 = (benches.T0_SLOW, benches.T1_SLOW) if vctrl < 0.7 else (benches.T0, benches.T1)
    r = b.clock(vctrl, code, tstop=t1, tag=f"_v{vctrl:.2f}".replace(".", "p"),
                vectors=("v(clkout)", "i(vdds)"))
    clk = r.v["v(clkout)"]
    edges = measure.crossings(r.t, clk, vdd / 2, "rise")
    edges = edges[(edges >= t0) & (edges <= t1)]
    if edges.size < MIN_PERIODS + 1:
        raise DatasheetError(f"VCTRL {vctrl} V, code {code:02b}: {max(edges.size - 1, 0)} whole periods in "
                             f"{t0 * 1e6:g} to {t1 * 1e6:g} us, fewer than {MIN_PERIODS}")
    f = measure.frequency_mhz(r.t, clk, vdd, t0, t1)
    duty = measure.duty_pct(r.t, clk, vdd, t0, t1)
    idd = -measure.average_ua(r.t, r.v["i(vdds)"], edges[0], edges[-1])
    return f, duty, idd, int(edges.size - 1)


def cmd_sim(a):
    run = Path(a.run) / "spec"
    out = Path(a.out)
    out.mkdir(parents=True, exist_ok=True)
    print(check_inputs(Path(a.run) / "report.json"))
    jobs = []
    # duty and supply current against f at tt: the trimmed code of the tune bench at tt
    code_tt = parse_tune(_text(run / "tune" / "tt" / "command.log", "tune log"), "tune/tt")[0]
    env, view = _header_env(run / "tune" / "tt", out, "tt")
    b_tt = benches.Bench(env, "ds_power")
    for v in POWER_VCTRL:
        jobs.append(("power", "tt", v, code_tt, b_tt, view))
    # four more supplies at each corner's 2 MHz point of the supply bench
    for c in CORNERS:
        code, v, _ = parse_supply(_text(run / "supply" / c / "command.log", "supply log"), f"supply/{c}")
        env, view = _header_env(run / "supply" / c, out, c)
        b = benches.Bench(env, "ds_supply")
        for vdd in SUPPLY_EXTRA:
            jobs.append(("supply", c, (v, vdd), code, b, view))

    def one(job):
        kind, corner, p, code, b, view = job
        t = time.monotonic()
        if kind == "power":
            res = power_point(b, p, code)
        else:
            res = (b.f_only(p[0], code, vdd=p[1]),)
        dt = time.monotonic() - t
        print(f"sim {kind} {corner} code {code:02b} {p}: {res} ({dt:.0f} s)", flush=True)
        return res, dt

    cpu0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    t0 = time.monotonic()
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        results = list(pool.map(one, jobs))
    cpu1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (cpu1.ru_utime + cpu1.ru_stime) - (cpu0.ru_utime + cpu0.ru_stime)
    with open(out / "power.csv", "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(["corner", "code", "vctrl_v", "f_mhz", "duty_pct", "idd_ua", "periods", "ring", "seconds"])
        for (kind, corner, p, code, _, view), (res, dt) in zip(jobs, results):
            if kind == "power":
                w.writerow([corner, code, p, f"{res[0]:.5g}", f"{res[1]:.5g}", f"{res[2]:.5g}", res[3], view,
                            f"{dt:.0f}"])
    with open(out / "supply.csv", "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(["corner", "code", "vctrl_v", "vdd_v", "f_mhz", "ring", "seconds"])
        for (kind, corner, p, code, _, view), (res, dt) in zip(jobs, results):
            if kind == "supply":
                w.writerow([corner, code, p[0], p[1], f"{res[0]:.5g}", view, f"{dt:.0f}"])
    (out / "sim.log").write_text(
        f"transients {len(jobs)}; wall {time.monotonic() - t0:.0f} s; ngspice CPU {cpu:.0f} s; "
        f"run folder {a.run}\n")
    print(f"sim: {len(jobs)} transients, {time.monotonic() - t0:.0f} s wall, {cpu:.0f} s of ngspice CPU; "
          f"{out}/power.csv, {out}/supply.csv")


def read_csv_rows(path, columns):
    text = _text(path, "table")
    rows = list(csv.DictReader(text.splitlines()))
    if not rows:
        raise DatasheetError(f"{path}: no rows")
    missing = [c for c in columns if c not in rows[0]]
    if missing:
        raise DatasheetError(f"{path}: no column(s) {missing}")
    return rows


# -- plots --------------------------------------------------------------------------------------------

COLOURS = {"tt": "tab:blue", "ss_cold": "tab:orange", "ff_hot": "tab:red"}
PNG_LIMIT = 60_000                          # bytes


def _figure(title, caption):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6.0, 4.0), dpi=100)
    ax.set_title(title, fontsize=9.5)
    cap = fig.text(0.01, 0.01, caption, fontsize=6.5, ha="left", va="bottom", wrap=True)
    ax.grid(True, lw=0.4, alpha=0.5)
    return fig, ax, cap


def _figure2(title, ratios=(1, 1)):
    """Two panels sharing the time or frequency axis, with the caption line at the bottom."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axes = plt.subplots(2, 1, figsize=(6.0, 4.0), dpi=100, sharex=True,
                             gridspec_kw={"height_ratios": ratios})
    fig.suptitle(title, fontsize=9.5)
    cap = fig.text(0.01, 0.01, "", fontsize=6.5, ha="left", va="bottom", wrap=True)
    for a in axes:
        a.grid(True, lw=0.4, alpha=0.5)
        a.tick_params(labelsize=8)
    fig.subplots_adjust(hspace=0.1)
    return fig, axes, cap


def _save(fig, path):
    """Write the figure as a PNG of at most 128 colours (line plots need no more; it keeps the file
    small) and fail when it is over PNG_LIMIT."""
    import io
    import matplotlib.pyplot as plt
    from PIL import Image
    fig.subplots_adjust(bottom=0.22)
    buf = io.BytesIO()
    fig.savefig(buf, format="png", dpi=100)
    plt.close(fig)
    img = Image.open(buf).convert("RGB").quantize(colors=128)
    img.save(path, optimize=True)
    size = Path(path).stat().st_size
    if size > PNG_LIMIT:
        raise DatasheetError(f"{path}: {size} bytes, over the {PNG_LIMIT} allowed")
    return size


def read_model_csv(path):
    """{corner: {code: (vctrl, f)}} from a model CSV (columns corner, code, vctrl_v, f_mhz)."""
    rows = read_csv_rows(path, ["corner", "code", "vctrl_v", "f_mhz"])
    out = {}
    for k, r in enumerate(rows, start=2):
        c, code = r["corner"], int(_float(r["code"], f"{path} line {k}"))
        out.setdefault(c, {}).setdefault(code, []).append(
            (_float(r["vctrl_v"], f"{path} line {k}"), _float(r["f_mhz"], f"{path} line {k}")))
    return {c: {code: tuple(np.array(x) for x in zip(*sorted(p))) for code, p in d.items()}
            for c, d in out.items()}


def model_available():
    return (ROOT / "loutick" / "model.py").is_file()


def plot_tuning(run, label, path, model_csv=None, view=WHOLE):
    fig, ax, cap = _figure(f"f(VCTRL) at each corner's trimmed code\n{view} ({label})", "")
    notes = []
    trimmed = {}
    for c in CORNERS:
        code, v, f, _ = parse_tune(_text(run / "tune" / c / "command.log", "tune log"), f"tune/{c}")
        trimmed[c] = code
        ax.plot(v, f, "o-", ms=3, color=COLOURS[c], label=f"{c}, code {code:02b} (transistors)")
    if model_csv:
        model = read_model_csv(model_csv)
        for c in CORNERS:
            if trimmed[c] not in model.get(c, {}):
                raise DatasheetError(f"{model_csv}: no model curve at {c}, code {trimmed[c]:02b}")
            for code, (v, f) in sorted(model[c].items()):
                if code == trimmed[c]:
                    ax.plot(v, f, "--", lw=1.0, color=COLOURS[c])
                elif c == "tt":
                    ax.plot(v, f, ":", lw=0.8, color="0.5")
        ax.plot([], [], "k--", lw=1.0, label="model, trimmed code")
        ax.plot([], [], ":", lw=0.8, color="0.5", label="model, other codes at tt")
        notes.append(f"Dashed and dotted: the model ({Path(model_csv).name})")
    else:
        notes.append("Transistor runs only" + (": the model's curves are drawn from --model-csv"
                                                if model_available() else ": the model is not built"))
    ax.axhspan(1.0, 4.0, color="0.93", zorder=0)
    ax.set_xlabel("VCTRL (V)")
    ax.set_ylabel("CLKOUT frequency (MHz)")
    ax.legend(fontsize=7, loc="upper left")
    cap.set_text(f"Tune bench of {label}: VCTRL 0.5 to 1.1 V in 50 mV steps at each corner's trimmed "
                 f"code (shaded: 1 to 4 MHz). " + "; ".join(notes) + ".")
    return _save(fig, path)


def plot_supply(run, own, label, path, view=WHOLE):
    fig, ax, cap = _figure(f"f against VDD at the 2 MHz point; {view}", "")
    rows = read_csv_rows(own / "supply.csv", ["corner", "code", "vctrl_v", "vdd_v", "f_mhz"])
    for c in CORNERS:
        code, v, pts = parse_supply(_text(run / "supply" / c / "command.log", "supply log"), f"supply/{c}")
        extra = [r for r in rows if r["corner"] == c]
        if not extra:
            raise DatasheetError(f"{own}/supply.csv has no runs at {c}")
        for r in extra:
            if int(r["code"]) != code or abs(float(r["vctrl_v"]) - v) > 1e-6:
                raise DatasheetError(f"{own}/supply.csv: {c} ran at another code or VCTRL than the supply bench")
        allp = dict(pts)
        allp.update({round(float(r["vdd_v"]), 3): float(r["f_mhz"]) for r in extra})
        vdd = np.array(sorted(allp))
        f = np.array([allp[x] for x in vdd])
        pct = 100 * (f / pts[1.8] - 1)
        ax.plot(vdd, pct, "-", color=COLOURS[c], lw=1,
                label=f"{c}: code {code:02b}, VCTRL {v:.3f} V, {pts[1.8]:.3f} MHz at 1.80 V")
        ax.plot(list(pts), [100 * (pts[x] / pts[1.8] - 1) for x in pts], "o", color=COLOURS[c], ms=4)
        ax.plot([float(r["vdd_v"]) for r in extra], [100 * (float(r["f_mhz"]) / pts[1.8] - 1) for r in extra],
                "x", color=COLOURS[c], ms=5)
    ax.set_xlabel("VDD (V)")
    ax.set_ylabel("f / f(1.80 V) - 1 (%)")
    ax.legend(fontsize=7)
    cap.set_text(f"Dots: supply bench of {label} (1.71, 1.80, 1.89 V); crosses: runs of "
                 f"`python3 -m loutick.datasheet sim` on that run's netlists (1.74 to 1.86 V), same code and "
                 f"VCTRL. The supply_pushing row allows a spread (max - min) of 12% of f(1.80 V).")
    return _save(fig, path)


def startup_wave(run):
    """(t, CLKOUT, t_en, vdd) of the startup bench's EN-step run at tt in a run folder."""
    folder = run / "startup" / "tt"
    dats = sorted(folder.glob("startup_*_start.dat"))
    if len(dats) != 1:
        raise DatasheetError(f"{folder}: {len(dats)} startup_*_start.dat files, expected one")
    deck = dats[0].with_suffix(".sp")
    t_en = en_rise(_text(deck, "startup deck"), str(deck))
    t, v = spice.read_dat(dats[0], ["v(clkout)"])
    vdd = figures(_text(folder / "header.spice", "model header").replace(".param vdd=", "vdd = "))
    if "vdd" not in vdd:
        raise DatasheetError(f"{folder}/header.spice: no .param vdd")
    return t, v["v(clkout)"], t_en, vdd["vdd"], dats[0].name


def plot_startup(run, label, path, view=WHOLE):
    t, clk, t_en, vdd, name = startup_wave(run)
    text = _text(run / "startup" / "tt" / "command.log", "startup log")
    log = figures(text, "startup/tt")
    _, vc, f1 = parse_vctrl_for(text, 1.0, "startup/tt")
    for key in ("first_edge_us", "settle_err_pct"):
        if key not in log:
            raise DatasheetError(f"startup/tt/command.log: no `{key} = ...` line")
    edge = measure.first_edge_us(t, clk, vdd, t_en, t[-1])
    if abs(edge - log["first_edge_us"]) > 2e-4:
        raise DatasheetError(f"first edge {edge:.4f} us from {name}, {log['first_edge_us']} us in the bench's "
                             "log: the waveform is not the run the log reports")
    per = measure.periods(t, clk, vdd, t_en, t[-1])
    if per.size < 2:
        raise DatasheetError(f"{name}: {per.size} whole CLKOUT periods after EN's step")
    rises = measure.crossings(t, clk, 0.5 * vdd, "rise")
    rises = rises[rises >= t_en][:per.size]
    fig, (a1, a2), cap = _figure2(f"CLKOUT after EN rises, tt, 1 MHz point; {view}", (1.6, 1))
    sel = t >= t_en - 1e-6
    a1.plot((t[sel] - t_en) * 1e6, clk[sel], lw=0.8, color="tab:blue")
    a1.set_ylabel("CLKOUT (V)", fontsize=8)
    a2.plot((rises - t_en) * 1e6, 1e-6 / per, "s-", ms=3, lw=0.6, color="tab:purple", label="1/T of each period")
    a2.set_ylabel("1/T (MHz)", fontsize=8)
    lo, hi = float(np.min(1e-6 / per)), float(np.max(1e-6 / per))
    a2.set_ylim(lo - 1.6 * (hi - lo) - 0.01, hi + 0.2 * (hi - lo) + 0.01)
    for a in (a1, a2):
        a.axvline(0, color="k", lw=0.6, ls=":")
        a.axvline(edge, color="tab:green", lw=0.8, ls="--")
        a.axvline(5.0, color="tab:red", lw=0.8, ls="--")
    a2.plot([], [], "k:", lw=0.6, label="EN's 2 ns step starts")
    a2.plot([], [], "--", color="tab:green", lw=0.8, label=f"first full-swing edge, {edge:.3f} us")
    a2.plot([], [], "--", color="tab:red", lw=0.8, label="5 us: settling judged from here")
    a2.legend(fontsize=6.5, loc="lower right", ncol=2)
    a2.set_xlabel("time after EN's step (us)", fontsize=8)
    cap.set_text(f"Startup bench of {label}, tt, {name}: VCTRL {vc:.4f} V ({f1:.3f} MHz), EN low "
                 f"for 10 us, then a 2 ns step. The bench read first_edge_us = "
                 f"{log['first_edge_us']:.4f}, settle_err_pct = {log['settle_err_pct']:.4f}.")
    return _save(fig, path)


def plot_duty_idd(run, own, label, path, view=WHOLE):
    rows = read_csv_rows(own / "power.csv", ["corner", "code", "vctrl_v", "f_mhz", "duty_pct", "idd_ua"])
    rows = [r for r in rows if r["corner"] == "tt"]
    if len(rows) < 2:
        raise DatasheetError(f"{own}/power.csv: {len(rows)} runs at tt")
    f = np.array([float(r["f_mhz"]) for r in rows])
    duty = np.array([float(r["duty_pct"]) for r in rows])
    idd = np.array([float(r["idd_ua"]) for r in rows])
    code = {int(r["code"]) for r in rows}
    if len(code) != 1:
        raise DatasheetError(f"{own}/power.csv: runs at codes {sorted(code)}, expected one")
    code_tt, vt, ft, _ = parse_tune(_text(run / "tune" / "tt" / "command.log", "tune log"), "tune/tt")
    if code != {code_tt}:
        raise DatasheetError(f"{own}/power.csv ran code {code.pop():02b}, the tune bench trimmed {code_tt:02b} at tt")
    # the same deck as the tune bench's point at that VCTRL (one more vector saved): the same frequency
    agree = []
    for r, fr in zip(rows, f):
        k = np.nonzero(np.isclose(vt, float(r["vctrl_v"])))[0]
        if k.size:
            agree.append(abs(fr / ft[k[0]] - 1) * 100)
    fig, (a1, a2), cap = _figure2(f"Supply current and duty against f, tt, code {code_tt:02b}; "
                             f"{view}")
    a1.plot(f, idd, "o-", ms=3, color="tab:blue", label="tt (these runs)")
    ptext = _text(run / "power" / "tt" / "command.log", "power log")
    pfig = figures(ptext, "power/tt")
    if "idd_ua" not in pfig:
        raise DatasheetError("power/tt/command.log: no `idd_ua = ...` line")
    _, _, f4 = parse_vctrl_for(ptext, 4.0, "power/tt")
    a1.plot([f4], [pfig["idd_ua"]], "*", ms=9, color="tab:green",
            label=f"power bench: {pfig['idd_ua']:.3f} uA at {f4:.3f} MHz")
    a1.plot([4.0], [9.0], "v", ms=7, color="tab:red", label="idd limit: 9 uA at 4 MHz")
    a1.set_ylim(0, 10)
    a1.set_ylabel("IDD incl. IREF (uA)", fontsize=8)
    a1.legend(fontsize=7, loc="upper left")
    for c in CORNERS:
        _, _, fc, dc = parse_tune(_text(run / "tune" / c / "command.log", "tune log"), f"tune/{c}")
        sel = (fc >= 1.0) & (fc <= 4.0)
        a2.plot(fc[sel], dc[sel], ".", color=COLOURS[c], ms=4, label=f"{c} (tune bench)")
    a2.plot(f, duty, "o-", ms=3, color="k", lw=0.8, label="tt (these runs)")
    a2.set_ylim(48, 52)
    a2.set_ylabel("duty (%)", fontsize=8)
    a2.set_xlabel("CLKOUT frequency (MHz)", fontsize=8)
    a2.legend(fontsize=6.5, ncol=4, loc="lower center")
    same = (f"; their f is within {max(agree):.3f}% of the tune bench's at the same VCTRL" if agree else "")
    cap.set_text(f"Runs of `python3 -m loutick.datasheet sim` on the tt netlist of {label}: VCTRL "
                 f"{', '.join(r['vctrl_v'] for r in rows)} V; the supply source's current (IREF "
                 f"included) over whole periods{same}. Duty dots: tune bench, 1 to 4 MHz.")
    return _save(fig, path)


def plot_mismatch(run, label, path, values=None, view=WHOLE):
    samples = sample_figures(run, "clock", "tt", "f_mhz")
    f = np.array([x for _, x in samples])
    nominal = figures(_text(run / "clock" / "tt" / "post.log", "clock log"), "clock/tt").get("f_mhz")
    fig, ax, cap = _figure(f"f of {len(f)} mismatch samples at tt, VCTRL 0.8 V, RANGE 01, untrimmed\n"
                      f"{view}", "")
    ax.hist(f, bins=12, color="tab:blue", alpha=0.8, label=f"{len(f)} samples (fixed seeds)")
    if nominal is not None:
        ax.axvline(nominal, color="k", lw=1, ls="--", label=f"nominal {nominal:.4f} MHz")
    ax.set_xlabel("CLKOUT frequency (MHz)")
    ax.set_ylabel("samples")
    sigma = [e for e in (values or []) if e["row"] == "mismatch_sigma"]
    stat = (f"signoff's mismatch_sigma: {100 * sigma[0]['value']:.2f}% (limit 3%)" if sigma
            else "mismatch_sigma: not in the values given")
    ax.legend(fontsize=7)
    cap.set_text(f"Clock bench of {label}: clock/tt_sample_1..{len(f)}/post.log (f_mhz). {stat}. "
                 f"Samples from {f.min():.4f} to {f.max():.4f} MHz.")
    return _save(fig, path)


def plot_pnoise(pnoise_csv, label, path):
    """The phase-noise estimate L(foff) per corner, from a CSV (columns corner, foff_hz, l_dbchz)."""
    rows = read_csv_rows(pnoise_csv, ["corner", "foff_hz", "l_dbchz"])
    fig, ax, cap = _figure("Phase-noise estimate of CLKOUT at 2 MHz (.noise densities x ISF; an estimate)", "")
    for c in sorted({r["corner"] for r in rows}):
        pts = sorted((float(r["foff_hz"]), float(r["l_dbchz"])) for r in rows if r["corner"] == c)
        ax.semilogx([p[0] for p in pts], [p[1] for p in pts], "-", color=COLOURS.get(c, "k"), label=c)
    ax.axhline(-105, color="tab:red", lw=0.8, ls="--")
    ax.set_xlabel("offset (Hz)")
    ax.set_ylabel("L (dBc/Hz)")
    ax.legend(fontsize=7)
    cap.set_text(f"{Path(pnoise_csv).name} ({label}); dashed: the stretch row's -105 dBc/Hz at 100 kHz.")
    return _save(fig, path)


# name: (heading, the run that made it; {label} is the signoff run, {own} the sim step's folder)
def run_view(run, own):
    """The view of the plots: how the run's netlists (and the sim step's runs) hold the ring. Every
    bench folder that holds a cells.spice, and the sim step's CSVs, must agree."""
    # a bench whose cells hold no ring (enfall: div2 alone) has no view of it
    texts = [p.read_text(errors="replace") for p in sorted(Path(run).glob("*/*/cells.spice"))]
    views = {ring_view(t) for t in texts if any(ln.lower().startswith(".subckt ring ") for ln in t.splitlines())}
    for name in ("power.csv", "supply.csv"):
        views |= {r["ring"] for r in read_csv_rows(Path(own) / name, ["ring"])}
    if not views:
        raise DatasheetError(f"no cells.spice under {run}: the view of its runs is not known")
    if len(views) != 1:
        raise DatasheetError(f"the runs hold the ring as {sorted(views)}: one view expected")
    return WHOLE if views == {"extracted"} else "all five blocks schematic"


PLOTS = {
    "ds_tuning.png": ("Tuning curves f(VCTRL) at each corner's trimmed code",
                      "tune bench of {label} (spec/tune/CORNER/command.log: 13 points, 50 mV apart, at the "
                      "code its trim chose)"),
    "ds_supply.png": ("Frequency against supply at the 2 MHz point",
                      "supply bench of {label} (1.71, 1.80, 1.89 V) and {n_supply} runs of the sim step "
                      "({supplies} V at each corner, same code and VCTRL; {own}/supply.csv)"),
    "ds_startup.png": ("Start-up: CLKOUT after EN rises, tt",
                       "startup bench of {label} (spec/startup/tt/startup_*_start.dat, the EN-step run at the "
                       "trimmed 1 MHz point)"),
    "ds_duty_idd.png": ("Supply current and duty against frequency, tt",
                        "{n_power} runs of the sim step at tt, trimmed code, VCTRL {vctrls} V ({own}/power.csv); the "
                        "power bench's point and the tune bench's duty at the three corners, of {label}"),
    "ds_mismatch.png": ("Mismatch spread of f, 30 samples, tt",
                        "clock bench of {label} (spec/clock/tt_sample_N/post.log, 30 fixed-seed samples, "
                        "VCTRL 0.8 V, RANGE 01, untrimmed)"),
}


def cmd_plots(a):
    run = Path(a.run) / "spec"
    own = Path(a.own)
    out = Path(a.out)
    label = f"the signoff run of {a.commit}"
    values = read_values(a.values) if a.values else None
    print(check_inputs(Path(a.run) / "report.json"))
    made = {}
    view = run_view(run, own)
    made["ds_tuning.png"] = plot_tuning(run, label, out / "ds_tuning.png", a.model_csv, view)
    made["ds_supply.png"] = plot_supply(run, own, label, out / "ds_supply.png", view)
    made["ds_startup.png"] = plot_startup(run, label, out / "ds_startup.png", view)
    made["ds_duty_idd.png"] = plot_duty_idd(run, own, label, out / "ds_duty_idd.png", view)
    made["ds_mismatch.png"] = plot_mismatch(run, label, out / "ds_mismatch.png", values, view)
    if a.pnoise_csv:
        made["ds_pnoise.png"] = plot_pnoise(a.pnoise_csv, label, out / "ds_pnoise.png")
    sim_note = _text(own / "sim.log", "sim log").strip()
    lines = [FIG_BEGIN, "",
             f"Plots from {label} ({a.source or 'run folder ' + a.run}) and from `python3 -m loutick.datasheet "
             f"sim`, which ran the few more whole-clock transients on that run's own netlists and model headers "
             f"({sim_note.split('; run folder')[0]}). View of every plot: the whole clock, {view} (the ring "
             "as the run's netlists hold it; bias, vtoi, schmitt and div2 schematic).", ""]
    for name, (head, src) in PLOTS.items():
        lines += [f"**{head}.** Run: " + src.format(
            label=label, own=a.own, n_supply=len(SUPPLY_EXTRA) * len(CORNERS), n_power=len(POWER_VCTRL),
            supplies=", ".join(f"{v:.2f}" for v in SUPPLY_EXTRA), vctrls=", ".join(f"{v:g}" for v in POWER_VCTRL)) + ".", "", f"![{head}]({name})", ""]
    lines += ["**Model curves:** " + (f"drawn dashed from `{a.model_csv}` (model)." if a.model_csv else
                                      "not drawn: the tuning plot shows transistor runs only."), "",
              "**Phase noise:** " + ("![phase-noise estimate](ds_pnoise.png) an estimate from .noise densities "
                                     f"and a simulated ISF (`{a.pnoise_csv}`)." if a.pnoise_csv else
                                     "no estimate given; the plot is not made."), "",
              FIG_END]
    doc = Path(a.doc)
    doc.write_text(replace_block(_text(doc, "datasheet"), "\n".join(lines) + "\n", FIG_BEGIN, FIG_END))
    for name, size in made.items():
        print(f"plots: {out / name} ({size} bytes)")


def main(argv=None):
    p = argparse.ArgumentParser(prog="python3 -m loutick.datasheet")
    sub = p.add_subparsers(dest="step", required=True)
    default_run = "build/signoff/loutick"
    t = sub.add_parser("table", help="write the electrical-characteristics table into doc/datasheet.md")
    t.add_argument("--values", default=f"{default_run}/spec/values.csv")
    t.add_argument("--commit", required=True, help="the commit whose signoff run made the values")
    t.add_argument("--source", help="words for where the values come from (default: the file's path)")
    t.add_argument("--doc", default=str(ROOT / "doc" / "datasheet.md"))
    s = sub.add_parser("sim", help="the whole-clock runs the plots need beyond the signoff benches")
    s.add_argument("--run", default=default_run)
    s.add_argument("--out", default="build/ds_runs")
    g = sub.add_parser("plots", help="the datasheet's PNGs into doc/")
    g.add_argument("--run", default=default_run)
    g.add_argument("--own", default="build/ds_runs")
    g.add_argument("--commit", required=True)
    g.add_argument("--source", help="words for the run (default: its folder's path)")
    g.add_argument("--values", help="values.csv for the mismatch plot's sigma (default: the run's)")
    g.add_argument("--out", default=str(ROOT / "doc"))
    g.add_argument("--doc", default=str(ROOT / "doc" / "datasheet.md"))
    g.add_argument("--model-csv", help="the model's curves: corner, code, vctrl_v, f_mhz")
    g.add_argument("--pnoise-csv", help="the phase-noise estimate: corner, foff_hz, l_dbchz")
    a = p.parse_args(argv)
    if a.step == "plots" and not a.values:
        a.values = str(Path(a.run) / "spec" / "values.csv")
    try:
        {"table": cmd_table, "sim": cmd_sim, "plots": cmd_plots}[a.step](a)
    except (DatasheetError, spice.SimError, measure.MeasureError, RuntimeError, OSError) as exc:
        print(f"datasheet {a.step}: failed: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
