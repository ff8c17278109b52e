"""Design script (outside CI): the mismatch spread of VGS for the device geometries that the blocks use.

Forty diode-connected instances of each geometry, each fed its own current, in one operating point at
tt with the kit's mismatch on (fixed seed); prints the mean and the sample sigma of VGS (|VGS| for PMOS).
Run: python3 benches/blocks/sigma_vgs.py [SEED]
"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from loutick import spice  # noqa: E402

GEOMETRIES = {   # name: (type, W, L, current)
    "n1_8": ("nfet", 1, 8, "90n"), "p2_8": ("pfet", 2, 8, "90n"), "n1_16": ("nfet", 1, 16, "90n"),
    "n042_015": ("nfet", 0.42, 0.15, "90n"), "p042_015": ("pfet", 0.42, 0.15, "90n"),
    "n084_03": ("nfet", 0.84, 0.3, "90n"), "p084_03": ("pfet", 0.84, 0.3, "90n"),
    "n084_06": ("nfet", 0.84, 0.6, "90n"), "n2_4": ("nfet", 2, 4, "300n"), "p5_8": ("pfet", 5, 8, "75n"),
}
N = 40


def main():
    seed = int(sys.argv[1]) if len(sys.argv) > 1 else 3
    env = spice.Environment.local("tt", dir=spice.ROOT / "build" / "runs" / "sigma_vgs", mismatch=True, seed=seed)
    lines, vectors = ["VDD vdd 0 1.8"], []
    for name, (kind, w, l, i0) in GEOMETRIES.items():
        junction = f"ad={w * 0.29:.4g} as={w * 0.29:.4g} pd={2 * (w + 0.29):.4g} ps={2 * (w + 0.29):.4g}"
        for k in range(N):
            n = f"{name}_{k}"
            if kind == "nfet":
                lines.append(f"I{n} vdd {n} {i0}\nX{n} {n} {n} 0 0 sky130_fd_pr__nfet_01v8 W={w} L={l} {junction}")
            else:
                lines.append(f"I{n} {n} 0 {i0}\nX{n} {n} {n} vdd vdd sky130_fd_pr__pfet_01v8 W={w} L={l} {junction}")
            vectors.append(f"v({n})")
    r = spice.run(env, "sigma_vgs", "\n".join(lines) + "\n", ["op"], vectors)
    for name, (kind, w, l, i0) in GEOMETRIES.items():
        v = np.array([r.v[f"v({name}_{k})"][0] for k in range(N)])
        vgs = v if kind == "nfet" else 1.8 - v
        print(f"{name:9s} {kind} W={w} L={l} at {i0}A: |VGS| {vgs.mean():.4f} V, sigma {1e3 * vgs.std(ddof=1):.2f} mV")


if __name__ == "__main__":
    main()
