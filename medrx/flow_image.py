"""Small picture of the routed logic for doc/flow_layout.png, from the routing image that the flow's final report saves."""

import argparse
import sys
from pathlib import Path

ROUTING = Path("orfs/reports/ihp-sg13g2/medrx/base/final_routing.webp.png")


def shrink(source, target, pixels=512, colours=32):
    from PIL import Image

    if not source.is_file():
        raise SystemExit(f"flow_image: the flow saved no routing image at {source}")
    with Image.open(source) as image:
        small = image.convert("RGB").resize((pixels, pixels), Image.LANCZOS)
    small.quantize(colors=colours).save(target, optimize=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="run folder of python3 -m benches.flow")
    parser.add_argument("png", type=Path)
    options = parser.parse_args(argv)
    shrink(options.folder / ROUTING, options.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
