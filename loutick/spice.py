"""The ngspice runner for loutick's command benches (and for the sizing tables).

A command bench is run by `signoff` once per corner and mismatch sample, with its model header,
the netlist of the five leaf blocks and its run folder in SIGNOFF_* variables:

    env = spice.Environment.from_env()
    res = spice.run(env, "tune_v0p80", body, ["tran 1n 12u 0 1n"], ["v(clkout)", "i(vdd)"])
    f = measure.frequency_mhz(res.t, res.v["v(clkout)"], env.vdd, 8e-6, 12e-6)

Outside signoff, `Environment.local(corner)` builds the same inputs under build/runs/<corner>/.

Each run writes <dir>/<name>.sp, runs `ngspice -b` on it in <dir> (one thread), keeps the log in
<name>.log and reads back <name>.dat. Any sign of failure raises SimError with the log's last lines:
a non-zero exit, an error line in the log, or a .dat that is missing, empty, of the wrong width,
not all numbers, or whose scale does not increase. Nothing is cached: the old .dat and .log of the
same name are removed before ngspice starts.
"""
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from loutick import corners

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ("bias", "vtoi", "ring", "schmitt", "div2")          # the leaf blocks, in ip/
TOP = ROOT / "ip" / "loutick.spice"                           # the top cell: wiring only

# Text in an ngspice log that means the run cannot be trusted (case as written).
LOG_ERRORS = ("Error", "error:", "ERROR", "Fatal", "fatal error", "singular",
              "Timestep too small", "could not find", "Could not find", "unknown")
LOG_TAIL = 25                                                 # log lines quoted in a SimError
TITLE = "loutick ngspice run"                     # fixed, so no run name can match LOG_ERRORS


class SimError(RuntimeError):
    """A simulation that failed or whose output cannot be read."""


@dataclass(frozen=True)
class Environment:
    header: Path                     # model header file (corner, mismatch switch, seed, .temp)
    netlist: Path                    # subcircuits of the leaf blocks
    dir: Path                        # run folder: decks, logs and data land here
    corner: str
    vdd: float
    temp: float
    seed: int | None = None
    top: Path = TOP                  # the top cell, included after the netlist

    @classmethod
    def from_env(cls, environ=None):
        """The environment signoff gives a command bench; a missing or bad value is an error."""
        e = os.environ if environ is None else environ

        def need(key):
            val = e.get(key, "").strip()
            if not val:
                raise SimError(f"{key} is not set: a command bench runs under signoff")
            return val

        def number(key):
            val = need(key)
            try:
                x = float(val)
            except ValueError:
                raise SimError(f"{key} = {val!r} is not a number") from None
            if not np.isfinite(x):
                raise SimError(f"{key} = {val!r} is not finite")
            return x

        seed = e.get("SIGNOFF_SEED", "").strip()
        if seed:
            try:
                seed = int(seed)
            except ValueError:
                raise SimError(f"SIGNOFF_SEED = {seed!r} is not an integer") from None
        else:
            seed = None
        vdd = number("SIGNOFF_VDD")
        if vdd <= 0:
            raise SimError(f"SIGNOFF_VDD = {vdd!r} is not a supply voltage")
        return cls(header=Path(need("SIGNOFF_HEADER")), netlist=Path(need("SIGNOFF_NETLIST")),
                   dir=Path(need("SIGNOFF_DIR")), corner=need("SIGNOFF_CORNER"), vdd=vdd,
                   temp=number("SIGNOFF_TEMP"), seed=seed)

    @classmethod
    def local(cls, corner, netlist=None, top=None, dir=None, mismatch=False, seed=1):
        """An environment for design runs outside signoff, at a corner of loutick.corners.

        Writes <dir>/header.spice (default dir: build/runs/<corner>) and, unless a netlist path is
        given, <dir>/cells.spice by joining ip/<block>.spice for the five blocks (a missing block
        file is an error). `top` replaces ip/loutick.spice, for decks with a top cell of their own.
        """
        if corner not in corners.CORNERS:
            raise SimError(f"unknown corner {corner!r}; known: {', '.join(corners.CORNERS)}")
        _, vdd, temp, _ = corners.CORNERS[corner]
        folder = Path(dir) if dir is not None else ROOT / "build" / "runs" / corner
        folder.mkdir(parents=True, exist_ok=True)
        try:
            text = corners.header(corner, mismatch=mismatch, seed=seed)
        except (RuntimeError, KeyError) as exc:
            raise SimError(f"no model header for {corner}: {exc}") from None
        header = folder / "header.spice"
        header.write_text(text)
        if netlist is None:
            parts = []
            for block in BLOCKS:
                path = ROOT / "ip" / f"{block}.spice"
                if not path.is_file():
                    raise SimError(f"block netlist {path} is missing")
                parts.append(f"* ---- {path.name} ----\n{path.read_text()}\n")
            netlist = folder / "cells.spice"
            netlist.write_text("* The five leaf blocks, joined from ip/ by loutick/spice.py.\n"
                               + "".join(parts))
        return cls(header=header, netlist=Path(netlist), dir=folder, corner=corner, vdd=float(vdd),
                   temp=float(temp), seed=seed if mismatch else None,
                   top=Path(top) if top is not None else TOP)


