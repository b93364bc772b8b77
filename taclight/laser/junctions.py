# =============================================================================
# taclight/laser/junctions.py
# Source and drain junctions of a cell from its GDS
# =============================================================================

import os
import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import klayout.db as kdb

from taclight.checks.netlist import NetlistError, logical_lines, read
from taclight.laser import model
from taclight.tech.layers import GDS, LABEL

KIT_GDS   = "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"
KIT_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
KIT_LEF   = "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
FLIPFLOP  = "sky130_fd_sc_hd__dfxtp_1"
SENSOR    = "optical_sensor"

KINDS     = {"n": "n+ in p-substrate", "p": "p+ in n-well"}
MOS_MODEL = re.compile(r"^sky130_fd_pr__(?:special_)?([np])fet_01v8(?:_\w+)?$", re.IGNORECASE)
SI        = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
TOLERANCE = 0.01

# connectivity of the kit's front end, from diffusion up to met2
STACK = (("licon1", ("sd_n", "sd_p", "tap", "poly", "li1")),
         ("mcon", ("li1", "met1")),
         ("via", ("met1", "met2")))


class JunctionError(Exception):
    pass


@dataclass(frozen=True)
class Junction:
    cell: str
    name: str
    kind: str
    net: str
    kit_net: str
    rects: tuple
    devices: tuple
    kit_devices: tuple

    @property
    def drawn_area(self):
        return sum((x2 - x1) * (y2 - y1) for x1, y1, x2, y2 in self.rects)

    def weight(self, x0, y0):
        """A_j of this junction for a spot centred at (x0, y0), in um2."""
        return model.area(self.rects, x0, y0)

    def centre(self):
        """Centre of the junction's bounding box, in um."""
        x1 = min(rect[0] for rect in self.rects)
        y1 = min(rect[1] for rect in self.rects)
        x2 = max(rect[2] for rect in self.rects)
        y2 = max(rect[3] for rect in self.rects)
        return (x1 + x2) / 2.0, (y1 + y2) / 2.0


# -----------------------------------------------------------------------------
# Netlists
# -----------------------------------------------------------------------------

def _number(text):
    word = text.lower()
    scale = 1.0
    if word and word[-1] in SI:
        scale, word = SI[word[-1]], word[:-1]
    try:
        return float(word) * scale
    except ValueError:
        raise JunctionError(f"'{text}' is not a number") from None


def read_mos(path, cell):
    """Ports and MOS devices of .subckt cell: (ports, [(name, type, d, g, s, w_um, l_um)]).

    Sizes are in um. The kit writes w=420000u under its scale of 1e-6, Magic
    writes w=0.42, so both read as 0.42.
    """
    try:
        lines = logical_lines(read(path))
    except NetlistError as error:
        raise JunctionError(str(error)) from None

    ports, devices, inside = None, [], False
    for line in lines:
        # quoted expressions hold spaces, and no size of the map is one
        words = re.sub(r"'[^']*'", "''", line).split()
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1] == cell:
            ports, inside = words[2:], True
            continue
        if not inside:
            continue
        if head.startswith(".ends"):
            break
        if head[0] == "x":
            params = {}
            for word in words[1:]:
                if "=" in word:
                    key, value = word.split("=", 1)
                    params[key.lower()] = value
            nodes = [word for word in words[1:] if "=" not in word]
            if len(nodes) != 5:
                raise JunctionError(f"{path}: {words[0]}: expected four nodes and a model")
            match = MOS_MODEL.match(nodes[4])
            if not match:
                raise JunctionError(f"{path}: {words[0]}: model {nodes[4]} is no MOS device of the map")
            if "w" not in params or "l" not in params:
                raise JunctionError(f"{path}: {words[0]}: no w or l")
            kind = "NMOS" if match.group(1).lower() == "n" else "PMOS"
            devices.append((words[0], kind, nodes[0], nodes[1], nodes[2],
                            _number(params["w"]), _number(params["l"])))
        elif head[0] == "r":
            raise JunctionError(f"{path}: {words[0]}: resistors split nets, and the map needs one node a net")
        elif head[0] not in "c":
            raise JunctionError(f"{path}: unexpected line '{line}'")
    if ports is None:
        raise JunctionError(f"{path}: no .subckt {cell}")
    if not inside or not devices:
        raise JunctionError(f"{path}: .subckt {cell} holds no MOS device")
    return ports, devices


