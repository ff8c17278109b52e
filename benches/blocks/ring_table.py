"""Design script (outside CI): the ring alone's supply pushing at every condition of loutick/corners.py.

Runs benches/blocks/ring_alone.sp through benches/blocks/run.sh at each of the ten conditions, two at a
time, and prints one table: f at 1.80 V and pushing = 100 (fmax - fmin) / f(1.80 V) over 1.71, 1.80 and
1.89 V at IRING 120 and 300 nA, with the low level's distance to VDD (vcl) at 1.80 V. The deck sweeps the
supply itself, so a condition's own VDD (ff_hot_lowv's 1.71 V) plays no part: ff_hot_lowv reads as
ff_hot. Run: python3 benches/blocks/ring_table.py
"""
import concurrent.futures as cf
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from loutick.corners import CORNERS  # noqa: E402


def one(corner):
    r = subprocess.run(["bash", str(ROOT / "benches/blocks/run.sh"), str(ROOT / "benches/blocks/ring_alone.sp"),
                        corner], capture_output=True, text=True)
    log = (ROOT / "build/blocks" / f"ring_alone_{corner}" / "run.log").read_text()
    push = dict(re.findall(r"^pushing iring=(\S+) pushing_pct = (\S+)", log, re.M))
    rows = re.findall(r"^ring iring=(\S+) vdd=1.80 fring_mhz = (\S+) idd_ua = \S+ vcl = (\S+)", log, re.M)
    if r.returncode != 0 or len(push) != 2 or len(rows) != 2:
        raise SystemExit(f"{corner}: ring_alone.sp failed or printed no figures (build/blocks/ring_alone_{corner})")
    return {ir: (float(f), float(vcl), float(push[ir])) for ir, f, vcl in rows}


def main():
    with cf.ThreadPoolExecutor(2) as ex:
        res = dict(zip(CORNERS, ex.map(one, CORNERS)))
    print("| condition | f 120 nA MHz | pushing 120 nA % | f 300 nA MHz | pushing 300 nA % | vcl 300 nA V |")
    print("|---|---|---|---|---|---|")
    for c, r in res.items():
        a, b = r["120e-9"], r["300e-9"]
        print(f"| {c} | {a[0]:.3f} | {a[2]:.2f} | {b[0]:.3f} | {b[2]:.2f} | {b[1]:.3f} |")
    worst = max(max(r["120e-9"][2], r["300e-9"][2]) for r in res.values())
    print(f"\nworst_pushing_pct = {worst:.2f}")


if __name__ == "__main__":
    main()
