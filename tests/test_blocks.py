"""Blocks placed from the top-level netlist, and the loads of the blocks left out"""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import blocks  # noqa: E402
from spice import BenchError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CELLS = ("vco", "vcobias", "div16", "pfd", "cp", "lf", "buf", "bias")


def write_netlist(path, cells=CELLS, extra=""):
    path.write_text("".join((ROOT / "ip" / f"{cell}.spice").read_text() + "\n" for cell in cells) + extra)
    return path


@pytest.fixture
def netlist(tmp_path):
    return write_netlist(tmp_path / "netlist.spice")


@pytest.fixture
def split_netlist(tmp_path):
    return write_netlist(tmp_path / "split.spice", [c for c in CELLS if c not in ("vco", "vcobias")], SPLIT_CELLS)


# the VCO split in two cells, joined in the top level
SPLIT_TOP = """* split top level
.subckt sicring VDD VSS REF PDB DIV_RSTB HOLD B0 B1 B2 B3 P0 P1 P2 P3 CLKP CLKN DIV VCTRL
xbias VDD VSS PDB IBVCO IBDIV IBBUF IBCP VMID bias
xvcobias VDD VSS PDB IBVCO VMID VBANK NTAIL PTAIL VREF VMIDF vcobias
xvco VDD VSS VCTRL VMIDF VBANK NTAIL PTAIL VREF B0 B1 B2 B3 RP RN vco
xdiv VDD VSS RP RN IBDIV DIV_RSTB DIV div16
xpfd VDD VSS REF DIV HOLD UP UPB DN DNB pfd
xcp VDD VSS UP UPB DN DNB P0 P1 P2 P3 HOLD IBCP VMID VCP cp
xlf VCP VCTRL VSS lf
xbuf VDD VSS RP RN IBBUF CLKP CLKN buf
.ends sicring
"""

SPLIT_CELLS = """* split VCO
.subckt vcobias VDD VSS PDB IB VMID VBANK NTAIL PTAIL VREF VMIDF
xib IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=8 nf=10 $ 50 uA
rbank VBANK VSS 1k
.ends vcobias
.subckt vco VDD VSS VCTRL VMIDF VBANK NTAIL PTAIL VREF B0 B1 B2 B3 OUTP OUTN
rout OUTP OUTN 1k
.ends vco
"""


def ring_lines(netlist, top=blocks.TOP, extra=()):
    return blocks.place(["xbias", *blocks.VCO, "xdiv", "xbuf"], netlist, top=top,
                        nets={("xvco", "OUTP"): "RP", ("xvco", "OUTN"): "RN", ("xdiv", "RSTB"): "RSTB"},
                        supply={name: "VDDV" for name in blocks.VCO},
                        driven=("PDB", "VCTRL", "RSTB", "B0", "B1", "B2", "B3"), bare=("VMID",), extra=extra)


def test_the_top_level_instances_are_read_in_order():
    found = blocks.instances()
    print(f"* {len(found)} instances: {list(found)}")
    assert list(found)[:3] == ["xbias", "xvcobias", "xvco"]
    assert found["xlf"] == (["VCP", "VCTRL", "VSS"], "lf")


def test_the_ring_bench_takes_the_design_wiring(netlist):
    lines = ring_lines(netlist)
    print("\n".join(lines))
    assert "xvcobias VDDV 0 IBVCO VMID VBP NTAIL PBG PCG NBG vcobias" in lines
    assert "xvco VDDV 0 VCTRL VMID VBP NTAIL PBG PCG NBG B0 B1 B2 B3 RP RN vco" in lines
    assert "xdiv VDD 0 RP RN IBDIV RSTB DIV div16" in lines
    assert "xbuf VDD 0 RP RN IBBUF CLKP CLKN buf" in lines


def test_left_out_users_leave_their_input_devices(netlist):
    lines = ring_lines(netlist)
    pump = [l for l in lines if l.endswith("l=43") or "xrn" in l.split()[0]]
    assert pump and pump[0].split()[1:3] == ["IBCP", "xcp_iref_NG"]
    assert any(l.startswith("xmn0_xcp_iref ") for l in lines)
    flop = [l for l in lines if l.startswith("xffd_xpfd_div ")]
    assert flop == ["xffd_xpfd_div DIV VDD VDD 0 0 VDD VDD xpfd_div_QD sky130_fd_sc_hd__dfrtp_1"]
    # no ideal source on any block output
    assert not [l for l in lines if l[0].lower() in "vi"]


def test_a_bias_line_without_its_block_ends_in_that_block_s_diode(netlist):
    lines = blocks.place(["xbias"], netlist, driven=("PDB",), bare=("VMID",))
    print("\n".join(lines))
    diodes = {l.split()[0]: l.split()[1:5] for l in lines if not l.startswith("*")}
    assert diodes["xib_xvcobias_ib"] == ["IBVCO", "IBVCO", "0", "0"]
    assert diodes["xmib_xdiv_ib"] == ["IBDIV", "IBDIV", "0", "0"]
    assert diodes["xmb_xbuf_ib"] == ["IBBUF", "IBBUF", "0", "0"]
    assert "xmn0c_xcp_iref" in diodes


