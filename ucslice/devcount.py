# ==============================================================================
# devcount.py : device count of a cell after merging parallel fingers
# ==============================================================================

import argparse
import os
import sys

from ucslice import mismatch


def count(netlist_path, cell):
    """Devices of .subckt `cell`, each group of parallel fingers counted once."""
    return len(mismatch.groups(mismatch.read_netlist(netlist_path, cell)))


# ------------------------------------------------------------------------------
# command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="ucslice.devcount",
                                     description="print the device count of a cell as devices = N")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--netlist", help="default $SIGNOFF_NETLIST")
    args = parser.parse_args(argv)

    # No fallback to build/extracted, so that a bench run without a netlist fails.
    netlist = args.netlist or os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        print("devcount: no netlist: give --netlist or set SIGNOFF_NETLIST", file=sys.stderr)
        return 1
    try:
        devices = count(netlist, args.cell)
    except mismatch.MismatchError as error:
        print(f"devcount: {error}", file=sys.stderr)
        return 1
    print(f"devices = {devices}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
