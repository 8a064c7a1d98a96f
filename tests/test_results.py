"""Datasheet results table from known runs"""
import importlib.util
import re
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "doc" / "results.py"
spec = importlib.util.spec_from_file_location("results", SCRIPT)
results = importlib.util.module_from_spec(spec)
spec.loader.exec_module(results)

LIMITS = '''
kind = "models"
kit = "sky130"

[[spec]]
name = "range_low"
figure = "ring.f_low_mhz"
max = 800
unit = "MHz"
about = "Lowest frequency"

[[spec]]
name = "range_high"
figure = "ring.f_high_mhz"
min = 1000
unit = "MHz"
about = "Highest frequency"

[[spec]]
name = "jitter"
figure = "model.jitter_ps"
max = 12
unit = "ps"
about = "Integrated random jitter"

[[spec]]
name = "jitter_stretch"
figure = "model.jitter_ps"
max = 40
unit = "ps"
about = "Integrated random jitter, stretch"
stretch = true

[[spec]]
name = "ring_phase_noise"
figure = "ring.pn_1mhz_dbc"
unit = "dBc/Hz"
about = "Free-running phase noise at 1 MHz"
stretch = true

[[spec]]
name = "logic_setup"
figure = "flow.setup_slack_ns"
min = 0
unit = "ns"
about = "Worst setup slack"
'''

CONFIGURATION = '''
include = "signoff/test.limits.toml"

[library]
cells = ["vco", "lf"]
schematic = "ip/{cell}.spice"

[[cell]]
name = "vco"
layout = "build/vco/vco.gds"

[[bench]]
name = "ring"
command = "python3 benches/run.py ring"
cell = ["vco", "lf"]

[[bench]]
name = "model"
command = "python3 benches/run.py model"
cell = ["vco", "lf"]

[[bench]]
name = "bias"
deck = "benches/bias.sp"

[[spec]]
name = "vmid"
figure = "bias.vmid_v"
min = 0.67
max = 0.73
unit = "V"
about = "VMID | the window's middle"
'''

# W x L: 1 um2 of NMOS, 3.5 um2 of resistor, 3 x 2 um2 of a subcircuit's NMOS, 2 x 100 um2 of MIM
LOOP_FILTER = '''* test filter
.subckt unit A B mu=1
xm A B VSS VSS sky130_fd_pr__nfet_01v8 w={2*mu} l=1
.ends unit
.subckt lf VCP VCTRL VSS
xn VCP VCP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=2 $ 1 um2
xr VCP VCTRL VSS sky130_fd_pr__res_high_po_0p35 l=10
xc VCTRL VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=2
xu VCP VCTRL unit mu=3
* wire load
cw VCTRL VSS 30f
.ends lf
'''
LOOP_FILTER_AREA = 22.0 * (1 + 3.5 + 6) + 1.3 * 200

BEFORE = "# test datasheet\r\n\nText before, kept  as it is.\n\n"
MARKERS = results.BEGIN + "an older run -->\nold table\n" + results.END + "\n"
AFTER = "\n## Plots\n\nText after, with trailing spaces   \nand no final newline"

HEADER = "row,where,value,unit,netlist\n"
KNOWN = HEADER + (
    "range_low,tt temp=-40 vdd=1.71,700,MHz,layout\n"
    "range_low,ff temp=125 vdd=1.89,776.2,MHz,layout\n"
    "range_low,ss temp=125 vdd=1.71,690,MHz,layout\n"
    "range_high,ss temp=125.0 vdd=1.71,1021.4,MHz,layout\n"
    "range_high,ff temp=-40 vdd=1.89,1100,MHz,layout\n"
    "jitter,tt temp=-40,50.2,ps,configured\n"
    "jitter,ss temp=-40,76.64,ps,configured\n"
    "jitter,ss temp=125,9.5,ps,configured\n"
    "jitter_stretch,ss temp=-40,36.7,ps,configured\n"
    "ring_phase_noise,tt,-90.5,dBc/Hz,layout\n"
    "ring_phase_noise,ff,-95.25,dBc/Hz,layout\n"
    "vmid,ss temp=-40 vdd=1.71,0.716,V,schematic\n"
    "vmid,ff temp=125 vdd=1.71,0.683,V,schematic\n"
)


