#!/usr/bin/env python3
"""sicring command benches"""
import argparse
import os
import sys

# One thread for NumPy's linear algebra, set before NumPy loads: every bench shares its cores.
for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")

from spice import (BenchError, Corner, OPTIONS, ROOT, bits, crossings, frequency, ngspice, read_raw,  # noqa: E402,F401
                   swing, time_average)
from ring import (V_HIGH, V_LOW, V_MID, bench_ring, bench_vco, ring_point, run_ring_points,  # noqa: E402,F401
                  used_bands)


def bench_model(corner):
    import model_bench
    model_bench.bench_model(corner)


def bench_loop(corner):
    import loop
    loop.bench_loop(corner)


def bench_pump(corner):
    import pump
    pump.bench_pump(corner)


def bench_buf(corner):
    import buf
    buf.bench_buf(corner)


BENCHES = {"ring": bench_ring, "vco": bench_vco, "model": bench_model, "loop": bench_loop, "pump": bench_pump,
           "buf": bench_buf}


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
