"""Flattening of a SPICE hierarchy: every kit transistor with its terminals' node names as ngspice
names them in a simulation (top-level node n; node n inside instance xa inside xb is xb.xa.n)."""

import dataclasses
import re

HBT = re.compile(r"npn13g2\w*$", re.I)
MOS = re.compile(r"sg13_(lv|hv)_(nmos|pmos)$", re.I)
GROUND = {"0", "gnd", "vss!"}
# The kit's passive subcircuits: not transistors, not the project's.
KIT_PASSIVES = {"rppd", "rhigh", "rsil", "cap_cmim", "cap_rfcmim", "cparasitic", "bondpad", "dantenna", "dpantenna"}
# A drawn cell is extracted flat: a device of leaf instance xgm keeps it as a prefix (xgm/xq1 becomes xgm_xq1).
# The leaf cell of each such prefix, by drawn cell, from its hierarchical schematic (xschem/core.sch).
EXTRACTED_LEAVES = {"core": {"xgm": "gm_stage", "xlin": "linearizer", "xquad": "quad"}}


class NetlistError(ValueError):
    """A subcircuit is missing, defined twice differently, or a line cannot be read."""


@dataclasses.dataclass
class Device:
    path: str        # e.g. xdut.xcore.xgm.xq1
    model: str       # npn13g2, sg13_lv_nmos, ...
    cell: str        # the subcircuit that holds it directly ('' at top level)
    nodes: dict      # terminal -> node name as ngspice saves it (c b e s, or d g s b)

    @property
    def kind(self):
        if HBT.match(self.model):
            return "hbt"
        match = MOS.match(self.model)
        return f"{match[1]}_mos" if match else "other"


def lines(text):
    """Logical lines: comments dropped, '+' continuations joined, inline '$' and ';' comments cut."""
    out = []
    for raw in text.split("\n"):
        line = re.sub(r"\s+[$;].*", "", raw.rstrip())
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not out:
                raise NetlistError(f"continuation with nothing before it: {raw!r}")
            out[-1] += " " + line.lstrip()[1:]
        else:
            out.append(line.strip())
    return out


def parse(texts):
    """({subcircuit name: (ports, [element words])}, [top-level element words]) of SPICE texts."""
    subcircuits, top, inside = {}, [], None
    for text in texts:
        control = False
        for line in lines(text):
            words = line.split()
            first = words[0].lower()
            if first == ".control":
                control = True
            elif first == ".endc":
                control = False
            if control or first in (".control", ".endc"):
                continue
            if first == ".subckt":
                if inside is not None:
                    raise NetlistError(f"nested .subckt {words[1]} inside {inside[0]}")
                if len(words) < 2:
                    raise NetlistError(f"unnamed .subckt: {line!r}")
                ports = [word for word in words[2:] if "=" not in word and word.lower() != "params:"]
                inside = (words[1].lower(), ports, [])
            elif first == ".ends":
                if inside is None:
                    raise NetlistError(".ends without .subckt")
                name, ports, body = inside
                if name not in subcircuits:  # ngspice keeps the first definition
                    subcircuits[name] = (ports, body)
                inside = None
            elif first.startswith("."):
                continue
            else:
                (inside[2] if inside is not None else top).append(words)
    if inside is not None:
        raise NetlistError(f".subckt {inside[0]} has no .ends")
    return subcircuits, top


def leaves(texts, known_models=KIT_PASSIVES):
    """Every leaf instance under the top level of the texts, transistors and the kit's passives alike:
    (path, model, holding cell, [node names as ngspice saves them], [its own local net names])."""
    subcircuits, top = parse(texts)
    found = []

    def walk(elements, prefix, mapping, cell, depth):
        if depth > 30:
            raise NetlistError("hierarchy deeper than 30 levels: a subcircuit holds itself")
        for words in elements:
            name = words[0].lower()
            if name[0] != "x":
                continue
            plain = [word for word in words[1:] if "=" not in word]
            if not plain:
                raise NetlistError(f"instance {words[0]} names no subcircuit")
            model, nets = plain[-1].lower(), [mapping(net) for net in plain[:-1]]
            path = prefix + name
            if HBT.match(model) or MOS.match(model) or model in known_models:
                found.append((path, model, cell, nets, [net.lower() for net in plain[:-1]]))
            elif model in subcircuits:
                ports, body = subcircuits[model]
                if len(ports) != len(nets):
                    raise NetlistError(f"{path}: {model} has {len(ports)} ports, the instance gives {len(nets)}")
                table = {port.lower(): net for port, net in zip(ports, nets)}
                walk(body, path + ".", lambda net, table=table, path=path: table.get(net.lower()) or _inner(net, path), model, depth + 1)
            else:
                raise NetlistError(f"{path}: no .subckt {model}")

    walk(top, "", lambda net: "0" if net.lower() in GROUND else net.lower(), "", 0)
    return found


def devices(texts, known_models=KIT_PASSIVES):
    """Every kit transistor (npn13G2*, sg13_*_nmos/pmos) under the top level of the texts."""
    found = []
    for path, model, cell, nets, local in leaves(texts, known_models):
        if not (HBT.match(model) or MOS.match(model)):
            continue
        if len(nets) != 4:
            raise NetlistError(f"{path}: {model} takes 4 nodes, has {len(nets)}")
        if len(set(nets)) == 1:
            continue  # a dummy with every terminal on one net carries nothing
        terminals = ("c", "b", "e", "s") if HBT.match(model) else ("d", "g", "s", "b")
        found.append(Device(path, model, leaf_of(cell, path.rsplit(".", 1)[-1], local), dict(zip(terminals, nets))))
    return found


def passives_on(texts, net, known_models=KIT_PASSIVES):
    """(path, model) of every kit passive with a terminal on the top-level net."""
    return [(path, model) for path, model, _, nets, _ in leaves(texts, known_models)
            if model in known_models and net in nets]


def leaf_of(cell, name, nets=()):
    """The leaf cell that holds a device: its own subcircuit, or in a flat extracted cell the leaf that its
    name's prefix names (xquad_xq1 in core: quad). A device that the extraction renumbered (x46) takes the
    one leaf that the prefixes of its nets name (xgm_en: gm_stage); with none or several it keeps the
    extracted cell's name."""
    leaves = EXTRACTED_LEAVES.get(cell)
    if not leaves:
        return cell
    prefix = name.split("_", 1)[0]
    if "_" in name and prefix in leaves:
        return leaves[prefix]
    named = {leaves[net.split("_", 1)[0]] for net in nets if "_" in net and net.split("_", 1)[0] in leaves}
    return named.pop() if len(named) == 1 else cell


def _inner(net, path):
    return "0" if net.lower() in GROUND else f"{path}.{net.lower()}"


def vector(node):
    """The name of a node's voltage vector in an ngspice raw file ('' for ground)."""
    return "" if node == "0" else f"v({node})"