# -----------------------------------------------------------------------------
# Layout
# -----------------------------------------------------------------------------

def read_layout(gds, cell):
    """(layout, cell) of one cell of a GDS file."""
    gds = Path(gds)
    if not gds.is_file():
        raise JunctionError(f"{gds}: GDS not found")
    layout = kdb.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise JunctionError(f"{gds}: not a readable GDS ({str(error).splitlines()[0]})") from None
    top = layout.cell(cell)
    if top is None:
        raise JunctionError(f"{gds}: no cell {cell}")
    return layout, top


def _connectivity(layout, top):
    """Layer regions, connected and labelled, and the extracted layout netlist."""
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
    regions = {}
    for name in ("diff", "tap", "poly", "licon1", "li1", "mcon", "met1", "via", "met2", "nsdm", "psdm"):
        layer = layout.find_layer(*GDS[name])
        regions[name] = l2n.make_layer(layer if layer is not None else layout.layer(*GDS[name]), name)
    source_drain = regions["diff"] - regions["poly"]
    regions["sd_n"] = source_drain & regions["nsdm"]
    regions["sd_p"] = source_drain & regions["psdm"]
    l2n.register(regions["sd_n"], "sd_n")
    l2n.register(regions["sd_p"], "sd_p")
    for name in ("sd_n", "sd_p", "tap", "poly", "licon1", "li1", "mcon", "met1", "via", "met2"):
        l2n.connect(regions[name])
    for cut, layers in STACK:
        for name in layers:
            l2n.connect(regions[cut], regions[name])
    for name in ("li1", "met1", "met2"):
        layer = layout.find_layer(*LABEL[name])
        if layer is not None:
            labels = l2n.make_text_layer(layer, f"{name}_label")
            l2n.connect(regions[name], labels)
    l2n.extract_netlist()
    return l2n, regions


def _rectangles(polygon, dbu):
    rects = []
    for part in polygon.decompose_trapezoids(kdb.Polygon.TD_htrapezoids):
        box = part.bbox()
        if part.area() != box.area():
            raise JunctionError(f"junction at {polygon.bbox().to_dtype(dbu)} is not Manhattan")
        rects.append(tuple(round(value * dbu, 6) for value in (box.left, box.bottom, box.right, box.top)))
    return tuple(sorted(rects, key=lambda rect: (rect[1], rect[0])))


def _inner_point(rects):
    x1, y1, x2, y2 = rects[0]
    return kdb.DPoint((x1 + x2) / 2.0, (y1 + y2) / 2.0)


def _layout_devices(layout, l2n, regions):
    """Gates with their type, size and the indices of their two junctions."""
    dbu = layout.dbu
    junctions = []
    for kind in ("n", "p"):
        for polygon in regions[f"sd_{kind}"].merged().each():
            junctions.append((kind, polygon, _rectangles(polygon, dbu)))
    junctions.sort(key=lambda item: (item[0], item[2][0][1], item[2][0][0]))
    implanted = regions["nsdm"] + regions["psdm"]
    bare = regions["diff"] - regions["poly"] - implanted
    if not bare.is_empty():
        raise JunctionError(f"diffusion at {bare.bbox().to_dtype(dbu)} has no n or p implant")

    gates = []
    gate_region = (regions["diff"] & regions["poly"]).merged()
    for gate in gate_region.each():
        edges = kdb.Region(gate).edges()
        sides = []
        for index, (kind, polygon, _) in enumerate(junctions):
            shared = (edges & kdb.Region(polygon).edges()).length()
            if shared > 0:
                sides.append((index, kind, shared))
        where = gate.bbox().to_dtype(dbu)
        if len(sides) != 2 or sides[0][1] != sides[1][1]:
            raise JunctionError(f"gate at {where} does not lie between two junctions of one type")
        width = (sides[0][2] + sides[1][2]) / 2.0 * dbu
        length = gate.area() * dbu * dbu / width
        centre = gate.bbox().center().to_dtype(dbu)
        net = l2n.probe_net(regions["poly"], centre)
        if net is None:
            raise JunctionError(f"gate at {where} has no poly net")
        gates.append({"where": where, "type": "NMOS" if sides[0][1] == "n" else "PMOS",
                      "w": width, "l": length, "gate": net.cluster_id, "gate_name": net.name,
                      "sides": (sides[0][0], sides[1][0])})

    nets = []
    for kind, polygon, rects in junctions:
        net = l2n.probe_net(regions[f"sd_{kind}"], _inner_point(rects))
        if net is None:
            raise JunctionError(f"junction at {polygon.bbox().to_dtype(dbu)} has no net")
        nets.append(net)
    return junctions, gates, nets


