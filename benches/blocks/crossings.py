"""The crossings, outside CI: each block's shortest design deck and the whole clock's tune bench, once
at each crossing of the specification's ranges that the three signoff corners do not cover.

    python3 benches/blocks/crossings.py            # all (make crossings)
    python3 benches/blocks/crossings.py --only tt_hot,ss_hot --benches tune   # a rerun of a few
    python3 benches/blocks/crossings.py --report    # no runs: the summary from the last outputs

Runs, at each crossing of CROSSINGS (keys of loutick/corners.py):
    bash benches/blocks/run.sh benches/blocks/DECK.sp CORNER     for the four decks of DECKS
    python3 -m loutick.benches tune --corner CORNER              the tune bench (trim, then the sweep)
Each job runs one ngspice at a time (the tune bench runs its transients in turn), and at most JOBS
jobs run at once, so at most JOBS ngspice runs share the machine. The longest jobs (the tune benches)
start first. Each job's output goes to build/crossings/JOB.out, its exit status and seconds to
JOB.status; build/crossings/summary.txt (summary_ONLY_BENCHES.txt for a partial run) collects
the figures each job printed, its exit status and wall time, and the tune figures against the
specification's limits and the project's 10% margins. Exits non-zero if any job failed.
"""
import argparse
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
OUT = ROOT / "build" / "crossings"
JOBS = 3                    # ngspice runs at once (a shared machine)
CROSSINGS = ("ss_hot", "ff_cold", "ff_hot_lowv", "tt_cold", "tt_hot", "ss_cold_rclow", "ff_hot_rchigh")
DECKS = ("vtoi_dc", "ring_alone", "schmitt_ring", "div2_clock")

# tune figures: (name, spec min, spec max, margin min, margin max); None where there is no bound
TUNE_LIMITS = (
    ("f_lo_mhz", None, 1.0, None, 0.9),
    ("f_hi_mhz", 4.0, None, 4.4, None),
    ("kvco_min", 2.0, None, None, None),
    ("kvco_max", None, 16.0, None, 14.4),
    ("duty_min_pct", 48.0, None, None, None),
    ("duty_max_pct", None, 52.0, None, None),
    ("v0_v", None, None, 0.42, 0.64),
)
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) *= *(\S+)")
ECHO = re.compile(r"^[A-Za-z_][A-Za-z0-9_]* = \S+$")        # a deck's echo (not a .meas line)
VTOI_VCTRL = ("5.000000e-01", "8.000000e-01", "1.100000e+00")   # IRING read at these VCTRL values


RING_EXTRACTED = ROOT / "build" / "extracted" / "ring.spice"   # `signoff extract signoff/ring.toml ring`


def command(job, corner):
    if job == "tune":
        # the whole clock as signed off: the drawn ring extracted, the other blocks schematic
        if not RING_EXTRACTED.is_file():
            raise SystemExit(f"{RING_EXTRACTED} is missing: run `signoff extract signoff/ring.toml ring` first")
        return [sys.executable, "-m", "loutick.benches", "tune", "--corner", corner, "--ring", str(RING_EXTRACTED)]
    return ["bash", "benches/blocks/run.sh", f"benches/blocks/{job}.sp", corner]


def run(job, corner):
    OUT.mkdir(parents=True, exist_ok=True)
    out = OUT / f"{job}_{corner}.out"
    t0 = time.time()
    with open(out, "w") as f:
        rc = subprocess.run(command(job, corner), cwd=ROOT, stdout=f, stderr=subprocess.STDOUT).returncode
    dt = time.time() - t0
    (OUT / f"{job}_{corner}.status").write_text(f"{rc} {dt:.0f}\n")
    print(f"{job} {corner}: exit {rc}, {dt:.0f} s", flush=True)
    return job, corner, rc, dt


def status(job, corner):
    """(exit status, seconds) of a job's last run, from build/crossings/JOB.status; None if never run."""
    path = OUT / f"{job}_{corner}.status"
    if not path.is_file():
        return None
    rc, dt = path.read_text().split()
    return int(rc), float(dt)


def check(value, lo, hi):
    return (lo is None or value >= lo) and (hi is None or value <= hi)


def tune_lines(text):
    fig = {m.group(1): m.group(2) for m in map(FIGURE.match, text.splitlines()) if m}
    lines = [ln for ln in text.splitlines() if ln.startswith(("trim code", "code =", "tune vctrl"))]
    for name, smin, smax, mmin, mmax in TUNE_LIMITS:
        if name not in fig:
            lines.append(f"{name}: not printed")
            continue
        v = float(fig[name])
        spec = "-" if smin is None and smax is None else ("met" if check(v, smin, smax) else "missed")
        margin = "-" if mmin is None and mmax is None else ("met" if check(v, mmin, mmax) else "missed")
        lines.append(f"{name} = {v:g}  spec: {spec}  margin: {margin}")
    return lines


