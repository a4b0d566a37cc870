#!/usr/bin/env python3
"""Wall time of generating capacitor arrays (GDS, netlist and intent), after the device run."""

import argparse
import os
import platform
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from misolt import devices, kit as kitmod, sweeps  # noqa: E402
from misolt.layout import caparray  # noqa: E402
from misolt.layout.caparray import Capacitor as C  # noqa: E402

CASES = {
    "reference": sweeps.CAPARRAYS[sweeps.REFERENCE],
    "units_1000": ([C("A", 400, "TA", "BA"), C("B", 599.5, "TB", "BB")], 12.0, 12.0),
}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/benchmark")
    parser.add_argument("--repeat", type=int, default=3)
    args = parser.parse_args()
    out = Path(args.out)
    kit = kitmod.load()

    # device run first, so that the timing is the generator's alone
    for name, (capacitors, width, length) in CASES.items():
        devices.ensure(caparray.needed_devices(capacitors, width, length, kit), out / "devices", kit)

    print(f"machine: {platform.processor() or platform.machine()}, {os.cpu_count()} cores, "
          f"Python {platform.python_version()}, one process")
    for name, (capacitors, width, length) in CASES.items():
        times = []
        for _ in range(args.repeat):
            start = time.perf_counter()
            intent = caparray.build(f"bench_{name}", capacitors, width, length, out_dir=out,
                                    device_dir=out / "devices")
            times.append(time.perf_counter() - start)
        units = sum(1 for u in intent["units"] if u["kind"] != "dummy")
        print(f"{name}: {units} units, {len(intent['units'])} with dummies, "
              f"best {min(times):.2f} s, worst {max(times):.2f} s of {args.repeat}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
