"""Builds the primitive sweep: one GDS, netlist and intent file per cell."""

import argparse
import sys

from misolt import devices, kit as kitmod, sweeps
from misolt.layout import caparray


def draw_devices(out_dir):
    """Draws every device variant of the sweep in one KLayout run."""
    kit = kitmod.load()
    wanted = set()
    for capacitors, width, length in sweeps.CAPARRAYS.values():
        wanted.update(caparray.needed_devices(capacitors, width, length, kit))
    paths = devices.ensure(wanted, f"{out_dir}/devices", kit)
    print(f"{len(paths)} device variants in {out_dir}/devices")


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
    parser.add_argument("--devices-only", action="store_true", help="draw the device variants and stop")
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args(argv)
    try:
        draw_devices(args.out)
        if not args.devices_only:
            build_caparrays(args.out, set(args.cells))
    except (caparray.CapArrayError, kitmod.KitError, OSError, RuntimeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