# -----------------------------------------------------------------------------
# Matching
# -----------------------------------------------------------------------------

def _classes(netlist):
    classes = {}
    for name in ("NMOS", "PMOS"):
        device_class = kdb.DeviceClassMOS3Transistor()
        device_class.name = name
        device_class.equal_parameters = (
            kdb.EqualDeviceParameters(kdb.DeviceClassMOS3Transistor.PARAM_W, 0.0, TOLERANCE)
            + kdb.EqualDeviceParameters(kdb.DeviceClassMOS3Transistor.PARAM_L, 0.0, TOLERANCE))
        netlist.add(device_class)
        classes[name] = device_class
    return classes


def _mos(circuit, device_class, name, nets, w, l):
    device = circuit.create_device(device_class, name)
    for terminal, net in zip(("S", "G", "D"), nets):
        device.connect_terminal(terminal, net)
    device.set_parameter("W", w)
    device.set_parameter("L", l)
    return device


def _layout_netlist(cell, gates, nets):
    """Layout netlist, with each net named by its label or its cluster, and the name of each cluster."""
    netlist = kdb.Netlist()
    classes = _classes(netlist)
    circuit = kdb.Circuit()
    circuit.name = cell
    netlist.add(circuit)
    by_cluster, clusters = {}, {}

    def net_of(cluster, label):
        if cluster not in by_cluster:
            name = label if label and label not in clusters else f"${cluster}"
            by_cluster[cluster] = circuit.create_net(name)
            clusters[name] = cluster
        return by_cluster[cluster]

    for index, gate in enumerate(gates):
        source, drain = (nets[side] for side in gate["sides"])
        terminals = (net_of(source.cluster_id, source.name),
                     net_of(gate["gate"], gate["gate_name"]),
                     net_of(drain.cluster_id, drain.name))
        _mos(circuit, classes[gate["type"]], f"G{index}", terminals, gate["w"], gate["l"])
    return netlist, circuit, by_cluster, clusters


def _reference_netlist(cell, devices):
    netlist = kdb.Netlist()
    classes = _classes(netlist)
    circuit = kdb.Circuit()
    circuit.name = cell
    netlist.add(circuit)
    by_name = {}
    for name, kind, drain, gate, source, w, l in devices:
        terminals = []
        for node in (source, gate, drain):
            if node not in by_name:
                by_name[node] = circuit.create_net(node)
            terminals.append(by_name[node])
        _mos(circuit, classes[kind], name, terminals, w, l)
    return netlist, circuit, by_name


# -----------------------------------------------------------------------------
# Map
# -----------------------------------------------------------------------------

def extract(gds, cell, extracted, kit=None):
    """Junctions of a cell: GDS geometry, nets of the extracted netlist, kit names."""
    layout, top = read_layout(gds, cell)
    l2n, regions = _connectivity(layout, top)
    junctions, gates, nets = _layout_devices(layout, l2n, regions)
    if not gates:
        raise JunctionError(f"{gds}: {cell} has no transistor")

    side = _layout_netlist(cell, gates, nets)

    def matched(path):
        _, devices = read_mos(path, cell)
        return _pairs(cell, side, devices, path)

    net_names, device_names = matched(extracted)
    kit_nets, kit_devices = matched(kit) if kit else (None, None)

    result, counts = [], {"n": 0, "p": 0}
    for index, ((kind, polygon, rects), net) in enumerate(zip(junctions, nets)):
        cluster = net.cluster_id
        if cluster not in net_names:
            raise JunctionError(f"{gds}: junction at {polygon.bbox().to_dtype(layout.dbu)} touches no transistor")
        terminals = tuple(sorted(f"G{number}" for number, gate in enumerate(gates) if index in gate["sides"]))
        name = net_names[cluster]
        kit_name = name
        if kit_nets is not None:
            kit_name = kit_nets[cluster]
            if kit_name.rstrip("#").lower() != name.lower():
                raise JunctionError(f"{cell}: net {name} of {extracted} is {kit_name} in {kit}")
        counts[kind] += 1
        result.append(Junction(
            cell=cell, name=f"{kind}{counts[kind]}", kind=kind, net=name, kit_net=kit_name, rects=rects,
            devices=tuple(sorted(device_names[terminal] for terminal in terminals)),
            kit_devices=tuple(sorted(kit_devices[terminal] for terminal in terminals)) if kit_devices else ()))
    return result


