# =============================================================================
# taclight/primitives/rows.py
# MOS row with its gates, tracks and dummies routed
# =============================================================================

import numpy as np
from laygo2.object.grid import CircularMapping as CM
from laygo2.object.grid import CircularMappingArray as CMA
from laygo2.object.grid import OneDimGrid, RoutingGrid

from taclight.tech import rules as r
from taclight.tech import templates as t

# -----------------------------------------------------------------------------
# Gate bands (nm from the diffusion edge)
# -----------------------------------------------------------------------------

# poly ends of the other side's fingers stay poly.2 clear of the gate bar
BAR_GAP    = r.POLY_EXTEND_GATE + r.POLY_SPACE
BAR_HEIGHT = r.LICON_SIZE + 2 * r.POLY_ENCLOSE_LICON
BAND       = BAR_GAP + BAR_HEIGHT + r.NPC_ENCLOSE_LICON - r.POLY_ENCLOSE_LICON
VIA_PAD    = r.MCON_SIZE + 2 * r.M1_ENCLOSE_MCON
# mcon pads on neighbouring tracks may sit one column apart, so tracks keep m1.2 between pads
TRACK_PITCH = VIA_PAD + r.M1_SPACE
SIDES      = ("top", "bottom")

via_track = t.via_template("li1", "met1", axis="x")


class RowError(ValueError):
    pass


