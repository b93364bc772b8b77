# =============================================================================
# taclight/tech/layers.py
# SKY130 GDS layer map
# =============================================================================

# -----------------------------------------------------------------------------
# Drawing layers (GDS layer, datatype)
# -----------------------------------------------------------------------------

GDS = {
    "diff":       (65, 20),
    "tap":        (65, 44),
    "nwell":      (64, 20),
    "poly":       (66, 20),
    "licon1":     (66, 44),
    "li1":        (67, 20),
    "mcon":       (67, 44),
    "met1":       (68, 20),
    "via":        (68, 44),
    "met2":       (69, 20),
    "nsdm":       (93, 44),
    "psdm":       (94, 20),
    "npc":        (95, 20),
    "hvtp":       (78, 44),
    "diode":      (81, 23),
    "prBoundary": (235, 4),
}

# -----------------------------------------------------------------------------
# Pin and label purposes
# -----------------------------------------------------------------------------

PIN = {
    "li1":   (67, 16),
    "met1":  (68, 16),
    "met2":  (69, 16),
    "nwell": (64, 16),
    "pwell": (122, 16),
}

LABEL = {
    "li1":   (67, 5),
    "met1":  (68, 5),
    "met2":  (69, 5),
    "nwell": (64, 5),
    "pwell": (64, 59),
}

# laygo2 shapes carry [layer, purpose]; these purposes map onto the tables above
PURPOSES = ("drawing", "pin", "label")


def gds(layer, purpose="drawing"):
    """GDS (layer, datatype) of a laygo2 [layer, purpose] pair."""
    table = {"drawing": GDS, "pin": PIN, "label": LABEL}.get(purpose)
    if table is None:
        raise KeyError(f"unknown purpose '{purpose}' (known: {', '.join(PURPOSES)})")
    if layer not in table:
        raise KeyError(f"layer '{layer}' has no {purpose} purpose in the SKY130 map")
    return table[layer]
