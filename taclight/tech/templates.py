# =============================================================================
# taclight/tech/templates.py
# laygo2 templates for SKY130 devices, taps and vias
# =============================================================================

import numpy as np
from laygo2.object.physical import Pin, Rect, VirtualInstance
from laygo2.object.template import UserDefinedTemplate

from taclight.tech import rules as r

LIBNAME = "taclight"


def box(x0, y0, x1, y1, layer, purpose="drawing"):
    for value in (x0, y0, x1, y1):
        r.check_grid(value, f"{layer} edge")
    return Rect(xy=[[x0, y0], [x1, y1]], layer=[layer, purpose])


def pin(x0, y0, x1, y1, layer, netname):
    return Pin(xy=[[x0, y0], [x1, y1]], layer=[layer, "pin"], netname=netname)


def grow(rect_xy, dx, dy=None):
    dy = dx if dy is None else dy
    (x0, y0), (x1, y1) = rect_xy
    return x0 - dx, y0 - dy, x1 + dx, y1 + dy


def _require(params, defaults, name):
    if params is None:
        params = {}
    unknown = set(params) - set(defaults)
    if unknown:
        raise ValueError(f"{name}: unknown parameter(s) {', '.join(sorted(unknown))}")
    merged = dict(defaults, **params)
    missing = [key for key, value in merged.items() if value is None]
    if missing:
        raise ValueError(f"{name}: missing parameter(s) {', '.join(missing)}")
    return merged


def _virtual(name, cellname, elements, pins, bbox, transform, shape, pitch, params):
    return VirtualInstance(
        name=name, libname=LIBNAME, cellname=cellname, xy=np.array([0, 0]),
        native_elements=elements, shape=None if shape is None else np.asarray(shape),
        pitch=pitch, unit_size=np.asarray(bbox[1]) - np.asarray(bbox[0]),
        pins=pins, transform=transform, params=params)


def contact_rows(span, size, space, enclose):
    """Centres of the most cuts of size and space that fit in span with enclose at each end."""
    count = (span - 2 * enclose + space) // (size + space)
    if count < 1:
        return []
    used = count * size + (count - 1) * space
    first = r.snap((span - used) / 2) + size // 2
    return [first + k * (size + space) for k in range(count)]


# -----------------------------------------------------------------------------
# MOS transistors
# -----------------------------------------------------------------------------

MOS_DEFAULTS = {"w": None, "l": 150, "nf": 1, "dummies": 0, "contacted_ends": True}


