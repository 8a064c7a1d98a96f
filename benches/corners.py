"""Model headers and netlists for runs outside the sign-off"""
import os
import re
from pathlib import Path

from spice import ROOT, BenchError, kit_cell

BLOCKS = ("vco", "vcobias", "div16", "pfd", "cp", "lf", "buf", "bias")
LEVELS = {"typical": "nom", "high": "high", "low": "low"}
RESCAP = {"typical": "typical", "high": "high", "low": "low"}


def header(path, process, temp, vdd, res="typical", cap="typical"):
    """A model header in the form the sign-off writes for its corners: the kit's combined
    models, one process corner, resistor and capacitor corners, temperature and supply."""
    kit = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.tech/combined"
    if not (kit / "continuous").is_dir():
        raise BenchError(f"no combined models under {kit}")
    if process not in ("tt", "ss", "ff", "sf", "fs") or res not in LEVELS or cap not in LEVELS:
        raise BenchError(f"unknown corner {process}, res {res}, cap {cap}")
    if (res == "typical") != (cap == "typical"):
        raise BenchError("the kit pairs a typical resistor corner only with a typical capacitor corner")
    rescap = f"res_{RESCAP[res]}__cap_{RESCAP[cap]}"
    lines = [f"* {process} res={res} cap={cap} temp={temp} vdd={vdd}",
             ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1",
             f".include {kit}/continuous/parameters_fet_{process}.spice",
             f".include {kit}/continuous/parameters_res_{LEVELS[res]}.spice",
             f".include {kit}/continuous/parameters_cap_{LEVELS[cap]}.spice"]
    lines += [f".include {kit}/continuous/models_{kind}.spice"
              for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    lines += [f".include {kit}/corners/{process}.spice",
              f".include {kit}/corners/{process}/specialized_cells.spice",
              f".include {kit}/rescap/{rescap}.spice", f".include {kit}/rescap/{rescap}__lin.spice",
              ".option seed=1 method=trap", f".temp {temp}", f".param vdd={vdd}"]
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def netlist(path, blocks=BLOCKS, vco=None):
    """The leaf blocks from ip/ and the kit cells they use, as one netlist. With `vco`, the
    VCO is that extracted netlist (make extract) in place of its schematic, as the sign-off
    simulates it."""
    sources = {block: ROOT / "ip" / f"{block}.spice" for block in blocks}
    if vco is not None and "vco" in sources:
        sources["vco"] = Path(vco)
    missing = [str(source) for source in sources.values() if not source.is_file()]
    if missing:
        raise BenchError(f"no netlist {missing[0]}" + (" (make extract builds it)" if vco is not None else ""))
    text = "".join(source.read_text() + "\n" for source in sources.values())
    used = sorted(set(re.findall(r"\b(sky130_fd_sc_hd__\w+)\s*(?:\$|$)", text, re.M)))
    text += "".join(kit_cell(cell) for cell in used)
    Path(path).write_text(text)
    return Path(path)
