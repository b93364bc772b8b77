# =============================================================================
# cells/optical_sensor/layout.py
# Layout generator of the four-transistor optical sensor
# =============================================================================

import argparse
import sys
from pathlib import Path

from laygo2.object.physical import Pin, Text

from taclight.primitives.cell import Cell, region
from taclight.primitives.command import SizeError
from taclight.primitives.command import read_sizes as read_tables
from taclight.tech import grids
from taclight.tech import rules as r
from taclight.tech import templates as t
from taclight.tech.templates import box

CELL = "optical_sensor"
HERE = Path(__file__).resolve().parent
# keys of each device table; w and l are per finger
DEVICES = {
    "MD": ("w", "l"),
    "MS": ("w", "l", "source_area"),
    "MN": ("w", "l", "fingers"),
    "MP": ("w", "l"),
}
MN_FINGERS = (1, 2)
MAX_SITES  = 11

# -----------------------------------------------------------------------------
# Row geometry (nm)
# -----------------------------------------------------------------------------

NDIFF_BOTTOM = 235
NMOS_MAX_WIDTH = 650                    # diffusion top at 885 nm as in the kit, clear of the gate contacts (licon.14)
PDIFF_TOP    = 2485
GATE_TRACK   = 3                        # li1 track of the gate contacts and pins
EDGE_DIFF    = r.DIFF_SPACE // 2 + 5    # diffusion to cell edge, so that abutted cells keep difftap.3
NWELL_BOTTOM = 1305
NWELL_OVER   = 190                      # n-well beyond the cell sides and top, as in the kit's cells
RAIL_LI      = 85
RAIL_MET1    = 240
# licon.9: Magic's 235 nm poly contact to p-diffusion less the 125 nm psdm enclosure
PLICON_SPACE_PSDM = r.PLICON_SPACE_PDIFF - r.IMPLANT_ENCLOSE_DIFF


def whole(value, what, least=1):
    """value as int, or ValueError when it is no whole number of at least least."""
    if isinstance(value, bool) or not isinstance(value, int) or value < least:
        raise ValueError(f"{what} {value!r} is not a whole number of at least {least}")
    return value


def read_sizes(path):
    """Device sizes from a TOML file, checked for every device and key."""
    data = read_tables(path, DEVICES)
    sizes = {}
    for device, keys in DEVICES.items():
        entry = data[device]
        extra = sorted(set(entry) - set(keys))
        if extra:
            raise SizeError(f"{path}: [{device}] has unknown key(s) {', '.join(extra)}")
        try:
            sizes[device] = {key: r.check_grid(entry[key], f"{device}.{key}") for key in ("w", "l")}
            if "fingers" in keys:
                sizes[device]["fingers"] = whole(entry["fingers"], f"{device}.fingers")
            if "source_area" in keys:
                sizes[device]["source_area"] = whole(entry["source_area"], f"{device}.source_area (nm2)")
        except (TypeError, ValueError) as error:
            raise SizeError(f"{path}: [{device}] {error}") from None
    return sizes


