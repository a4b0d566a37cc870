"""Builds the primitive sweep: one GDS, netlist and intent file per cell."""

import argparse
import sys

from misolt import sweeps
from misolt.layout import caparray


def build_caparrays(out_dir, names=None):
    for name, (capacitors, width, length) in sweeps.CAPARRAYS.items():
        if names and name not in names:
            continue
        intent = caparray.build(name, capacitors, width, length, out_dir=out_dir,
                                device_dir=f"{out_dir}/devices")
        print(f"{name}: {intent['cols']} x {intent['rows']} active cells, "
              f"{intent['width_um']} x {intent['height_um']} um")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build")
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args(argv)
    try:
        build_caparrays(args.out, set(args.cells))
    except (caparray.CapArrayError, OSError, RuntimeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