def project(folder, values=KNOWN):
    (folder / "signoff").mkdir()
    (folder / "ip").mkdir()
    (folder / "doc").mkdir()
    (folder / "signoff" / "test.limits.toml").write_text(LIMITS)
    (folder / "signoff" / "test.toml").write_text(CONFIGURATION)
    (folder / "ip" / "lf.spice").write_text(LOOP_FILTER)
    (folder / "ip" / "vco.spice").write_text(".subckt vco A B\n.ends vco\n")
    (folder / "values.csv").write_text(values)
    (folder / "vco_report.json").write_text('{"figures": {"vco.area_um2": 38217.4}}')
    datasheet = folder / "doc" / "datasheet.md"
    datasheet.write_bytes((BEFORE + MARKERS + AFTER).encode())
    return datasheet


def generate(folder, values="values.csv"):
    print(f"* generating from {values}")
    results.generate(folder / values, folder / "doc" / "datasheet.md", folder / "signoff" / "test.toml",
                     "a test run", [folder / "vco_report.json"], None, folder)
    return (folder / "doc" / "datasheet.md").read_text()


# known rows give known lines and tags
def test_known_rows_give_known_lines(tmp_path):
    project(tmp_path)
    text = generate(tmp_path)
    expected = [
        "| range_low | Lowest frequency | at most 800 MHz | 776.2 MHz | ff, 125 C, 1.89 V | met | extracted |",
        "| range_high | Highest frequency | at least 1000 MHz | 1021.4 MHz | ss, 125 C, 1.71 V | met | extracted |",
        "| jitter | Integrated random jitter | at most 12 ps | 76.64 ps | ss, -40 C | missed at 2 of 3 points | model |",
        "| jitter_stretch | Integrated random jitter, stretch | at most 40 ps | 36.7 ps | ss, -40 C | met (stretch, gates nothing) | model |",
        "| ring_phase_noise | Free-running phase noise at 1 MHz | none, printed only | -95.25 to -90.5 dBc/Hz | 2 points | printed | extracted |",
        "| logic_setup | Worst setup slack | at least 0 ns | | | not measured in this run | routed |",
        r"| vmid | VMID \| the window's middle | 0.67 to 0.73 V | 0.683 V | ff, 125 C, 1.71 V | met | schematic |",
    ]
    for line in expected:
        print(f"* {line}")
        assert line in text.splitlines()
    names = [line.split(" | ")[0][2:] for line in text.splitlines() if line.startswith("| ")]
    assert names[1:8] == ["range_low", "range_high", "jitter", "jitter_stretch", "ring_phase_noise", "logic_setup", "vmid"]


# the worst is found whatever the order
@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_does_not_depend_on_the_order(tmp_path, order):
    lines = ["range_low,tt,650,MHz,layout", "range_low,ff,799.5,MHz,layout", "range_low,ss,801,MHz,layout"][::order]
    project(tmp_path, HEADER + "\n".join(lines) + "\n")
    text = generate(tmp_path)
    assert "| range_low | Lowest frequency | at most 800 MHz | 801 MHz | ss | missed at 1 of 3 points | extracted |" in text


# the area of drawn and estimated blocks
def test_the_area_part_has_the_drawn_and_the_estimated_blocks(tmp_path):
    project(tmp_path)
    text = generate(tmp_path)
    assert "| vco | 38217 | drawn, vco.area_um2 of this run |" in text
    assert f"| lf | {LOOP_FILTER_AREA:.0f} | estimate from the schematic |" in text
    assert "| sicring_ctrl | | not routed yet (the flow bench is not built) |" in text


