#!/usr/bin/env python3
"""Logic bench parameter case"""
import argparse
import json
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from model.params import ParamError, parse  # noqa: E402

SECTIONS = ("vco", "pump", "filter", "pfd", "bias")
KEYS = ("corner", "temp_c", "vdd_v", "n_div", "vmid_v", "window_v", "source") + SECTIONS


def run_name(folder):
    """The run folder as the repository knows it: relative to the root, or by its own name."""
    folder = folder.resolve()
    try:
        return str(folder.relative_to(ROOT))
    except ValueError:
        return folder.name


def main():
    parser = argparse.ArgumentParser(description="Write the logic bench's parameter case from a bench run's "
                                                 "model_params.json.")
    parser.add_argument("run", type=Path, help="bench run folder holding model_params.json")
    parser.add_argument("--out", type=Path, default=ROOT / "tests" / "cases" / "loop_tt.json")
    parser.add_argument("--from-run", help="how the case names its run (default: the folder)")
    args = parser.parse_args()

    # Read and check the run's parameters
    source = args.run / "model_params.json"
    print(f"make_loop_case: reading {source.name} of run {run_name(args.run)}")
    try:
        data = json.loads(source.read_text())
        parse(data, source.name, need=SECTIONS)
    except FileNotFoundError:
        sys.exit(f"make_loop_case: {source} does not exist")
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        sys.exit(f"make_loop_case: {source} is not JSON ({error})")
    except ParamError as error:
        sys.exit(f"make_loop_case: {error}")

    # Keep what the loop needs, behind a first line that says where it came from
    case = {key: data[key] for key in KEYS if key in data}
    head = {"generated_by": "tests/cases/make_loop_case.py", "from_run": args.from_run or run_name(args.run)}
    body = re.sub(r"\[[-+.\deE,\s]*\]", lambda match: json.dumps(json.loads(match[0])), json.dumps(case, indent=1))
    text = "{" + json.dumps(head)[1:-1] + ",\n" + body[2:] + "\n"
    parse(json.loads(text), str(args.out), need=SECTIONS)
    args.out.write_text(text)
    print(f"make_loop_case: wrote {args.out.name}: {len(case['vco']['f_hz'])} bands, "
          f"{len(case['pump'])} pump codes, corner {case['corner']}")


if __name__ == "__main__":
    main()
