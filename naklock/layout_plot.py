"""Generates doc/dco_layout.png from build/layout/dco.gds (run with the Python that has klayout)."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LAYOUT = ROOT / "build" / "layout" / "dco.gds"
PLOT = ROOT / "doc" / "dco_layout.png"

WIDTH = 1200
HEIGHT = 900
MAX_BYTES = 200_000


def plot(layout: Path, image: Path) -> None:
    import klayout.lay as lay

    if not layout.is_file():
        raise FileNotFoundError(f"{layout} is missing; run make layout first")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(layout), True)
    view.max_hier()
    view.add_missing_layers()
    view.zoom_fit()
    image.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(image), WIDTH, HEIGHT)
    size = image.stat().st_size
    if size > MAX_BYTES:
        raise RuntimeError(f"{image} is {size} bytes, over {MAX_BYTES}")


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--layout", type=Path, default=LAYOUT)
    parser.add_argument("--out", type=Path, default=PLOT)
    args = parser.parse_args(argv)
    plot(args.layout, args.out)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