class Mos:
    """Geometry of one MOS device row, origin at the lower-left corner of its diffusion."""

    def __init__(self, kind, params):
        if kind not in ("nmos", "pmos"):
            raise ValueError(f"unknown device kind '{kind}'")
        p = _require(params, MOS_DEFAULTS, kind)
        self.kind = kind
        self.w, self.l = r.check_grid(p["w"], "width"), r.check_grid(p["l"], "length")
        self.nf, self.dummies = int(p["nf"]), int(p["dummies"])
        self.contacted_ends = bool(p["contacted_ends"])
        if self.w < r.DIFF_WIDTH or self.l < r.POLY_WIDTH or self.nf < 1 or self.dummies < 0:
            raise ValueError(f"{kind}: w={self.w}, l={self.l}, nf={self.nf}, dummies={self.dummies} is not a device")
        self.contacts = contact_rows(self.w, r.LICON_SIZE, r.LICON_SPACE, r.DIFF_ENCLOSE_LICON)
        if not self.contacts:
            raise ValueError(f"{kind}: w={self.w} nm leaves no room for a contact")

        # fingers and diffusion
        self.fingers = self.nf + 2 * self.dummies
        inner = r.LICON_SIZE + 2 * r.LICON_SPACE_GATE
        contacted_end = r.DIFF_ENCLOSE_LICON_1D + r.LICON_SIZE + r.LICON_SPACE_GATE
        self.end = contacted_end if self.contacted_ends else int(r.DIFF_EXTEND_GATE)
        self.pitch = self.l + inner
        self.length = 2 * self.end + self.fingers * self.l + (self.fingers - 1) * inner

    def gate_x(self, index):
        return self.end + index * self.pitch

    def region_x(self, index):
        """Centre x of the source or drain region left of gate index (index = fingers for the last)."""
        if index == 0:
            return self.end - r.LICON_SPACE_GATE - r.LICON_SIZE // 2
        return self.gate_x(index - 1) + self.l + r.LICON_SPACE_GATE + r.LICON_SIZE // 2

    def region_net(self, index):
        """S or D for region index; dummies share the net of the region they lean on."""
        device = min(max(index - self.dummies, 0), self.nf)
        return "S" if device % 2 == 0 else "D"

    def gate_net(self, index):
        return "G" if self.dummies <= index < self.dummies + self.nf else "DUMMY"

    def contacted(self, index):
        return self.contacted_ends or 0 < index < self.fingers

    def li_span(self):
        low, high = self.contacts[0] - r.LICON_SIZE // 2, self.contacts[-1] + r.LICON_SIZE // 2
        return low - r.LI_ENCLOSE_LICON_1D, high + r.LI_ENCLOSE_LICON_1D

    def bbox(self):
        return np.array([[0, 0], [self.length, self.w]])

    def shapes(self):
        elements, pins = {}, {}
        half = r.LICON_SIZE // 2
        elements["diff"] = box(0, 0, self.length, self.w, "diff")

        # gates with end caps
        for index in range(self.fingers):
            x0 = self.gate_x(index)
            elements[f"poly{index}"] = box(x0, -r.POLY_EXTEND_GATE, x0 + self.l, self.w + r.POLY_EXTEND_GATE, "poly")
            name = f"G{index}"
            pins[name] = pin(x0, -r.POLY_EXTEND_GATE, x0 + self.l, self.w + r.POLY_EXTEND_GATE, "poly", self.gate_net(index))

        # contacts and li1 on each source and drain
        low, high = self.li_span()
        for index in range(self.fingers + 1):
            if not self.contacted(index):
                continue
            x = self.region_x(index)
            for row, y in enumerate(self.contacts):
                elements[f"licon{index}_{row}"] = box(x - half, y - half, x + half, y + half, "licon1")
            elements[f"li{index}"] = box(x - half, low, x + half, high, "li1")
            pins[f"SD{index}"] = pin(x - half, low, x + half, high, "li1", self.region_net(index))

        # implant and well
        implant = "nsdm" if self.kind == "nmos" else "psdm"
        x0, y0, x1, y1 = grow(self.bbox(), r.IMPLANT_ENCLOSE_DIFF)
        elements["implant"] = box(x0, y0, x1, y1, implant)
        if self.kind == "pmos":
            x0, y0, x1, y1 = grow(self.bbox(), r.NWELL_ENCLOSE_PDIFF)
            short = r.NWELL_WIDTH - (y1 - y0)
            if short > 0:
                y0, y1 = y0 - r.snap(short / 2 + 2), y1 + r.snap(short / 2 + 2)
            elements["nwell"] = box(x0, y0, x1, y1, "nwell")
        return elements, pins


def mos_template(kind):
    def bbox_func(params):
        return Mos(kind, params).bbox()

    def pins_func(params):
        return Mos(kind, params).shapes()[1]

    def generate_func(name=None, shape=None, pitch=None, transform="R0", params=None):
        device = Mos(kind, params)
        elements, pins = device.shapes()
        return _virtual(name, kind, elements, pins, device.bbox(), transform, shape, pitch, params)

    return UserDefinedTemplate(name=kind, bbox_func=bbox_func, pins_func=pins_func, generate_func=generate_func)


# -----------------------------------------------------------------------------
# Substrate and well taps
# -----------------------------------------------------------------------------

TAP_DEFAULTS = {"length": None}
TAP_HEIGHT = r.LICON_SIZE + 2 * r.DIFF_ENCLOSE_LICON


class Tap:
    """A horizontal tap stripe, origin at the lower-left corner of its diffusion."""

    def __init__(self, kind, params):
        if kind not in ("ptap", "ntap"):
            raise ValueError(f"unknown tap kind '{kind}'")
        p = _require(params, TAP_DEFAULTS, kind)
        self.kind, self.length = kind, r.check_grid(p["length"], "tap length")
        self.contacts = contact_rows(self.length, r.LICON_SIZE, r.LICON_SPACE, r.TAP_ENCLOSE_LICON_1D)
        if not self.contacts or self.length * TAP_HEIGHT < r.TAP_AREA:
            raise ValueError(f"{kind}: length {self.length} nm is too short for a contacted tap")

    def bbox(self):
        return np.array([[0, 0], [self.length, TAP_HEIGHT]])

    def shapes(self):
        elements, half = {}, r.LICON_SIZE // 2
        y = TAP_HEIGHT // 2
        elements["tap"] = box(0, 0, self.length, TAP_HEIGHT, "tap")
        for index, x in enumerate(self.contacts):
            elements[f"licon{index}"] = box(x - half, y - half, x + half, y + half, "licon1")
        x0 = self.contacts[0] - half - r.LI_ENCLOSE_LICON_1D
        x1 = self.contacts[-1] + half + r.LI_ENCLOSE_LICON_1D
        elements["li"] = box(x0, y - half, x1, y + half, "li1")
        net = "VNB" if self.kind == "ptap" else "VPB"
        pins = {"TAP": pin(x0, y - half, x1, y + half, "li1", net)}
        implant = "psdm" if self.kind == "ptap" else "nsdm"
        elements["implant"] = box(*grow(self.bbox(), r.IMPLANT_ENCLOSE_DIFF), implant)
        if self.kind == "ntap":
            elements["nwell"] = box(*grow(self.bbox(), r.NWELL_ENCLOSE_NTAP, r.snap((r.NWELL_WIDTH - TAP_HEIGHT) / 2)), "nwell")
        return elements, pins