def track_grid(name, columns, tracks):
    """li1 columns crossed by met1 tracks, with an mcon stack at each crossing."""
    scope = 10 ** 8
    return RoutingGrid(
        name=name,
        vgrid=OneDimGrid(name=f"{name}_x", scope=[0, scope], elements=sorted(columns)),
        hgrid=OneDimGrid(name=f"{name}_y", scope=[0, scope], elements=sorted(tracks)),
        vwidth=CM([int(r.LI_WIDTH)] * len(columns)), hwidth=CM([int(r.M1_WIDTH)] * len(tracks)),
        vextension=CM([0] * len(columns)), hextension=CM([VIA_PAD // 2 + r.M1_ENCLOSE_MCON_1D] * len(tracks)),
        vextension0=CM([0] * len(columns)), hextension0=CM([0] * len(tracks)),
        vlayer=CM([["li1", "drawing"]] * len(columns), dtype=object),
        hlayer=CM([["met1", "drawing"]] * len(tracks), dtype=object),
        pin_vlayer=CM([["li1", "pin"]] * len(columns), dtype=object),
        pin_hlayer=CM([["met1", "pin"]] * len(tracks), dtype=object),
        viamap=CMA(elements=np.array([[via_track] * len(tracks)] * len(columns)), dtype=object),
        xcolor=CM([None] * len(columns), dtype=object), ycolor=CM([None] * len(tracks), dtype=object),
        primary_grid="horizontal",
    )


# -----------------------------------------------------------------------------
# Row
# -----------------------------------------------------------------------------

class Row:
    """Fingers of one diffusion, each on a gate net or a dummy (None).

    regions holds the net of each source or drain region, one more than the
    fingers. sides tells for each gate net whether its fingers are contacted
    in the band above or below the diffusion. Dummies sit at the ends only;
    their gates and regions join the net of the outer region.
    """

    def __init__(self, kind, w, l, fingers, regions, sides):
        if len(regions) != len(fingers) + 1:
            raise RowError(f"{len(fingers)} fingers need {len(fingers) + 1} regions, not {len(regions)}")
        if int(l) % (2 * r.GRID):
            raise RowError(f"gate length {l} nm must be a multiple of {2 * r.GRID} nm so that contacts centre on it")
        self.kind = kind
        self.mos = t.Mos(kind, {"w": w, "l": l, "nf": len(fingers)})
        self.fingers, self.regions = list(fingers), list(regions)
        self.devices = [name for name in dict.fromkeys(fingers) if name is not None]
        unknown = set(self.devices) - set(sides)
        if unknown or any(side not in SIDES for side in sides.values()):
            raise RowError(f"every gate net needs a side in {SIDES}: {sides}")
        self.sides = {name: sides[name] for name in self.devices}
        real = [k for k, name in enumerate(fingers) if name is not None]
        if not real:
            raise RowError("a row needs at least one finger that is not a dummy")
        self.first, self.last = real[0], real[-1]
        if any(fingers[k] is None for k in range(self.first, self.last + 1)):
            raise RowError("dummies may only sit at the ends of a row")
        for k in list(range(0, self.first + 1)) + list(range(self.last + 1, len(regions))):
            end = regions[0] if k <= self.first else regions[-1]
            if regions[k] != end:
                raise RowError(f"region {k} of a dummy must be on the end net {end}, not {regions[k]}")
        self.nets = list(dict.fromkeys(regions))
        self.bar_gap = self.fit_bar_gap()
        self.x = self.y = None

    # -------------------------------------------------------------------------
    # Geometry, relative to the diffusion's lower-left corner
    # -------------------------------------------------------------------------

    @property
    def length(self):
        return self.mos.length

    @property
    def w(self):
        return self.mos.w

    def finger_centre(self, k):
        return self.mos.gate_x(k) + self.mos.l // 2

    @property
    def band(self):
        """Diffusion edge to the outer edge of a gate band's npc."""
        return self.bar_gap + BAND - BAR_GAP

    def bar_y(self, side):
        """Lower and upper edge of the gate bar on side."""
        if side == "top":
            return self.w + self.bar_gap, self.w + self.bar_gap + BAR_HEIGHT
        return -self.bar_gap - BAR_HEIGHT, -self.bar_gap

    def li_reach(self, bar_gap):
        """Furthest li1 may run beyond the diffusion and keep li.3 from a gate strap."""
        return bar_gap + r.POLY_ENCLOSE_LICON - r.LI_SPACE

    def tracks_span(self):
        return (len(self.nets) - 1) * TRACK_PITCH + VIA_PAD

    def fit_bar_gap(self):
        """The least bar gap, from BAR_GAP up, that leaves li1 room for every track.

        A narrow row has no room for its tracks over the diffusion, so the
        source and drain stripes run on beyond it and the gate bars move out.
        """
        low, high = self.mos.li_span()
        if self.tracks_span() <= high - low:
            return BAR_GAP
        short = self.tracks_span() - (self.w + 2 * self.li_reach(BAR_GAP))
        return BAR_GAP + max(0, r.snap(short / 2 + 2))

    def track_ys(self):
        """One met1 track for each source and drain net, over or just beyond the diffusion."""
        low, high = self.mos.li_span()
        reach = self.li_reach(self.bar_gap)
        low, high = (low, high) if self.tracks_span() <= high - low else (-reach, self.w + reach)
        count, span = len(self.nets), self.tracks_span() - VIA_PAD
        if span + VIA_PAD > high - low:
            raise RowError(f"a {self.w} nm wide row has no room for {count} met1 tracks "
                           f"(needs {span + VIA_PAD} nm of li1, has {high - low})")
        first = r.snap((low + high - span) / 2)
        return {net: first + k * TRACK_PITCH for k, net in enumerate(self.nets)}

    def dummy_groups(self):
        """(fingers, side, outer region) of the dummies at each end."""
        groups = []
        if self.first > 0:
            neighbour = self.sides[self.fingers[self.first]]
            groups.append((list(range(self.first)), SIDES[1 - SIDES.index(neighbour)], 0))
        if self.last < len(self.fingers) - 1:
            neighbour = self.sides[self.fingers[self.last]]
            groups.append((list(range(self.last + 1, len(self.fingers))), SIDES[1 - SIDES.index(neighbour)],
                           len(self.regions) - 1))
        return groups

    # -------------------------------------------------------------------------
    # Drawing
    # -------------------------------------------------------------------------

    def draw(self, cell, x, y, spans=None):
        """Place and route the row with its diffusion's lower-left corner at (x, y).

        spans maps a gate net to the first and last finger its bar must reach,
        so that bars of one net in rows that share a band overlap. Returns
        {net: (layer, box)}: the met1 track of each source and drain net and
        the li1 gate strap of each gate net.
        """
        self.x, self.y = x, y
        template = t.nmos if self.kind == "nmos" else t.pmos
        cell.place(template, x, y, params={"w": self.w, "l": self.mos.l, "nf": len(self.fingers)})
        access = {}

        # source and drain tracks
        columns = [x + self.mos.region_x(k) for k in range(len(self.regions))]
        tracks = {net: y + ty for net, ty in self.track_ys().items()}
        grid = track_grid(f"{cell.name}_row{len(cell.design.elements)}", columns, list(tracks.values()))
        order = sorted(tracks.values())
        low, high = self.mos.li_span()
        for net, ty in tracks.items():
            cols = [k for k, name in enumerate(self.regions) if name == net]
            m = order.index(ty)

            # stripes on beyond the diffusion where the track lies there
            pad_low, pad_high = ty - r.MCON_SIZE // 2, ty + r.MCON_SIZE // 2
            for k in cols:
                half = r.LI_WIDTH // 2
                if pad_low < y + low:
                    cell.box(columns[k] - half, pad_low, columns[k] + half, y + low, "li1")
                if pad_high > y + high:
                    cell.box(columns[k] - half, y + high, columns[k] + half, pad_high, "li1")
            if len(cols) > 1:
                cell.design.route(grid=grid, mn=[[cols[0], m], [cols[-1], m]])
            cell.design.via(grid=grid, mn=[[k, m] for k in cols])
            half = VIA_PAD // 2 + r.M1_ENCLOSE_MCON_1D
            access[net] = ("met1", (columns[cols[0]] - half, ty - r.M1_WIDTH // 2,
                                    columns[cols[-1]] + half, ty + r.M1_WIDTH // 2))

        # device gates
        for name in self.devices:
            ks = [k for k, owner in enumerate(self.fingers) if owner == name]
            access[name] = ("li1", self.gate_bar(cell, ks, self.sides[name], name, span=(spans or {}).get(name)))

        # dummies, gates and outer region tied to the end net
        for ks, side, outer in self.dummy_groups():
            strap = self.gate_bar(cell, ks, side, self.regions[outer], reach=outer)
            column = columns[outer]
            low, high = self.mos.li_span()
            if side == "top":
                cell.box(column - r.LI_WIDTH // 2, y + high, column + r.LI_WIDTH // 2, strap[3], "li1")
            else:
                cell.box(column - r.LI_WIDTH // 2, strap[1], column + r.LI_WIDTH // 2, y + low, "li1")
        return access

    def gate_bar(self, cell, ks, side, net, reach=None, span=None):
        """Poly bar joining fingers ks on side, a contact on each, li1 strap over them.

        reach stretches the li1 strap to the centre of that region (for
        dummies); span stretches bar and strap over those fingers. Returns the
        li1 strap box.
        """
        x, y, l = self.x, self.y, self.mos.l
        bar0, bar1 = self.bar_y(side)
        centre = (bar0 + bar1) // 2
        half = r.LICON_SIZE // 2
        licons = [x + self.finger_centre(k) for k in ks]
        ends = [ks[0], ks[-1]] if span is None else [min(ks[0], span[0]), max(ks[-1], span[1])]
        reach_left, reach_right = (x + self.finger_centre(k) for k in ends)

        # fingers out to the bar
        for k in ks:
            gx = x + self.mos.gate_x(k)
            if side == "top":
                cell.box(gx, y + self.w, gx + l, y + bar0, "poly")
            else:
                cell.box(gx, y + bar1, gx + l, y, "poly")

        # bar, contacts, npc
        left = min(x + self.mos.gate_x(ends[0]), reach_left - half - r.POLY_ENCLOSE_LICON_1D)
        right = max(x + self.mos.gate_x(ends[1]) + l, reach_right + half + r.POLY_ENCLOSE_LICON_1D)
        cell.box(left, y + bar0, right, y + bar1, "poly")
        for lx in licons:
            cell.via(t.via_poly_li1, lx, y + centre, axis="x")
        grown = half + r.NPC_ENCLOSE_LICON
        npc = (licons[0] - grown, y + centre - grown, licons[-1] + grown, y + centre + grown)
        cell.box(*npc, "npc")
        strap_left = reach_left - half - r.LI_ENCLOSE_LICON_1D
        strap_right = reach_right + half + r.LI_ENCLOSE_LICON_1D
        if reach is not None:
            column = x + self.mos.region_x(reach)
            strap_left = min(strap_left, column - r.LI_WIDTH // 2)
            strap_right = max(strap_right, column + r.LI_WIDTH // 2)
        strap = (strap_left, y + centre - half, strap_right, y + centre + half)
        cell.box(*strap, "li1")
        cell.bars.append((net, (left, y + bar0, right, y + bar1), strap, npc))
        return strap


def check_bars(cell):
    """Gate bars of different nets in one band keep poly.2, li.3 and npc.2 apart; bars of one net may merge.

    Two npc boxes closer than npc.2 fail unless they touch, since touching
    boxes merge into one.
    """
    bars = sorted(cell.bars, key=lambda bar: (bar[1][1], bar[1][0]))
    for index, (net, poly, strap, npc) in enumerate(bars):
        for other, other_poly, other_strap, other_npc in bars[index + 1:]:
            if other == net or other_poly[1] >= poly[3] + r.POLY_SPACE or poly[1] >= other_poly[3] + r.POLY_SPACE:
                continue
            poly_gap = max(other_poly[0] - poly[2], poly[0] - other_poly[2])
            li_gap = max(other_strap[0] - strap[2], strap[0] - other_strap[2])
            npc_gap = max(other_npc[0] - npc[2], npc[0] - other_npc[2])
            if poly_gap < r.POLY_SPACE or li_gap < r.LI_SPACE or 0 < npc_gap < r.NPC_SPACE:
                raise RowError(f"gate bars of {net} and {other} are too close "
                               f"(poly {poly_gap} nm, li1 {li_gap} nm, npc {npc_gap} nm)")
