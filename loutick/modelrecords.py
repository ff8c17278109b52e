"""Records too long for CI, from the model (every figure here is "model"): `make model-records`.

    python3 -m loutick.modelrecords --ring build/extracted/ring.spice --out build/model

At each condition the model takes its parameters from block simulations at that condition, by the
model bench's own functions (loutick/modelbench.block_model: vtoi's .dc per code, the ring with the
Schmitt and div2 from a current source), on the netlist signoff simulates: the drawn ring as extracted
(`signoff extract signoff/ring.toml ring` writes it) and the other four blocks' schematics from ip/.
It writes, under --out:

- tuning.csv: f(VCTRL) for every code, VCTRL 0.5 to 1.1 V in 25 mV steps, at the three corners and at
  the crossings (loutick/corners.py). Where IRING lies outside the ring runs' currents the model gives
  no frequency and the row says which side (below: CLKOUT is slower than the least run's f_min_mhz).
- trim.csv: the code search a frequency-locked loop would make, the trim rule (loutick/trim.py) applied
  to the model at each condition: f(1.1 V) and f(0.5 V) of each code it tries, from 00 up, and the
  code it takes.
- temperature.csv: f against temperature, -40 to 105 C at tt (1.80 V), at tt's trimmed code (the
  model's trim) and the VCTRL that gives 2 MHz at 27 C, the model rebuilt from block runs at each
  temperature.
- parameters.csv: the model's fitted figures at every condition and temperature.

Each row carries source = model. Runs go under --out/runs/<condition>; at most two ngspice runs at once.
"""
import argparse
import csv
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from loutick import blockruns, corners, measure, model, modelbench, spice, trim

VCTRL_GRID = np.round(np.arange(0.5, 1.1 + 1e-9, 0.025), 4)
CK_LO = 1.2                   # MHz: the least CK of the ring runs (CLKOUT 0.6 MHz)
CK_HI_MARGIN = 1.3            # the most: 30% over code 11's CK at 1.1 V, as the pilot's K puts it
CK_HI_MAX = 40.0              # MHz
N_RING_RECORDS = 5
TEMPS = (-40, -15, 10, 27, 50, 75, 105)   # C, at tt
T_REF = 27
F_TEMP_MHZ = 2.0              # CLKOUT at T_REF that sets the temperature record's VCTRL
TEMP_SPAN = (0.6, 1.6)        # the temperature runs' CK span, as factors of the CK the pilot's K predicts
N_RING_TEMP = 4
SOURCE = "model"


def environment(netlist, folder, corner, temp=None):
    proc, vdd, t, rc = corners.CORNERS[corner]
    t = t if temp is None else temp
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(corners.header(corner, temp=t))
    return spice.Environment(header=header, netlist=Path(netlist), dir=folder, corner=corner,
                             vdd=float(vdd), temp=float(t))


def top_current(sweep):
    return float(np.interp(VCTRL_GRID[-1], sweep.vctrl, sweep.i_vbn[3]))


def tuning_span(sweep, k):
    """CK span for the tuning records: CK_LO to 30% over code 11's CK at 1.1 V by the pilot's K."""
    i_top = float(np.interp(VCTRL_GRID[-1], sweep.vctrl, sweep.i_vbn[3]))
    return CK_LO, min(max(CK_HI_MARGIN * k * i_top * 1e6, 4 * CK_LO), CK_HI_MAX)


def tuning_rows(cond, m):
    proc, vdd, temp, rc = corners.CORNERS[cond]
    lo, hi = m.ring.span()
    rows = []
    for code in model.CODES:
        for v in VCTRL_GRID:
            i = m.iring(v, code)
            f, note = "", ""
            if i < lo * (1 - model.EDGE_REL):
                note = "below the ring runs' currents"
            elif i > hi * (1 + model.EDGE_REL):
                note = "above the ring runs' currents"
            else:
                f = f"{m.f_mhz(v, code):.5f}"
            rows.append({"condition": cond, "process": proc, "vdd_v": vdd, "temp_c": temp, "rescap": rc,
                         "code": f"{code:02b}", "vctrl_v": f"{v:.3f}", "iring_na": f"{i * 1e9:.4f}",
                         "f_mhz": f, "f_min_mhz": f"{m.ring.f_ck[0] / model.DIVIDE:.5f}", "note": note,
                         "source": SOURCE})
    return rows


def trim_rows(cond, m):
    code, results, bounds = m.trim()
    rows = []
    for c in sorted(results):
        f_hi, f_lo = results[c]
        if f_lo is None:
            # the trim reads f(0.5 V) only where it can change the code (loutick/trim.py)
            rule, lo = "not judged: f(0.5 V) not needed", "not evaluated"
        else:
            rule = ("guard (4.4 / 0.9 MHz)" if trim.meets_guard(f_hi, f_lo)
                    else "limits (4.0 / 1.0 MHz)" if trim.meets_limits(f_hi, f_lo) else "neither")
            lo = ("<" if bounds.get(c) else "") + f"{f_lo:.5f}"
        rows.append({"condition": cond, "code": f"{c:02b}", "f_hi_mhz": f"{f_hi:.5f}",
                     "f_lo_mhz": lo, "meets": rule,
                     "chosen": "yes" if c == code else "", "source": SOURCE})
    return code, rows


def param_row(cond, temp, m):
    row = {"condition": cond, "temp_c": temp}
    row.update({k: f"{v:.6g}" for k, v in m.figures().items()})
    row["source"] = SOURCE
    return row