def join_netlist(ring, out):
    """The extracted ring and the schematics of the other four blocks, as signoff joins them."""
    ring = Path(ring)
    if not ring.is_file():
        raise SimError(f"extracted ring {ring} is missing: run `signoff extract signoff/ring.toml ring`")
    text = ring.read_text()
    if ".subckt ring" not in text.lower():
        raise SimError(f"{ring} has no ring subcircuit")
    parts = [f"* ---- ring, extracted: {ring} ----\n{text}\n"]
    for block in (b for b in BLOCKS if b != "ring"):
        path = ROOT / "ip" / f"{block}.spice"
        if not path.is_file():
            raise SimError(f"block netlist {path} is missing")
        parts.append(f"* ---- {path.name} ----\n{path.read_text()}\n")
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("* The ring extracted and four schematic blocks, joined by loutick/spice.py.\n"
                   + "".join(parts))
    return out


@dataclass
class Result:
    t: np.ndarray                    # the scale: time in s (tran), or the swept value (dc)
    v: dict = field(default_factory=dict)    # vector name as asked -> numpy array
    log: Path | None = None


# -- output checks --------------------------------------------------------------------------------

def _tail(log, n=LOG_TAIL):
    try:
        lines = Path(log).read_text(errors="replace").splitlines()
    except OSError:
        return "(no log)"
    return "\n".join(lines[-n:])


def log_errors(text):
    """The lines of an ngspice log that report an error (see LOG_ERRORS)."""
    return [ln for ln in text.splitlines() if any(p in ln for p in LOG_ERRORS)]


def read_dat(path, vectors):
    """Read a wrdata file (single scale, vector names on the first line) of len(vectors) vectors.

    Returns (scale, {vector: array}). Raises SimError when the file is missing or empty, a row has
    the wrong number of columns or a value that is not a finite number, or the scale does not
    strictly increase.
    """
    path = Path(path)
    if not path.is_file():
        raise SimError(f"{path.name}: no data file (the analysis did not run or wrdata failed)")
    lines = [ln for ln in path.read_text(errors="replace").splitlines() if ln.strip()]
    ncol = 1 + len(vectors)
    if not lines:
        raise SimError(f"{path.name}: empty data file")
    names = lines[0].split()
    if len(names) != ncol:
        raise SimError(f"{path.name}: header has {len(names)} columns, expected {ncol} "
                       f"(scale and {len(vectors)} vectors)")
    if not lines[1:]:
        raise SimError(f"{path.name}: no data rows")
    rows = []
    for k, ln in enumerate(lines[1:], start=2):
        cells = ln.split()
        if len(cells) != ncol:
            raise SimError(f"{path.name} line {k}: {len(cells)} columns, expected {ncol}")
        try:
            row = [float(c) for c in cells]
        except ValueError:
            raise SimError(f"{path.name} line {k}: not a number in {ln.strip()!r}") from None
        if not all(np.isfinite(row)):
            raise SimError(f"{path.name} line {k}: NaN or infinite value in {ln.strip()!r}")
        rows.append(row)
    data = np.array(rows)
    scale = data[:, 0]
    if scale.size > 1 and not np.all(np.diff(scale) > 0):
        k = int(np.argmin(np.diff(scale)))
        raise SimError(f"{path.name}: the scale ({names[0]}) does not increase at data row "
                       f"{k + 1}: {scale[k]!r} then {scale[k + 1]!r}")
    return scale, {vec: data[:, j + 1] for j, vec in enumerate(vectors)}


