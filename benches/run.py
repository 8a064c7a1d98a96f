#!/usr/bin/env python3
"""sicring command benches"""
import argparse
import sys

from spice import (BenchError, Corner, OPTIONS, ROOT, bits, crossings, frequency, ngspice, read_raw,  # noqa: F401
                   swing, time_average)
from ring import (V_HIGH, V_LOW, V_MID, bench_ring, bench_vco, ring_point, run_ring_points,  # noqa: F401
                  used_bands)
from loop import bench_loop

BENCHES = {"ring": bench_ring, "vco": bench_vco, "loop": bench_loop}


def main(argv=None):
    parser = argparse.ArgumentParser(description="sicring command benches")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--header", help="model header (default $SIGNOFF_HEADER)")
    parser.add_argument("--netlist", help="listed blocks (default $SIGNOFF_NETLIST)")
    parser.add_argument("--dir", help="work folder (default $SIGNOFF_DIR)")
    parser.add_argument("--corner", help="a name for hand runs")
    args = parser.parse_args(argv)
    try:
        corner = Corner(args)
        BENCHES[args.bench](corner)
    except BenchError as error:
        print(f"bench {args.bench} failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