def _pairs(cell, side, devices, path):
    """Layout cluster to reference net name, and layout device to reference device name."""
    netlist, circuit, by_cluster, clusters = side
    reference, reference_circuit, by_name = _reference_netlist(cell, devices)
    comparer = kdb.NetlistComparer()
    lowered = {name.lower(): net for name, net in by_name.items()}
    for net in by_cluster.values():
        for label in (net.name or "").split(","):
            if label and not label.startswith("$") and label.lower() in lowered:
                comparer.same_nets(circuit, reference_circuit, net, lowered[label.lower()])
    cross = kdb.NetlistCrossReference()
    matched = comparer.compare(netlist, reference, cross)
    nets, names, unmatched = {}, {}, []
    for pair in cross.each_circuit_pair():
        for net_pair in cross.each_net_pair(pair):
            first, second = net_pair.first(), net_pair.second()
            if first is None or second is None or net_pair.status() not in (
                    kdb.NetlistCrossReference.Match, kdb.NetlistCrossReference.MatchWithWarning):
                unmatched.append(f"{first.name if first else '-'}/{second.name if second else '-'}")
                continue
            nets[clusters[first.name]] = second.name
        for device_pair in cross.each_device_pair(pair):
            first, second = device_pair.first(), device_pair.second()
            if first is not None and second is not None:
                names[first.name] = second.name
    if not matched or unmatched:
        raise JunctionError(f"{path}: the layout of {cell} does not match its netlist "
                            f"(nets {', '.join(unmatched[:8]) or 'unnamed'})")
    return nets, names


# -----------------------------------------------------------------------------
# Cells of the map
# -----------------------------------------------------------------------------

def cell_width(gds, cell, lef=None):
    """Width of a row cell in um: its prBoundary, or the SIZE of its LEF macro."""
    return cell_size(gds, cell, lef)[0]


def cell_size(gds, cell, lef=None):
    """(width, height) of a row cell in um: its prBoundary, or the SIZE of its LEF macro."""
    layout, top = read_layout(gds, cell)
    layer = layout.find_layer(*GDS["prBoundary"])
    if layer is not None and not top.dbbox_per_layer(layer).empty():
        box = top.dbbox_per_layer(layer)
        return box.width(), box.height()
    if lef is None:
        raise JunctionError(f"{gds}: {cell} has no prBoundary, and no LEF was given")
    lef = Path(lef)
    if not lef.is_file():
        raise JunctionError(f"{lef}: LEF not found")
    inside = False
    for line in lef.read_text().splitlines():
        words = line.split()
        if words[:2] == ["MACRO", cell]:
            inside = True
        elif inside and words[:1] == ["SIZE"]:
            try:
                if words[2] != "BY":
                    raise ValueError
                return float(words[1]), float(words[3])
            except (IndexError, ValueError):
                raise JunctionError(f"{lef}: unreadable SIZE of {cell}: '{line.strip()}'") from None
        elif inside and words[:1] == ["END"] and words[1:2] == [cell]:
            break
    raise JunctionError(f"{lef}: no SIZE of macro {cell}")


def kit_root(pdk_root=None):
    """The folder that holds sky130A."""
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise JunctionError("PDK_ROOT is not set")
    return Path(pdk_root)


@lru_cache(maxsize=None)
def sensor(root=".", schematic=True):
    """Junctions of the built optical sensor, with the schematic's net and device names.

    schematic=False names them from the extracted netlist alone, for a layout
    that no longer matches its schematic (a planted layout fault in a copy).
    """
    root = Path(root)
    reference = root / "cells" / SENSOR / f"{SENSOR}.spice" if schematic else None
    return tuple(extract(root / "build/gds" / f"{SENSOR}.gds", SENSOR,
                         root / "build/extracted" / f"{SENSOR}.spice", reference))


@lru_cache(maxsize=None)
def flipflop(root=".", pdk_root=None):
    """Junctions of the kit's dfxtp_1, read from the kit's GDS, with kit net names."""
    root, kit = Path(root), kit_root(pdk_root)
    return tuple(extract(kit / KIT_GDS, FLIPFLOP, root / "build/extracted" / f"{FLIPFLOP}.spice",
                         kit / KIT_SPICE))
