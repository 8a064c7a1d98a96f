"""Blocks placed from the top-level netlist"""
import re
from pathlib import Path

from spice import ROOT, BenchError

TOP = ROOT / "ip" / "sicring.spice"

# The VCO's bias cell and the VCO: a bench places both or neither. The bias cell goes first:
# with the VCO first, the loop bench's band deck failed source stepping at five bands at tt,
# though the circuit is the same (notes/vco-split-operating-point.md).
VCO = ("xvcobias", "xvco")
OPTIONAL = {"xvcobias"}
RAILS = {"VDD", "VSS"}

# Loads that stand in for a block left out, by the using cell and port: that cell's own input
# devices on the port, copied with their sizes. Nets of the copy that are the cell's internal
# nodes get a private name, unless `ties` puts them on a port net of the cell. A port not
# listed here takes the cell's diode-connected devices on it (a current input's mirror diode).
LOADS = {
    # the pump's reference leg: resistor, cascode and diode, which set V(IBCP)
    ("cp", "IREF"): (("xrn", "xmn0c", "xmn0"), {}),
    # the PFD's DN flip-flop, clocked by DIV, held out of reset
    ("pfd", "DIV"): (("xffd",), {"RSTB": "VDD"}),
}


def parse_cards(text):
    """SPICE text as cards: continuation lines joined, comments and $ tails dropped."""
    cards = []
    for line in text.splitlines():
        line = line.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:].strip()
        else:
            cards.append(line.strip())
    return cards


def instances(top=TOP):
    """The instance lines of the top-level subcircuit, as {name: (nets, cell)} in their order."""
    found, inside = {}, False
    for card in parse_cards(Path(top).read_text()):
        words = card.split()
        head = words[0].lower()
        if head == ".subckt":
            inside = True
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("x"):
            nets = [w for w in words[1:] if "=" not in w]
            found[head] = (nets[:-1], nets[-1])
    if not found:
        raise BenchError(f"{top} holds no instances")
    return found


def subcircuit(cell, texts):
    """The ports and device cards of one subcircuit, from the first text that defines it."""
    for text in texts:
        cards = parse_cards(text)
        for i, card in enumerate(cards):
            words = card.split()
            if words[0].lower() == ".subckt" and words[1] == cell:
                body = []
                for inner in cards[i + 1:]:
                    if inner.split()[0].lower() == ".ends":
                        return [w for w in words[2:] if "=" not in w], body
                    body.append(inner)
    raise BenchError(f"no subcircuit {cell} in the netlist")


def device_nets(card):
    """A device card's name, nets and tail (model and parameters)."""
    words = card.split()
    name = words[0]
    if name[0].lower() == "x":
        nets = [w for w in words[1:] if "=" not in w]
        count = len(nets) - 1
    elif name[0].lower() in "rcl":
        count = 2
    else:
        raise BenchError(f"a load can't be copied from {name}")
    return name, words[1:1 + count], words[1 + count:]


def load_cards(cell, port, net, texts, tag):
    """The using cell's input devices on `port`, copied onto the bench net `net`."""
    ports, body = subcircuit(cell, texts)
    if port not in ports:
        raise BenchError(f"{cell} has no port {port}")
    names, ties = LOADS.get((cell, port), (None, {}))
    devices = [device_nets(card) for card in body if card.split()[0][0].lower() in "xrc"]
    if names is None:
        # a current input: the diode-connected devices on the port
        picked = [d for d in devices if len(d[1]) == 4 and d[1][0] == d[1][1] == port]
    else:
        picked = [d for d in devices if d[0] in names]
        if len(picked) != len(names):
            raise BenchError(f"{cell} has not every device of {port}'s load {names}")
    if not picked:
        raise BenchError(f"no load known for port {port} of {cell}")

    # map the cell's nets to the bench's
    def bench_net(name):
        name = ties.get(name, name)
        if name == port:
            return net
        if name in RAILS:
            return "0" if name == "VSS" else "VDD"
        if name in ports:
            raise BenchError(f"the load of {cell} {port} reaches its port {name}: tie it in LOADS")
        return f"{tag}_{name}"

    return [" ".join([f"{name}_{tag}"] + [bench_net(n) for n in nets] + tail) for name, nets, tail in picked]