def test_a_net_without_a_known_load_fails(netlist):
    with pytest.raises(BenchError, match="no load known"):
        blocks.place(["xbias"], netlist, driven=("PDB",))


def test_a_split_vco_is_placed_from_both_instance_lines(tmp_path, split_netlist):
    top = tmp_path / "top.spice"
    top.write_text(SPLIT_TOP)
    lines = ring_lines(split_netlist, top=top)
    print("\n".join(lines))
    assert "xvcobias VDDV 0 PDB IBVCO VMID VBANK NTAIL PTAIL VREF VMIDF vcobias" in lines
    assert "xvco VDDV 0 VCTRL VMIDF VBANK NTAIL PTAIL VREF B0 B1 B2 B3 RP RN vco" in lines


def test_a_split_vco_left_out_loads_the_bias_with_its_own_diode(tmp_path, split_netlist):
    top = tmp_path / "top.spice"
    top.write_text(SPLIT_TOP)
    lines = blocks.place(["xbias"], split_netlist, top=top, driven=("PDB",), bare=("VMID",))
    assert "xib_xvcobias_ib IBVCO IBVCO 0 0 sky130_fd_pr__nfet_01v8 w=80 l=8 nf=10" in lines


def test_a_renamed_output_follows_its_net_into_the_users(tmp_path, netlist):
    lines = blocks.place([*blocks.VCO, "xdiv", "xbuf"], netlist, nets={("xvco", "OUTP"): "RING_P"},
                         driven=("VCTRL", "VMID", "IBVCO", "IBDIV", "IBBUF", "B0", "B1", "B2", "B3", "DIV_RSTB"),
                         bare=("DIV",))
    assert "xdiv VDD 0 RING_P RN IBDIV DIV_RSTB DIV div16" in lines
    assert "xbuf VDD 0 RING_P RN IBBUF CLKP CLKN buf" in lines


def test_an_unknown_block_fails(netlist):
    with pytest.raises(BenchError, match="no instance"):
        blocks.place(["xnone"], netlist)


def test_the_start_condition_sets_the_first_stage_apart():
    param, ic = blocks.ring_start()
    assert param == ".param vring={vdd}"
    levels = dict(item.split("=", 1) for item in ic.split()[1:])
    assert levels["v(xvco.o1p)"] == "{vring-0.180}" and levels["v(xvco.o1n)"] == "{vring-0.280}"
    assert levels["v(xvco.o2p)"] == levels["v(xvco.o2n)"] == levels["v(rp)"] == levels["v(rn)"] == "{vring-0.230}"
    param, ic = blocks.ring_start("xtop.xvco", outputs=("xtop.rp", "xtop.rn"), supply=1.71)
    assert param == ".param vring=1.71" and "v(xtop.xvco.o1p)=" in ic and "v(xtop.rn)=" in ic


# the drawn VCO: an extraction's devices traced back to the schematic

def flat_vco(path, extra=()):
    """A flat vco block made from the schematic's own devices, one card each, as an
    extraction would list them, with the other cells beside it."""
    texts = [(ROOT / "ip" / "vco.spice").read_text()]
    ports, _ = blocks.subcircuit("vco", texts)
    cards = []

    def walk(cell, nets, prefix):
        cell_ports, body = blocks.subcircuit(cell, texts)
        local = dict(zip(cell_ports, nets))
        for card in body:
            name, card_nets, tail = blocks.device_nets(card)
            mapped = [local.get(n, f"{prefix}{n}") for n in card_nets]
            if tail[0].startswith("vco_"):
                walk(tail[0], mapped, f"{prefix}{name}_")
            else:
                cards.append((f"{prefix}{name}", " ".join(mapped + tail)))

    walk("vco", ports, "")
    lines = [f"X{i} {text}" for i, (_, text) in enumerate(cards)] + list(extra)
    owners = {f"x{i}": name.split("_")[0] for i, (name, _) in enumerate(cards)}
    others = "".join((ROOT / "ip" / f"{cell}.spice").read_text() + "\n" for cell in CELLS if cell != "vco")
    path.write_text(f".subckt vco {' '.join(ports)}\n" + "\n".join(lines) + "\n.ends\n" + others)
    return path, owners


def test_a_flat_vco_is_told_from_the_schematic(tmp_path, netlist):
    flat, _ = flat_vco(tmp_path / "flat.spice")
    assert blocks.is_flat(flat)
    assert not blocks.is_flat(netlist)
    assert blocks.inner_node(flat, "xvco.x1.t") == "xvco.x1_t"
    assert blocks.inner_node(netlist, "xvco.x1.t") == "xvco.x1.t"
    assert blocks.inner_node(flat, "xvco.vtri") == "xvco.vtri"


def test_each_extracted_device_finds_its_schematic_instance(tmp_path):
    flat, owners = flat_vco(tmp_path / "flat.spice")
    assert blocks.vco_devices(flat) == owners
    assert {owners[k] for k in owners} >= {"x1", "x2", "x3", "xsvt", "xlt1"} | {f"xrdeg{k}" for k in range(1, 11)}


def test_a_device_the_schematic_lacks_fails(tmp_path):
    flat, _ = flat_vco(tmp_path / "flat.spice", ["Xstray o1p o2p VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15"])
    with pytest.raises(BenchError, match="Xstray"):
        blocks.vco_devices(flat)