# the whole IP's power: the analog row and the routed logic
POWER_ROW = '''
[[spec]]
name = "power"
figure = "loop.power_mw"
max = 25
unit = "mW"
about = "Supply power"
'''
FLOW_BENCH = '''
[[bench]]
name = "flow"
command = "python3 flow/run.py"
'''


def power_project(folder, log="setup_slack_ns = 0.9\npower_mw = 1.58\narea_um2 = 12546\n"):
    project(folder, KNOWN + "power,tt,13.2633,mW,layout\n")
    configuration = folder / "signoff" / "test.toml"
    configuration.write_text(configuration.read_text().replace("[[spec]]", FLOW_BENCH + POWER_ROW + "\n[[spec]]", 1))
    if log is not None:
        (folder / "flow" / "tt").mkdir(parents=True)
        (folder / "flow" / "tt" / "command.log").write_text(log)


def test_the_power_part_adds_the_logic(tmp_path):
    power_project(tmp_path)
    text = generate(tmp_path)
    assert "| analog blocks | 13.263 | power row, loop bench, tt |" in text
    assert "| control logic | 1.580 | flow bench, power_mw |" in text
    assert "| whole IP | 14.843 | sum |" in text


@pytest.mark.parametrize("log", [None, "power_mw = \n", "power_mw = 1.2\npower_mw = 1.3\n"])
def test_a_missing_or_garbled_logic_power_fails(tmp_path, log):
    power_project(tmp_path, log)
    before = (tmp_path / "doc" / "datasheet.md").read_bytes()
    with pytest.raises(results.DatasheetError):
        generate(tmp_path)
    assert (tmp_path / "doc" / "datasheet.md").read_bytes() == before


def test_the_estimate_counts_devices_capacitors_and_subcircuits(tmp_path):
    path = tmp_path / "lf.spice"
    path.write_text(LOOP_FILTER)
    circuits = results.read_subcircuits([path])
    devices, capacitors, cells = results.device_areas("lf", circuits, {})
    print(f"* devices {devices} um2, capacitors {capacitors} um2")
    assert (devices, capacitors, cells) == pytest.approx((10.5, 200.0, 0.0))
    assert results.estimate_area("lf", circuits, {}) == pytest.approx(LOOP_FILTER_AREA)


def test_a_standard_cell_counts_its_own_size(tmp_path):
    path = tmp_path / "pfd.spice"
    path.write_text(".subckt pfd A\nxff A VDD Q test_cell_1\n.ends pfd\n")
    lef = tmp_path / "cells.lef"
    lef.write_text("MACRO test_cell_1\n  CLASS CORE ;\n  SIZE 4.600 BY 2.720 ;\nEND test_cell_1\n")
    sizes = results.standard_cell_sizes(lef)
    assert results.estimate_area("pfd", results.read_subcircuits([path]), sizes) == pytest.approx(4.6 * 2.72)


@pytest.mark.parametrize("line, message", [
    ("xq A B mystery_device w=1 l=1", "no area known"),
    ("m1 A B VSS VSS nmos w=1u l=1u", "bare SPICE element"),
    ("xm A B VSS VSS sky130_fd_pr__nfet_01v8 l=1", "lacks a size"),
])
def test_a_device_that_cannot_be_sized_fails(tmp_path, line, message):
    path = tmp_path / "x.spice"
    path.write_text(f".subckt x A\n{line}\n.ends x\n")
    print(f"* {line}")
    with pytest.raises(results.DatasheetError, match=message):
        results.estimate_area("x", results.read_subcircuits([path]), {})


# with no run named, the commit is
def test_the_commit_names_a_run_when_none_is_given():
    name = results.run_name("values.csv")
    print(f"* {name}")
    assert re.fullmatch(r"values\.csv on [0-9a-f]{7,}(-dirty)?", name)