# -- running ---------------------------------------------------------------------------------------

_NAME = re.compile(r"^[A-Za-z0-9][A-Za-z0-9_.+-]*$")


def _lines(x):
    if isinstance(x, str):
        return x.splitlines()
    return [str(s) for s in x]


# A whole-clock transient takes 1 to 5 minutes on one core with the ring extracted, and CI runs
# several at once on each core; a run that has not ended in 30 minutes has hung and fails.
RUN_TIMEOUT = 1800


def run_deck(folder, name, netlist, control, vectors, timeout=None):
    """Run one deck: `netlist` lines (includes, sources, instances), then a control block with
    `set num_threads=1`, a save of `vectors`, the `control` lines and a wrdata of `vectors`.
    Only `vectors` are saved: a control line that reads another node saves it first itself.
    Returns a Result; raises SimError on any failure.
    """
    folder = Path(folder)
    if not _NAME.match(name):
        raise SimError(f"run name {name!r}: use letters, digits, '_', '.', '+', '-' only")
    vectors = list(vectors)
    if not vectors:
        raise SimError("no vectors to write: a run must return data")
    for vec in vectors:
        if not isinstance(vec, str) or not vec or any(c.isspace() for c in vec):
            raise SimError(f"vector {vec!r}: one name without spaces, e.g. v(clkout) or i(vdd)")
    if len(set(vectors)) != len(vectors):
        raise SimError(f"vectors repeat: {vectors}")
    folder.mkdir(parents=True, exist_ok=True)
    deck, dat, log = (folder / f"{name}{ext}" for ext in (".sp", ".dat", ".log"))
    for old in (dat, log):
        if old.exists():
            old.unlink()
    vec = " ".join(vectors)
    text = [TITLE, *_lines(netlist), ".control", "set num_threads=1", f"save {vec}",
            *_lines(control), "set wr_singlescale", "set wr_vecnames", "set numdgt=15",
            f"wrdata {dat.name} {vec}", "quit", ".endc", ".end", ""]
    deck.write_text("\n".join(text))
    env = dict(os.environ, OMP_NUM_THREADS="1")
    timeout = RUN_TIMEOUT if timeout is None else timeout
    try:
        with open(log, "w") as fh:
            proc = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=fh,
                                  stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, env=env,
                                  timeout=timeout)
    except FileNotFoundError:
        raise SimError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SimError(f"{deck}: ngspice ran past its {timeout} s time-out\n{_tail(log)}") from None
    if proc.returncode != 0:
        raise SimError(f"{deck}: ngspice exited with {proc.returncode}\n{_tail(log)}")
    bad = log_errors(log.read_text(errors="replace"))
    if bad:
        raise SimError(f"{deck}: ngspice reported an error: {bad[0].strip()}\n{_tail(log)}")
    try:
        scale, v = read_dat(dat, vectors)
    except SimError as exc:
        raise SimError(f"{exc}\n{_tail(log)}") from None
    return Result(t=scale, v=v, log=log)


def run(env, name, body, control, vectors, timeout=None):
    """Run a bench deck at `env`: header, block netlist and top cell included, then `body`."""
    for what, path in (("model header", env.header), ("block netlist", env.netlist),
                       ("top cell", env.top)):
        if not Path(path).is_file():
            raise SimError(f"{what} {path} is missing")
    netlist = [f'.include "{Path(env.header).resolve()}"',
               f'.include "{Path(env.netlist).resolve()}"',
               f'.include "{Path(env.top).resolve()}"',
               *_lines(body)]
    return run_deck(env.dir, name, netlist, control, vectors, timeout=timeout)


# -- bench helpers ---------------------------------------------------------------------------------

def figure(name, value, fmt="{:.4g}"):
    """Print one `name = value` line; a value that is not a finite number is an error."""
    try:
        x = float(value)
    except (TypeError, ValueError):
        raise SimError(f"figure {name}: {value!r} is not a number") from None
    if not np.isfinite(x):
        raise SimError(f"figure {name}: {value!r} is not finite")
    print(f"{name} = {fmt.format(x)}", flush=True)


def bench_main(main):
    """Call main() and turn a failed simulation or measurement into a non-zero exit code."""
    try:
        rc = main()
    except (SimError, ValueError) as exc:   # MeasureError is a ValueError
        sys.stderr.write(f"bench failed: {exc}\n")
        return 1
    return 0 if rc is None else int(rc)
