"""python -m misolt.check: the layout check of every capacitor array in the committed table."""

import argparse
import sys

from misolt import kit as kitmod
from misolt.check import caparray


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--table", default="views/caparray_table.csv")
    parser.add_argument("--filter-table", default="views/bitas_lowpass_caps.csv")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("arrays", nargs="*")
    args = parser.parse_args(argv)
    try:
        failed = caparray.run(args.table, args.gds, set(args.arrays), filter_table_path=args.filter_table)
    except (caparray.CheckError, kitmod.KitError, OSError, RuntimeError) as error:
        print(f"FAIL layout check: {error}")
        return 2
    print(f"layout check: {'FAIL' if failed else 'PASS'}, {failed} array(s) failing")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