def tap_template(kind):
    def generate_func(name=None, shape=None, pitch=None, transform="R0", params=None):
        tap = Tap(kind, params)
        elements, pins = tap.shapes()
        return _virtual(name, kind, elements, pins, tap.bbox(), transform, shape, pitch, params)

    return UserDefinedTemplate(name=kind, bbox_func=lambda params: Tap(kind, params).bbox(),
                               pins_func=lambda params: Tap(kind, params).shapes()[1], generate_func=generate_func)


# -----------------------------------------------------------------------------
# Junctions
# -----------------------------------------------------------------------------

JUNCTION_DEFAULTS = {"w": None, "l": None, "type": None}
JUNCTION_TYPES = ("p+nwell", "n+psub")


class Junction:
    """A contacted diffusion, origin at its lower-left corner, contacts in one column on its left edge."""

    def __init__(self, params):
        p = _require(params, JUNCTION_DEFAULTS, "junction")
        if p["type"] not in JUNCTION_TYPES:
            raise ValueError(f"junction: unknown type '{p['type']}' (types: {', '.join(JUNCTION_TYPES)})")
        self.type = p["type"]
        self.w, self.l = r.check_grid(p["w"], "junction width"), r.check_grid(p["l"], "junction length")
        if self.l < r.DIFF_ENCLOSE_LICON_1D + r.LICON_SIZE + r.DIFF_ENCLOSE_LICON or self.w < r.DIFF_WIDTH:
            raise ValueError(f"junction: {self.l} x {self.w} nm leaves no room for a contact")
        self.contacts = contact_rows(self.w, r.LICON_SIZE, r.LICON_SPACE, r.DIFF_ENCLOSE_LICON)
        if not self.contacts:
            raise ValueError(f"junction: width {self.w} nm leaves no room for a contact")

    @property
    def area(self):
        return self.w * self.l

    @property
    def perimeter(self):
        return 2 * (self.w + self.l)

    def bbox(self):
        return np.array([[0, 0], [self.l, self.w]])

    def li_box(self):
        x0 = int(r.DIFF_ENCLOSE_LICON_1D)
        half = r.LICON_SIZE // 2
        return (x0, self.contacts[0] - half - r.LI_ENCLOSE_LICON_1D,
                x0 + r.LICON_SIZE, self.contacts[-1] + half + r.LI_ENCLOSE_LICON_1D)

    def shapes(self):
        elements, half = {}, r.LICON_SIZE // 2
        elements["diff"] = box(0, 0, self.l, self.w, "diff")
        x = int(r.DIFF_ENCLOSE_LICON_1D) + half
        for index, y in enumerate(self.contacts):
            elements[f"licon{index}"] = box(x - half, y - half, x + half, y + half, "licon1")
        elements["li"] = box(*self.li_box(), "li1")
        pins = {"J": pin(*self.li_box(), "li1", "J")}
        implant = "psdm" if self.type == "p+nwell" else "nsdm"
        elements["implant"] = box(*grow(self.bbox(), r.IMPLANT_ENCLOSE_DIFF), implant)
        if self.type == "p+nwell":
            elements["nwell"] = box(*grow(self.bbox(), r.NWELL_ENCLOSE_PDIFF), "nwell")
        return elements, pins


def junction_template():
    def generate_func(name=None, shape=None, pitch=None, transform="R0", params=None):
        junction = Junction(params)
        elements, pins = junction.shapes()
        return _virtual(name, "junction", elements, pins, junction.bbox(), transform, shape, pitch, params)

    return UserDefinedTemplate(name="junction", bbox_func=lambda params: Junction(params).bbox(),
                               pins_func=lambda params: Junction(params).shapes()[1], generate_func=generate_func)


# -----------------------------------------------------------------------------
# Via stacks
# -----------------------------------------------------------------------------

