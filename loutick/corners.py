"""Model headers for ngspice runs outside `signoff` (sizing tables, block design decks).

The three corners are the specification's (signoff/loutick.limits.toml); the crossings are the
ones the architecture asks to run once outside CI. The header loads SKY130's continuous models
from $PDK_ROOT, exactly as a bench run does, so a block deck sees the same devices.

    python3 -m loutick.corners tt > build/hdr/tt.spice
"""
import os
import sys

CORNERS = {
    # name: (process, vdd, temp, res/cap)
    "tt": ("tt", 1.80, 27, "nom"),
    "ss_cold": ("ss", 1.71, -40, "high"),
    "ff_hot": ("ff", 1.89, 105, "low"),
    # crossings (outside CI)
    "ss_hot": ("ss", 1.71, 105, "high"),
    "ff_cold": ("ff", 1.89, -40, "low"),
    "ff_hot_lowv": ("ff", 1.71, 105, "low"),
    "ss_cold_rclow": ("ss", 1.71, -40, "low"),
    "ff_hot_rchigh": ("ff", 1.89, 105, "high"),
    "tt_cold": ("tt", 1.80, -40, "nom"),
    "tt_hot": ("tt", 1.80, 105, "nom"),
}

_RESCAP = {"nom": "res_typical__cap_typical", "high": "res_high__cap_high", "low": "res_low__cap_low"}


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set: the SKY130 kit is needed")
    lib = os.path.join(root, "sky130A", "libs.tech", "combined")
    if not os.path.isdir(lib):
        raise RuntimeError(f"no sky130A combined models under {root}")
    return lib


def header(corner, mismatch=False, seed=1, vdd=None, temp=None):
    """Return the text of a model header for `corner` (a key of CORNERS)."""
    if corner not in CORNERS:
        raise KeyError(f"unknown corner {corner!r}; known: {', '.join(CORNERS)}")
    proc, v, t, rc = CORNERS[corner]
    v = v if vdd is None else vdd
    t = t if temp is None else temp
    lib = pdk_root()
    cont = os.path.join(lib, "continuous")
    lines = [
        f"* {corner}: {proc}, {v} V, {t} C, res/cap {rc}",
        f".param MC_MM_SWITCH={1 if mismatch else 0}",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {cont}/parameters_fet_{proc}.spice",
        f".include {cont}/parameters_res_{rc}.spice",
        f".include {cont}/parameters_cap_{rc}.spice",
    ]
    for m in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {cont}/models_{m}.spice")
    rcname = _RESCAP[rc]
    lines += [
        f".include {lib}/corners/{proc}.spice",
        f".include {lib}/corners/{proc}/specialized_cells.spice",
        f".include {lib}/rescap/{rcname}.spice",
        f".include {lib}/rescap/{rcname}__lin.spice",
        f".option seed={seed}",
        f".temp {t}",
        f".param vdd={v}",
    ]
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 2:
        sys.stderr.write("usage: python3 -m loutick.corners CORNER\n")
        return 2
    sys.stdout.write(header(argv[1]))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
