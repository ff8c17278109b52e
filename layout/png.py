"""Picture of the ring's layout: build/ring/ring.gds -> doc/ring_layout.png (run by `make ring-png`).

    $PYTHON_EXE layout/png.py [--gds build/ring/ring.gds] [--out doc/ring_layout.png] [--width 1400]

Needs the klayout module (KLayout's Python, $PYTHON_EXE) and the kit's layer properties
($PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp); a missing file fails.
"""
import argparse
import os
import sys


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--gds", default="build/ring/ring.gds")
    ap.add_argument("--out", default="doc/ring_layout.png")
    ap.add_argument("--width", type=int, default=1400)
    args = ap.parse_args(argv)
    import klayout.lay as lay  # KLayout's own Python only

    lyp = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    for path in (args.gds, lyp):
        if not os.path.isfile(path):
            print(f"png: {path} is missing", file=sys.stderr)
            return 1
    view = lay.LayoutView()
    view.load_layout(args.gds)
    view.load_layer_props(lyp)
    view.max_hier()
    box = view.active_cellview().layout().top_cell().dbbox().enlarged(0.5, 0.5)
    view.zoom_box(box)
    height = max(1, int(args.width * box.height() / box.width()))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    os.makedirs(os.path.dirname(args.out) or ".", exist_ok=True)
    view.save_image(args.out, args.width, height)
    print(f"png: {args.out} ({os.path.getsize(args.out)} bytes)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