# markers replaced, the rest kept byte for byte
def test_the_markers_are_replaced_and_the_rest_is_kept(tmp_path):
    datasheet = project(tmp_path)
    generate(tmp_path)
    data = datasheet.read_bytes()
    print(f"* {len(data)} bytes written")
    assert data.startswith(BEFORE.encode())
    assert data.endswith(AFTER.encode())
    middle = data[len(BEFORE.encode()):len(data) - len(AFTER.encode())].decode()
    assert middle.startswith(results.BEGIN + "a test run -->\n")
    assert middle.endswith(results.END + "\n")
    assert "old table" not in middle
    generate(tmp_path)
    assert datasheet.read_bytes() == data


@pytest.mark.parametrize("text", ["no markers at all\n", MARKERS + MARKERS, results.END + "\n" + results.BEGIN + "x -->\n"])
def test_missing_or_doubled_markers_fail(tmp_path, text):
    datasheet = project(tmp_path)
    datasheet.write_text(text)
    with pytest.raises(results.DatasheetError, match="needs one line"):
        generate(tmp_path)
    assert datasheet.read_text() == text


# bad inputs stop the script and leave the datasheet as it was
BAD = {
    "a garbled line": (HEADER + "range_low,tt,700\n", "3 fields"),
    "an unknown row": (HEADER + "range_middle,tt,900,MHz,layout\n", "no row 'range_middle'"),
    "a word for a value": (HEADER + "jitter,tt,fast,ps,configured\n", "not a number"),
    "nan for a value": (HEADER + "jitter,tt,nan,ps,configured\n", "not a number"),
    "an empty value": (HEADER + "jitter,tt,,ps,configured\n", "not a number"),
    "another unit": (HEADER + "jitter,tt,50,ns,configured\n", "the configuration says 'ps'"),
    "no header": ("range_low,tt,700,MHz,layout\n", "first line"),
    "an empty file": ("", "first line"),
}


@pytest.mark.parametrize("case", BAD)
def test_a_bad_values_file_fails_and_writes_nothing(tmp_path, case, capsys):
    values, message = BAD[case]
    datasheet = project(tmp_path, values)
    before = datasheet.read_bytes()
    print(f"* {case}")
    status = results.main(["--values", str(tmp_path / "values.csv"), "--run", "a test run",
                           "--datasheet", str(datasheet), "--config", str(tmp_path / "signoff" / "test.toml"),
                           "--report", str(tmp_path / "vco_report.json"), "--root", str(tmp_path)])
    assert status == 1
    assert message in capsys.readouterr().err
    assert datasheet.read_bytes() == before
    assert not (tmp_path / "doc" / "datasheet.md.partial").exists()


def test_a_missing_values_file_fails(tmp_path):
    datasheet = project(tmp_path)
    before = datasheet.read_bytes()
    with pytest.raises(results.DatasheetError, match="no such file"):
        generate(tmp_path, "missing.csv")
    assert datasheet.read_bytes() == before


def test_a_missing_included_limits_file_fails(tmp_path):
    project(tmp_path)
    (tmp_path / "signoff" / "test.limits.toml").unlink()
    with pytest.raises(results.DatasheetError, match="test.limits.toml: no such file"):
        generate(tmp_path)


# where the worst was found, in words
@pytest.mark.parametrize("where, words", [
    ("ss temp=-40.0 vdd=1.71", "ss, -40 C, 1.71 V"),
    ("ff temp=125 vdd=1.89 sample 2", "ff, 125 C, 1.89 V, sample 2"),
    ("tt", "tt"),
    ("tt, mean of 30 samples", "tt, mean of 30 samples"),
])
def test_where_reads_as_words(where, words):
    assert results.where_text(where) == words


# a bench that lists the drawn VCO for its netlist's loads but places none is schematic
def test_the_pump_bench_is_tagged_schematic():
    configuration = {"cell": [{"name": "vco", "layout": "build/vco/vco.gds"}],
                     "bench": [{"name": "pump", "cell": ["vco", "cp"]}, {"name": "ring", "cell": ["vco", "cp"]}]}
    assert results.tag_of({"figure": "pump.zero_charge_fc"}, configuration) == "schematic"
    assert results.tag_of({"figure": "ring.f_low_mhz"}, configuration) == "extracted"