def write_csv(path, rows):
    if not rows:
        raise ValueError(f"{path}: no rows to write")
    keys = list(rows[0])
    for r in rows:
        for k in r:
            if k not in keys:
                keys.insert(keys.index("source"), k)
    with open(path, "w", newline="") as fh:
        w = csv.DictWriter(fh, fieldnames=keys)
        w.writeheader()
        w.writerows(rows)
    print(f"records: wrote {path} ({len(rows)} rows)", flush=True)


def main(argv=None):
    p = argparse.ArgumentParser(prog="python3 -m loutick.modelrecords")
    p.add_argument("--ring", default=str(spice.ROOT / "build" / "extracted" / "ring.spice"),
                   help="the drawn ring's extracted netlist")
    p.add_argument("--out", default=str(spice.ROOT / "build" / "model"))
    p.add_argument("--conditions", default=",".join(corners.CORNERS),
                   help="comma-separated keys of loutick.corners")
    a = p.parse_args(argv)
    out = Path(a.out)
    start = time.time()
    quiet = lambda s: None                       # noqa: E731  (ring run lines go to each run's log)
    try:
        netlist = spice.join_netlist(a.ring, out / "runs" / "cells.spice")
        conds = [c.strip() for c in a.conditions.split(",") if c.strip()]
        for c in conds:
            if c not in corners.CORNERS:
                raise KeyError(f"unknown condition {c!r}")
        tuning, trims, params, models = [], [], [], {}

        def build(cond):
            # one condition's runs in sequence; two conditions at once (two ngspice runs at most)
            env = environment(netlist, out / "runs" / cond, cond)
            m, _ = modelbench.block_model(env, span=tuning_span, n=N_RING_RECORDS, log=quiet,
                                          need=(CK_LO, None), need_i=lambda sw: (None, top_current(sw)),
                                          jobs=1)
            print(f"records: {cond}: ring runs {m.ring.span()[0] * 1e9:.1f} to {m.ring.span()[1] * 1e9:.1f} nA; "
                  f"{time.time() - start:.0f} s", flush=True)
            return m
        with ThreadPoolExecutor(max_workers=2) as pool:
            for cond, m in zip(conds, pool.map(build, conds)):
                models[cond] = m
                tuning += tuning_rows(cond, m)
                code, rows = trim_rows(cond, m)
                trims += rows
                params.append(param_row(cond, corners.CORNERS[cond][2], m))
                print(f"records: {cond}: model trim code {code:02b}", flush=True)
        write_csv(out / "tuning.csv", tuning)
        write_csv(out / "trim.csv", trims)
        if "tt" in models:
            temps = temperature_rows(netlist, out, models["tt"], params, quiet, start)
            write_csv(out / "temperature.csv", temps)
        else:
            print("records: tt not among the conditions: no temperature record", flush=True)
        write_csv(out / "parameters.csv", params)
    except (spice.SimError, measure.MeasureError, model.ModelError, RuntimeError, KeyError, OSError,
            ValueError) as e:
        print(f"records: failed: {e}", file=sys.stderr)
        return 1
    print(f"records: done in {time.time() - start:.0f} s", flush=True)
    return 0


def temperature_rows(netlist, out, m_tt, params, log, start):
    code, _, _ = m_tt.trim()
    v = m_tt.vctrl_for(F_TEMP_MHZ, code)
    def build(temp):
        if temp == corners.CORNERS["tt"][2]:
            return m_tt
        env = environment(netlist, out / "runs" / f"tt_{temp}C", "tt", temp=temp)

        def span(sweep, k):
            # around the CK the pilot's K predicts, and over CK 4 MHz (the figures' reference)
            f = k * float(np.interp(v, sweep.vctrl, sweep.i_vbn[code])) * 1e6
            return (min(TEMP_SPAN[0] * f, 0.9 * modelbench.SUPPLY_F_CK),
                    max(TEMP_SPAN[1] * f, 1.1 * modelbench.SUPPLY_F_CK))

        def need_i(sweep):
            i = float(np.interp(v, sweep.vctrl, sweep.i_vbn[code]))
            return 0.98 * i, 1.02 * i
        m, _ = modelbench.block_model(env, span=span, n=N_RING_TEMP, codes=(0, code), log=log, prefix="t_",
                                      need=(0.95 * modelbench.SUPPLY_F_CK, 1.05 * modelbench.SUPPLY_F_CK),
                                      need_i=need_i, jobs=1)
        return m

    rows = []
    with ThreadPoolExecutor(max_workers=2) as pool:
        for temp, m in zip(TEMPS, pool.map(build, TEMPS)):
            if m is not m_tt:
                params.append(param_row(f"tt_{temp}C", temp, m))
            i = m.iring(v, code)
            rows.append({"temp_c": temp, "code": f"{code:02b}", "vctrl_v": f"{v:.4f}",
                         "iring_na": f"{i * 1e9:.4f}", "k_mhz_per_ua": f"{m.ring.k_mhz_per_ua(i):.5f}",
                         "f_mhz": f"{m.f_mhz(v, code):.5f}", "source": SOURCE})
            print(f"records: tt at {temp} C: {rows[-1]['f_mhz']} MHz at VCTRL {v:.4f} V, code {code:02b}; "
                  f"{time.time() - start:.0f} s", flush=True)
    return rows


if __name__ == "__main__":
    sys.exit(main())