def deck_lines(job, corner, text):
    """The figures a deck printed, from the run's log: its `name = value` lines (run.sh passes them on
    only when the log holds no error line), ring_alone's sweep and vtoi_dc's table at three VCTRL
    values; and the deck's own ERROR lines from run.sh's output."""
    lines = [ln for ln in text.splitlines() if "ERROR" in ln]
    log = ROOT / "build" / "blocks" / f"{job}_{corner}" / "run.log"
    if not log.is_file():
        return lines + ["(no run.log)"]
    body = log.read_text(errors="replace").splitlines()
    lines += [ln for ln in body if ECHO.match(ln)]
    errors = [ln.strip() for ln in body if re.match(r"^\s*error", ln, re.I) or " failed!" in ln]
    if job == "ring_alone":
        sweep = [ln for ln in body if ln.startswith("ring iring=")]
        lines += sweep
        # supply pushing of the ring alone at each IRING: (max - min) / f(1.80 V) over 1.71 to 1.89 V
        f = {}
        for ln in sweep:
            m = re.match(r"ring iring=(\S+) vdd=(\S+) fring_mhz = (\S*)", ln)
            if m:
                fv = f.setdefault(m.group(1), {})
                if m.group(3):
                    fv[m.group(2)] = float(m.group(3))
        for ir, fv in f.items():
            if len(fv) == 3 and "1.80" in fv:
                lines.append(f"ring pushing iring={ir}: {100 * (max(fv.values()) - min(fv.values())) / fv['1.80']:.2f} %")
            else:
                lines.append(f"ring pushing iring={ir}: not measured (fring printed at {len(fv)} of 3 supplies)")
    if job == "vtoi_dc":
        code, irn_page = None, False      # ngspice prints a wide table in pages: irn is on the first
        for ln in body:
            parts = ln.split()
            if ln.startswith("code "):
                code = parts[1]
            if ln.startswith("Index"):
                irn_page = len(parts) > 2 and parts[2] == "irn"
            if irn_page and code is not None and len(parts) >= 3 and parts[0].isdigit() and parts[1] in VTOI_VCTRL:
                lines.append(f"code {code} vctrl {float(parts[1]):.2f} V: iring {float(parts[2]):.3f} nA")
    if errors:
        lines.append(f"log: {len(errors)} error/failed lines, first: {errors[0]}")
    return lines


def main(argv=None):
    p = argparse.ArgumentParser(prog="python3 benches/blocks/crossings.py")
    p.add_argument("--only", help="comma-separated crossings (default: all of CROSSINGS)")
    p.add_argument("--benches", help="comma-separated of tune and the DECKS (default: all)")
    p.add_argument("--jobs", type=int, default=JOBS, choices=range(1, JOBS + 1),
                   help=f"jobs at once (default and at most {JOBS})")
    p.add_argument("--report", action="store_true",
                   help="run nothing: rebuild the summary from the jobs' last outputs in build/crossings/")
    a = p.parse_args(argv)
    crossings = a.only.split(",") if a.only else list(CROSSINGS)
    benches = a.benches.split(",") if a.benches else ["tune"] + list(DECKS)
    unknown = [c for c in crossings if c not in CROSSINGS] + [b for b in benches if b not in ("tune",) + DECKS]
    if unknown:
        p.error(f"unknown crossing or bench: {', '.join(unknown)}")
    jobs = [(b, c) for b in ["tune"] + list(DECKS) if b in benches for c in crossings]
    t0 = time.time()
    if a.report:
        results = [(j, c) + (status(j, c) or (None, 0.0)) for j, c in jobs]
    else:
        with ThreadPoolExecutor(max_workers=a.jobs) as pool:
            results = list(pool.map(lambda jc: run(*jc), jobs))
    wall = time.time() - t0
    report = []
    for c in crossings:
        report.append(f"== {c}")
        for job, corner, rc, dt in results:
            if corner != c:
                continue
            if rc is None:
                report.append(f"-- {job} {corner}: not run")
                continue
            text = (OUT / f"{job}_{corner}.out").read_text(errors="replace")
            report.append(f"-- {job} {corner}: exit {rc}, {dt:.0f} s: {' '.join(command(job, corner)[1:])}")
            report += ["   " + ln for ln in (tune_lines(text) if job == "tune" else deck_lines(job, c, text))]
            if rc != 0:
                report += ["   | " + ln for ln in text.splitlines()[-6:]]
    failed = [f"{j} {c}" for j, c, rc, _ in results if rc != 0]
    what = "summary of the last runs" if a.report else f"wall time {wall:.0f} s"
    report.append(f"{what}; failed or not run: {', '.join(failed) if failed else 'none'}")
    name = "summary.txt" if a.report or not (a.only or a.benches) else \
        f"summary_{'_'.join(crossings if a.only else ['all'])}_{'_'.join(benches if a.benches else ['all'])}.txt"
    (OUT / name).write_text("\n".join(report) + "\n")
    print("\n".join(report))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