def place(names, netlist, top=TOP, nets=None, supply=None, driven=(), bare=(), extra=()):
    """Instance lines for the named top-level blocks and loads for their left-out users.

    names: top-level instances to place (VCO's second cell is placed with it when the top
    level has one). nets: {(instance, port): bench net}, renaming the top-level net found on
    that port everywhere. supply: {instance: net} for its VDD port alone (a metered supply).
    driven: bench nets the bench drives itself. bare: bench nets left without a load.
    extra: SPICE texts that hold subcircuits the netlist lacks. VSS becomes node 0.
    """
    top_blocks = instances(top)
    names = [n for n in names if n in top_blocks or n not in OPTIONAL]
    missing = [n for n in names if n not in top_blocks]
    if missing:
        raise BenchError(f"the top level has no instance {missing}")
    texts = [Path(netlist).read_text(), *extra]

    # rename nets
    rename = {"VSS": "0"}
    for (name, port), net in (nets or {}).items():
        if name not in top_blocks:
            continue
        cell_ports, _ = subcircuit(top_blocks[name][1], texts)
        if port not in cell_ports:
            raise BenchError(f"{top_blocks[name][1]} has no port {port}")
        rename[top_blocks[name][0][cell_ports.index(port)]] = net

    lines = []
    for name in names:
        block_nets, cell = top_blocks[name]
        cell_ports, _ = subcircuit(cell, texts)
        if len(cell_ports) != len(block_nets):
            raise BenchError(f"{name} has {len(block_nets)} nets, {cell} {len(cell_ports)} ports")
        local = [supply[name] if supply and name in supply and p == "VDD" else rename.get(n, n)
                 for p, n in zip(cell_ports, block_nets)]
        lines.append(" ".join([name] + local + [cell]))

    # load the left-out users
    placed_nets = {rename.get(n, n) for name in names for n in top_blocks[name][0]}
    skip = {"0", "VDD"} | set(driven) | set(bare) | set((supply or {}).values())
    for other, (block_nets, cell) in top_blocks.items():
        if other in names:
            continue
        cell_ports, _ = subcircuit(cell, texts)
        for port, top_net in zip(cell_ports, block_nets):
            net = rename.get(top_net, top_net)
            if net in placed_nets and net not in skip:
                lines.append(f"* {net}: as {cell}'s {port}")
                lines += load_cards(cell, port, net, texts, f"{other}_{port}".lower())
    return lines


# Start of the ring: every ring node at about the ring's common mode, which sits near this far
# under its supply at every corner, and the first stage's outputs split about it.
RING_DROP = 0.23
RING_SPLIT = 0.05
RING_NODES = ("o1p", "o1n", "o2p", "o2n")
START_PARAM = "vring"


def ring_start(prefix="xvco", outputs=("rp", "rn"), supply=None):
    """An initial condition that starts the ring: its nodes held near the common mode for the
    operating point, the first stage's outputs one high and one low, all released at the
    transient's start. The levels follow the parameter vring (the ring's supply, set here to
    `supply` or to the header's vdd); a deck that changes the supply between points sets it
    with alterparam before its reset."""
    node = f"{prefix}." if prefix else ""
    level = {f"{node}o1p": RING_SPLIT, f"{node}o1n": -RING_SPLIT}
    nodes = [f"{node}{n}" for n in RING_NODES] + list(outputs)
    return [f".param {START_PARAM}={supply if supply is not None else '{vdd}'}",
            ".ic " + " ".join(f"v({n})={{{START_PARAM}-{RING_DROP - level.get(n, 0.0):.3f}}}" for n in nodes)]


def vco_ports(netlist):
    """The VCO cell's port list in this netlist."""
    found = re.search(r"(?im)^\.subckt\s+vco\s+(.*)$", Path(netlist).read_text())
    if not found:
        raise BenchError(f"{netlist} holds no vco subcircuit")
    return found.group(1).split()