# (cut, size, space, enclosure by the layer below (all round, one axis), enclosure by the layer above)
STACK = ["poly", "li1", "met1", "met2"]
CUTS = {
    "poly": ("licon1", r.LICON_SIZE, r.LICON_SPACE, (r.POLY_ENCLOSE_LICON, r.POLY_ENCLOSE_LICON_1D), (0, r.LI_ENCLOSE_LICON_1D)),
    "li1":  ("mcon", r.MCON_SIZE, r.MCON_SPACE, (0, 0), (r.M1_ENCLOSE_MCON, r.M1_ENCLOSE_MCON_1D)),
    "met1": ("via", r.VIA_SIZE, r.VIA_SPACE, (r.M1_ENCLOSE_VIA, r.M1_ENCLOSE_VIA_1D), (r.M2_ENCLOSE_VIA, r.M2_ENCLOSE_VIA_1D)),
}
MIN_AREA = {"li1": r.LI_AREA, "met1": r.M1_AREA, "met2": r.M2_AREA}
VIA_DEFAULTS = {"bottom": None, "top": None, "rows": 1, "columns": 1, "axis": "y"}


class ViaStack:
    """Cuts from bottom to top layer, centred on the origin, each pad long along axis."""

    def __init__(self, params):
        p = _require(params, VIA_DEFAULTS, "via")
        if p["bottom"] not in STACK[:-1] or p["top"] not in STACK[1:] or STACK.index(p["bottom"]) >= STACK.index(p["top"]):
            raise ValueError(f"via: no stack from '{p['bottom']}' to '{p['top']}' (layers {', '.join(STACK)})")
        if p["axis"] not in ("x", "y") or int(p["rows"]) < 1 or int(p["columns"]) < 1:
            raise ValueError(f"via: rows={p['rows']}, columns={p['columns']}, axis={p['axis']} is not an array")
        self.levels = STACK[STACK.index(p["bottom"]):STACK.index(p["top"])]
        self.rows, self.columns, self.axis = int(p["rows"]), int(p["columns"]), p["axis"]

    def cut_array(self, size, space):
        width = self.columns * size + (self.columns - 1) * space
        height = self.rows * size + (self.rows - 1) * space
        return [(-width // 2 + c * (size + space), -height // 2 + k * (size + space))
                for c in range(self.columns) for k in range(self.rows)], width, height

    def pad(self, width, height, enclose):
        around, along = enclose
        dx, dy = (along, around) if self.axis == "x" else (around, along)
        return -width // 2 - dx, -height // 2 - dy, width // 2 + dx, height // 2 + dy

    def shapes(self):
        pads = {}
        elements = {}
        for level in self.levels:
            cut, size, space, below, above = CUTS[level]
            cuts, width, height = self.cut_array(size, space)
            for index, (x, y) in enumerate(cuts):
                elements[f"{cut}{index}"] = box(x, y, x + size, y + size, cut)
            upper = STACK[STACK.index(level) + 1]
            for layer, enclose in ((level, below), (upper, above)):
                x0, y0, x1, y1 = self.pad(width, height, enclose)
                old = pads.get(layer)
                if old:
                    x0, y0, x1, y1 = min(x0, old[0]), min(y0, old[1]), max(x1, old[2]), max(y1, old[3])
                pads[layer] = (x0, y0, x1, y1)
        for layer, (x0, y0, x1, y1) in pads.items():
            while (x1 - x0) * (y1 - y0) < MIN_AREA.get(layer, 0):
                if self.axis == "x":
                    x0, x1 = x0 - r.GRID, x1 + r.GRID
                else:
                    y0, y1 = y0 - r.GRID, y1 + r.GRID
            pads[layer] = (x0, y0, x1, y1)
            elements[f"{layer}_pad"] = box(x0, y0, x1, y1, layer)
        return elements, pads

    def bbox(self):
        pads = self.shapes()[1]
        return np.array([[min(p[0] for p in pads.values()), min(p[1] for p in pads.values())],
                         [max(p[2] for p in pads.values()), max(p[3] for p in pads.values())]])


def via_template(bottom=None, top=None, **fixed):
    """A via stack template; bottom and top given here are defaults that params may override."""
    defaults = {key: value for key, value in dict(fixed, bottom=bottom, top=top).items() if value is not None}

    def full(params):
        return dict(defaults, **(params or {}))

    def generate_func(name=None, shape=None, pitch=None, transform="R0", params=None):
        stack = ViaStack(full(params))
        elements = stack.shapes()[0]
        return _virtual(name, "via", elements, {}, stack.bbox(), transform, shape, pitch, full(params))

    return UserDefinedTemplate(name=f"via_{bottom}_{top}", bbox_func=lambda params: ViaStack(full(params)).bbox(),
                               pins_func=lambda params: {}, generate_func=generate_func)


# -----------------------------------------------------------------------------
# Library
# -----------------------------------------------------------------------------

nmos = mos_template("nmos")
pmos = mos_template("pmos")
ptap = tap_template("ptap")
ntap = tap_template("ntap")
junction = junction_template()
via_poly_li1 = via_template("poly", "li1")
via_li1_met1 = via_template("li1", "met1")
via_met1_met2 = via_template("met1", "met2")
via_li1_met2 = via_template("li1", "met2")