def track_at_or_after(x):
    """Smallest li1 vertical track at or right of x."""
    k = -(-(x - grids.LI1_OFFSET_X) // grids.LI1_PITCH_X)
    return grids.LI1_OFFSET_X + k * grids.LI1_PITCH_X


# -----------------------------------------------------------------------------
# Generator
# -----------------------------------------------------------------------------

def generate(sizes):
    """The sensor as a Cell, and its width in nm."""
    params = {name: {"w": sizes[name]["w"], "l": sizes[name]["l"]} for name in DEVICES}
    params["MN"]["nf"] = sizes["MN"]["fingers"]
    ms, mp, mn, md = (t.Mos(kind, params[name]) for kind, name in
                      (("pmos", "MS"), ("pmos", "MP"), ("nmos", "MN"), ("nmos", "MD")))
    if mn.nf not in MN_FINGERS:
        raise SizeError(f"MN has {mn.nf} fingers; the row draws {' or '.join(map(str, MN_FINGERS))}")
    if max(md.w, mn.w) > NMOS_MAX_WIDTH:
        raise SizeError(f"nmos widths above {NMOS_MAX_WIDTH} nm do not fit below the gate contacts")
    if mn.l != mp.l:
        raise SizeError("MN and MP share one gate, so their lengths must be equal")

    # y plan: gate contact band between the rows
    y_ms, y_mp = PDIFF_TOP - ms.w, PDIFF_TOP - mp.w
    y_n = NDIFF_BOTTOM
    gate_y = grids.LI1_OFFSET_Y + GATE_TRACK * grids.LI1_PITCH_Y
    half_licon = r.LICON_SIZE // 2
    pad_y0, pad_y1 = gate_y - half_licon - r.POLY_ENCLOSE_LICON_1D, gate_y + half_licon + r.POLY_ENCLOSE_LICON_1D
    psdm_bottom = gate_y + half_licon + PLICON_SPACE_PSDM
    if psdm_bottom > min(y_ms, y_mp) - r.IMPLANT_ENCLOSE_DIFF:
        raise SizeError("pmos devices reach the gate contact band")

    # A second contact row runs li1 past the diffusion, so the li1 of every
    # column is held li.3 clear of the rails and the gate contact pads.
    gate_li = half_licon + r.LI_ENCLOSE_LICON_1D
    li_bands = {"nmos": (RAIL_LI + r.LI_SPACE, gate_y - gate_li - r.LI_SPACE),
                "pmos": (gate_y + gate_li + r.LI_SPACE, grids.ROW_HEIGHT - RAIL_LI - r.LI_SPACE)}
    for name, device, y in (("MS", ms, y_ms), ("MP", mp, y_mp), ("MD", md, y_n), ("MN", mn, y_n)):
        low, high = li_bands[device.kind]
        if y + device.li_span()[0] < low or y + device.li_span()[1] > high:
            raise SizeError(f"{name} at w = {device.w} nm runs its li1 within li.3 of a rail or the gate contacts")
    sn_bottom = max(psdm_bottom + r.IMPLANT_ENCLOSE_DIFF, NWELL_BOTTOM + r.NWELL_ENCLOSE_PDIFF)

    # SN diffusion relative to MS, its lower part poly.4 clear of the gate end cap
    sn_gate = ms.gate_x(0) + ms.l
    sn_step = sn_gate + r.POLY_SPACE_DIFF
    upper, lower = ms.w, y_ms - sn_bottom

    def sn_area(right):
        return upper * (right - sn_gate) + lower * (right - sn_step)

    target = sizes["MS"]["source_area"]
    if target < sn_area(ms.length):
        raise SizeError(f"MS source area {target} nm2 is below the {sn_area(ms.length)} nm2 that its contact region takes")
    # least right edge on the grid that reaches the target
    sn_right = r.GRID * -(-(target + upper * sn_gate + lower * sn_step) // (r.GRID * (upper + lower)))

    # x plan: MS (drain, gate, SN) then MP; MD under the SN end of the MS gate, MN under MP sharing its gate
    sn_x = ms.region_x(1)
    mp_left = sn_right + r.DIFF_SPACE
    alarm_x = mp_left + mp.region_x(1)
    x_ms = max(EDGE_DIFF, r.HVTP_SPACE_PFET - ms.gate_x(0))
    x_ms += (track_at_or_after(x_ms + alarm_x) - (x_ms + alarm_x))
    x_mp = x_mn = x_ms + mp_left
    x_md = x_ms + sn_x - md.region_x(1)
    if x_md + md.gate_x(0) < x_ms + ms.gate_x(0) or x_md + md.gate_x(0) + md.l > x_ms + sn_gate:
        raise SizeError("MD gate does not lie under the MS gate")
    if x_md + md.length + r.DIFF_SPACE > x_mn:
        raise SizeError("MD and MN diffusions overlap; MD is too long for the space under MS")
    right = max(x_mn + mn.length + EDGE_DIFF, x_mp + mp.length + EDGE_DIFF,
                x_mp + mp.gate_x(0) + mp.l + r.HVTP_SPACE_PFET)
    sites = grids.sites(right)
    if sites > MAX_SITES:
        raise SizeError(f"cell needs {sites} sites, more than {MAX_SITES}")
    width = sites * grids.SITE_WIDTH

    cell = Cell(CELL)
    dsn = cell.design

    # devices
    placed = {}
    for name, device, template, x, y in (("MS", ms, t.pmos, x_ms, y_ms), ("MP", mp, t.pmos, x_mp, y_mp),
                                         ("MD", md, t.nmos, x_md, y_n), ("MN", mn, t.nmos, x_mn, y_n)):
        placed[name] = (x, y, device)
        cell.place(template, x, y, params=params[name], name=name)

    # laygo2 draws rectangles only, so the L-shaped SN diffusion is a klayout.db polygon
    cell.polygon("diff", region((x_ms + sn_gate, y_ms, x_ms + sn_right, y_ms + ms.w),
                                (x_ms + sn_step, sn_bottom, x_ms + sn_right, y_ms)))

    def column(name, region_index):
        x, y, device = placed[name]
        low, high = device.li_span()
        return x + device.region_x(region_index), y + low, y + high

    def strap(x, y0, y1, layer="li1", width=r.LI_WIDTH):
        dsn.append(box(x - width // 2, min(y0, y1), x + width // 2, max(y0, y1), layer))

    def gate_contact(x):
        cell.via(t.via_poly_li1, x, gate_y, axis="y")
        half_npc = half_licon + r.NPC_ENCLOSE_LICON
        dsn.append(box(x - half_npc, gate_y - half_npc, x + half_npc, gate_y + half_npc, "npc"))

    # EN_B: MS gate down to MD gate, contact left of it on a track
    gate_md0 = x_md + md.gate_x(0)
    dsn.append(box(gate_md0, y_n + md.w, gate_md0 + md.l, y_ms - r.POLY_EXTEND_GATE, "poly"))
    vgnd_ms = column("MS", 0)
    en_x = track_at_or_after(vgnd_ms[0] + r.LI_WIDTH + r.LI_SPACE)
    if en_x + r.LI_WIDTH // 2 + r.LI_SPACE > x_ms + sn_x - r.LI_WIDTH // 2:
        raise SizeError("no li1 track for the EN_B contact between the MS drain and SN")
    gate_contact(en_x)
    dsn.append(box(en_x - half_licon - r.POLY_ENCLOSE_LICON, pad_y0, gate_md0 + md.l, pad_y1, "poly"))

    # SN: MS source, MD drain and the inverter gates
    sn = column("MS", 1)
    md_drain = column("MD", 1)
    if sn[0] != md_drain[0]:
        raise SizeError("MS source and MD drain are not aligned")
    strap(sn[0], md_drain[1], sn[2])
    gate_mp0 = x_mp + mp.gate_x(0)
    dsn.append(box(gate_mp0, y_n + mn.w, gate_mp0 + mp.l, y_mp - r.POLY_EXTEND_GATE, "poly"))
    for index in range(1, mn.nf):
        gate = x_mn + mn.gate_x(index)
        dsn.append(box(gate, y_n + mn.w, gate + mn.l, pad_y1, "poly"))
    sn_contact = x_mp + mp.region_x(0)
    gate_contact(sn_contact)
    gates_right = max(gate_mp0 + mp.l, x_mn + mn.gate_x(mn.nf - 1) + mn.l)
    dsn.append(box(sn_contact - half_licon - r.POLY_ENCLOSE_LICON, pad_y0, gates_right, pad_y1, "poly"))
    dsn.append(box(sn[0] - r.LI_WIDTH // 2, gate_y - half_licon, sn_contact, gate_y + half_licon, "li1"))
    dsn.append(Text(xy=[[sn[0], gate_y], [sn[0], gate_y]], layer=["li1", "label"], text="SN"))

    # ALARM_B: MP drain to MN drain
    alarm = column("MP", 1)
    strap(alarm[0], column("MN", 1)[1], alarm[2])

    # supplies: sources to the rails
    sources = [("MS", 0, 0), ("MD", 0, 0), ("MP", 0, grids.ROW_HEIGHT)]
    sources += [("MN", index, 0) for index in range(0, mn.nf + 1, 2)]
    for name, region_index, rail in sources:
        x, y0, y1 = column(name, region_index)
        strap(x, rail, y1 if rail == 0 else y0)
    for y in (0, grids.ROW_HEIGHT):
        dsn.append(box(0, y - RAIL_LI, width, y + RAIL_LI, "li1"))
        for k in range(sites):
            cell.via(t.via_li1_met1, grids.LI1_OFFSET_X + k * grids.SITE_WIDTH, y, axis="x")

    # implant bands over each row, so that device implants merge
    nsdm_top = y_n + max(md.w, mn.w) + r.IMPLANT_ENCLOSE_DIFF
    dsn.append(box(0, psdm_bottom, width, grids.ROW_HEIGHT + NWELL_OVER, "psdm"))
    dsn.append(box(0, -NWELL_OVER, width, nsdm_top, "nsdm"))

    # wells, boundary
    dsn.append(box(-NWELL_OVER, NWELL_BOTTOM, width + NWELL_OVER, grids.ROW_HEIGHT + NWELL_OVER, "nwell"))
    dsn.append(box(0, 0, width, grids.ROW_HEIGHT, "prBoundary"))

    # pins
    for m, name in ((en_x, "EN_B"), (alarm[0], "ALARM_B")):
        dsn.append(grids.crossing_pin(grids.li1, name, grids.li1.mn([m, gate_y])))
    dsn.append(Pin(name="VGND", xy=[[0, -RAIL_MET1], [width, RAIL_MET1]], layer=["met1", "pin"], netname="VGND"))
    dsn.append(Pin(name="VPWR", xy=[[0, grids.ROW_HEIGHT - RAIL_MET1], [width, grids.ROW_HEIGHT + RAIL_MET1]],
                   layer=["met1", "pin"], netname="VPWR"))
    well_x = grids.LI1_OFFSET_X
    dsn.append(Pin(name="VPB", xy=[[well_x - 85, grids.ROW_HEIGHT - 85], [well_x + 85, grids.ROW_HEIGHT + 85]],
                   layer=["nwell", "pin"], netname="VPB"))
    dsn.append(Pin(name="VNB", xy=[[well_x - 85, -85], [well_x + 85, 85]], layer=["pwell", "pin"], netname="VNB"))
    return cell, width


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the optical sensor GDS.")
    parser.add_argument("--sizes", default=HERE / "sizes.toml", help="device size file (TOML, nm)")
    parser.add_argument("--out", required=True, help="GDS file to write")
    args = parser.parse_args(argv)
    # a device the templates refuse raises ValueError, of which SizeError is one
    try:
        cell, width = generate(read_sizes(args.sizes))
    except ValueError as error:
        print(f"layout.py: error: {error}", file=sys.stderr)
        return 2
    cell.write(args.out)
    print(f"{CELL}: {width / 1000:.2f} um x {grids.ROW_HEIGHT / 1000:.2f} um "
          f"({width // grids.SITE_WIDTH} sites), written to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
