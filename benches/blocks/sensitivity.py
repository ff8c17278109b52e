"""Design script (outside CI): how much one device's threshold moves the untrimmed clock frequency.

For each listed instance, a source of +dV (the device's one-sigma VGS spread, from sigma_vgs.py) is put
in series with its gate, and the whole clock is run at tt, VCTRL 0.8 V, RANGE 01 (the conditions of the
mismatch row); the relative change of f against the unperturbed run is printed. Summed in quadrature
over every instance of a kind, it tells which devices set mismatch_sigma.
Run: python3 benches/blocks/sensitivity.py
"""
import concurrent.futures as cf
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from loutick import measure, spice  # noqa: E402
from loutick.benches import T0, T1, TMAX, en_step, fixture  # noqa: E402

# (block, instance, one-sigma gate offset in V): the sigma of VGS of the device's geometry from
# sigma_vgs.py (seed 3); XMC0 (W=5 L=1, a cascode) takes the W=5 L=8 figure as a stand-in
DEVICES = [("vtoi", "XM1", 1.19e-3), ("vtoi", "XMD1", 0.82e-3), ("vtoi", "XMO0", 0.82e-3), ("vtoi", "XMO1", 1.57e-3),
           ("vtoi", "XMC0", 0.82e-3), ("ring", "XMND", 1.20e-3), ("ring", "XMNC", 1.20e-3), ("ring", "XMPD", 1.57e-3),
           ("ring", "XMT1A", 1.20e-3), ("ring", "XMP1", 21.35e-3), ("ring", "XMN1", 54.64e-3), ("ring", "XMPA0", 21.35e-3),
           ("ring", "XMNA0", 54.64e-3), ("schmitt", "XMPI", 21.35e-3), ("schmitt", "XMNI", 54.64e-3)]


def netlist(tag, block, inst, dv):
    parts = []
    for b in spice.BLOCKS:
        text = (spice.ROOT / "ip" / f"{b}.spice").read_text()
        if b == block:
            out, found = [], False
            for line in text.splitlines():
                p = line.split()
                if p and p[0] == inst:
                    gate = p[2]
                    p[2] = f"{inst.lower()}_g"
                    out += [" ".join(p), f"V{inst}G {inst.lower()}_g {gate} {dv}"]
                    found = True
                else:
                    out.append(line)
            if not found:
                raise SystemExit(f"{inst} is not in ip/{b}.spice")
            text = "\n".join(out) + "\n"
        parts.append(text)
    folder = spice.ROOT / "build" / "runs" / f"sens_{tag}"
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "cells_perturbed.spice"
    path.write_text("\n".join(parts))
    return path, folder


def frequency(tag, block, inst, dv):
    net, folder = netlist(tag, block, inst, dv) if inst else (None, spice.ROOT / "build" / "runs" / "sens_nominal")
    env = spice.Environment.local("tt", netlist=net, dir=folder)
    r = spice.run(env, "sens", fixture(env.vdd, 0.8, 1, en_step(0.5e-6, env.vdd)), [f"tran 2n {T1} 0 {TMAX}"], ["v(clkout)"])
    return measure.frequency_mhz(r.t, r.v["v(clkout)"], env.vdd, T0, T1)


def main():
    with cf.ThreadPoolExecutor(6) as ex:
        nominal = ex.submit(frequency, "nominal", None, None, 0)
        runs = {f"{b}_{i}": ex.submit(frequency, f"{b}_{i}", b, i, dv) for b, i, dv in DEVICES}
        f0 = nominal.result()
        print(f"nominal f = {f0:.4f} MHz")
        for b, i, dv in DEVICES:
            f = runs[f"{b}_{i}"].result()
            print(f"{b:8s} {i:6s} +{dv * 1e3:5.2f} mV: df/f = {100 * (f - f0) / f0:+.3f} %")


if __name__ == "__main__":
    main()