# The pump's VMID inputs are the HOLD buffer's gate and switches that are off while HOLD is
# low: they draw no current, so the ring benches leave VMID without the pump's load.
RING_BARE = ("VMID",)
RING_DRIVEN = ("PDB", "VCTRL", "RSTB", "B0", "B1", "B2", "B3")


def ring_blocks(netlist, extra=(), supply="VDDV", bare=()):
    """The VCO with its real loads as the ring benches have it: the bias block, the VCO (and
    its bias cell), the divider and the output buffer, with the pump's reference leg on IBCP
    and the PFD's flip-flop on DIV. The VCO's supply is the net `supply`; `bare` nets get no load."""
    return place(["xbias", *VCO, "xdiv", "xbuf"], netlist,
                 nets={("xvco", "OUTP"): "RP", ("xvco", "OUTN"): "RN", ("xdiv", "RSTB"): "RSTB"},
                 supply={name: supply for name in VCO}, driven=RING_DRIVEN, bare=RING_BARE + tuple(bare), extra=extra)


# --------------------------------------------------------------------------- the drawn VCO

VCO_SCHEMATIC = ROOT / "ip" / "vco.spice"


def is_flat(netlist, cell="vco"):
    """True where the netlist's block `cell` holds kit devices alone, as an extraction does."""
    texts = [Path(netlist).read_text()]
    _, body = subcircuit(cell, texts)
    defined = {card.split()[1] for card in parse_cards(texts[0]) if card.split()[0].lower() == ".subckt"}
    return not any(device_nets(card)[2][0] in defined for card in body if card[0].lower() == "x")


def inner_node(netlist, path):
    """A node inside the VCO as this netlist names it: xvco.x1.t stays so in the schematic
    and becomes xvco.x1_t in a flat extraction, whose nets keep the schematic's names."""
    head, _, rest = path.partition(".")
    if head != "xvco" or "." not in rest or not is_flat(netlist):
        return path
    return f"{head}.{rest.replace('.', '_')}"


def _device_key(nets, model):
    # A transistor is known by its gate, its bulk and its pair of channel ends; any other
    # device by its set of nets.
    if "fet" in model and len(nets) == 4:
        return model, nets[1], frozenset((nets[0], nets[2])), nets[3]
    return model, frozenset(nets)


def _flatten(cell, texts, nets, prefix, owner, found):
    ports, body = subcircuit(cell, texts)
    local = dict(zip((p.lower() for p in ports), nets))
    for card in body:
        if card[0].lower() != "x":
            continue
        name, card_nets, tail = device_nets(card)
        model = tail[0]
        mapped = [local.get(n.lower(), f"{prefix}{n.lower()}") for n in card_nets]
        top = owner or name.lower()
        try:
            subcircuit(model, texts)
        except BenchError:
            found.setdefault(_device_key(mapped, model.lower()), set()).add(top)
            continue
        _flatten(model, texts, mapped, f"{prefix}{name.lower()}_", top, found)


def vco_devices(netlist):
    """For a flat (extracted) VCO: each device's name, lower case, to the instance of the
    schematic's vco block that holds it (x1 for a ring cell's, xlt1 for the level control's),
    matched by model and nets. None where the netlist's VCO is the schematic."""
    if not is_flat(netlist):
        return None
    texts = [VCO_SCHEMATIC.read_text()]
    ports, _ = subcircuit("vco", texts)
    schematic = {}
    _flatten("vco", texts, [p.lower() for p in ports], "", None, schematic)
    _, body = subcircuit("vco", [Path(netlist).read_text()])
    names = {}
    for card in body:
        if card[0].lower() != "x":
            continue
        name, card_nets, tail = device_nets(card)
        model = tail[0].lower()
        owners = schematic.get(_device_key([n.lower() for n in card_nets], model))
        if not owners or len(owners) != 1:
            raise BenchError(f"the extracted VCO's {name} ({model} on {' '.join(card_nets)}) matches "
                             f"{'no' if not owners else 'more than one'} schematic instance")
        names[name.lower()] = next(iter(owners))
    return names
