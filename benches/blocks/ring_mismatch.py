"""Design script (outside CI): the ring alone's frequency spread over fixed-seed mismatch samples.

Each sample is one ngspice run of ip/ring.spice alone with the kit's mismatch on (MC_MM_SWITCH=1, the
header of loutick.corners.header(corner, mismatch=True, seed=N)), seeds 1 to N: IRING from a source into
VBN, RING loaded by one ring-stage PMOS switch's gate (as benches/blocks/ring_alone.sp), f read on RING at
the middle of its swing over 20 periods from 3 us. The default point is the mismatch row's: tt, IRING
283.5 nA (vtoi's output at VCTRL 0.8 V, RANGE 01; benches/blocks/sensitivity.py). This is the check
beside the sensitivity sum; 30 samples give sigma to about 13% (one sigma).
Run: python3 benches/blocks/ring_mismatch.py [--samples 30] [--corner tt] [--iring 283.5e-9] [--jobs 2]
"""
import argparse
import concurrent.futures as cf
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from loutick import spice  # noqa: E402
import sensitivity  # noqa: E402  (benches/blocks/, the ring deck and its reading)


def sample(corner, seed, i_ring):
    folder = spice.ROOT / "build" / "runs" / f"ring_mm_{corner}_{seed}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "no_top.spice").write_text("* the ring is instantiated by the deck itself\n")
    cells = folder / "cells.spice"
    cells.write_text((spice.ROOT / "ip" / "ring.spice").read_text())
    env = spice.Environment.local(corner, netlist=cells, dir=folder, top=folder / "no_top.spice",
                                  mismatch=True, seed=seed)
    r = spice.run(env, "tran", sensitivity.ring_body(env.vdd, i_ring, sensitivity.RING_LOAD_ALONE),
                  ["tran 1n 12u 0 1n"], ["v(ring)"])
    v = r.v["v(ring)"]
    return sensitivity.rise_rate_mhz(r.t, v, sensitivity.mid_level(r.t, v), 20, f"seed {seed}: RING")


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--samples", type=int, default=30)
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--iring", type=float, default=283.5e-9)
    ap.add_argument("--jobs", type=int, default=2)
    a = ap.parse_args()
    seeds = range(1, a.samples + 1)
    with cf.ThreadPoolExecutor(a.jobs) as ex:
        f = np.array(list(ex.map(lambda s: sample(a.corner, s, a.iring), seeds)))
    print(f"ring alone, {a.corner}, IRING {a.iring * 1e9:.1f} nA, seeds 1 to {a.samples}")
    print("f_mhz = " + " ".join(f"{x:.4f}" for x in f))
    print(f"mean_mhz = {f.mean():.4f}")
    print(f"sigma_pct = {100 * f.std(ddof=1) / f.mean():.3f}")


if __name__ == "__main__":
    main()
