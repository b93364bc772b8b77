# =============================================================================
# taclight/tech/rules.py
# SKY130 design-rule values used by the generators
# =============================================================================
#
# Values are in nm. Each carries the name of its rule in the kit's KLayout
# deck (libs.tech/klayout/drc/sky130A_mr.drc). That deck holds the
# manufacturing rules only, so rules it lacks carry the name that Magic's
# full deck (libs.tech/magic/sky130A.tech) prints, marked "magic:".

GRID = 5


class Rule(int):
    """An integer rule value in nm that remembers its rule name."""

    def __new__(cls, value, name):
        rule = int.__new__(cls, value)
        rule.name = name
        return rule

    def __repr__(self):
        return f"{int(self)} ({self.name})"


# -----------------------------------------------------------------------------
# Diffusion and tap
# -----------------------------------------------------------------------------

DIFF_WIDTH            = Rule(150, "difftap.1_a")
DIFF_SPACE            = Rule(270, "difftap.3")
NWELL_ENCLOSE_PDIFF   = Rule(180, "magic:diff/tap.8")
NWELL_SPACE_NDIFF     = Rule(340, "magic:diff/tap.9")
NWELL_ENCLOSE_NTAP    = Rule(180, "magic:diff/tap.10")
NWELL_SPACE_PTAP      = Rule(130, "magic:diff/tap.11")
TAP_AREA              = Rule(70110, "magic:nsd.10b")  # nm2

# -----------------------------------------------------------------------------
# Well and implants
# -----------------------------------------------------------------------------

NWELL_WIDTH           = Rule(840, "nwell.1")
NWELL_SPACE           = Rule(1270, "nwell.2a")
IMPLANT_WIDTH         = Rule(380, "nsdm.2")
IMPLANT_SPACE         = Rule(380, "nsdm.1")
# Magic's GDS output grows each implant 125 nm round its diffusion
IMPLANT_ENCLOSE_DIFF  = Rule(125, "magic:cifoutput NSDM/PSDM bloat")
HVTP_SPACE_PFET       = Rule(360, "magic:hvtp.4")

# -----------------------------------------------------------------------------
# Poly
# -----------------------------------------------------------------------------

POLY_WIDTH            = Rule(150, "poly.1a")
POLY_SPACE            = Rule(210, "poly.2")
POLY_SPACE_DIFF       = Rule(75, "magic:poly.4")
DIFF_EXTEND_GATE      = Rule(250, "magic:poly.7")
POLY_EXTEND_GATE      = Rule(130, "magic:poly.8")
NPC_WIDTH             = Rule(270, "npc.1")
NPC_SPACE             = Rule(270, "npc.2")
# Magic's GDS output grows NPC 100 nm round each poly licon
NPC_ENCLOSE_LICON     = Rule(100, "magic:cifoutput NPC grow")

# -----------------------------------------------------------------------------
# licon1
# -----------------------------------------------------------------------------

LICON_SIZE            = Rule(170, "licon.3")
LICON_SPACE           = Rule(170, "licon.2")
LICON_SPACE_NPC       = Rule(90, "licon.4")
DIFF_ENCLOSE_LICON    = Rule(40, "magic:licon.5a")
DIFF_ENCLOSE_LICON_1D = Rule(60, "magic:licon.5c")
TAP_ENCLOSE_LICON_1D  = Rule(120, "magic:licon.7")
POLY_ENCLOSE_LICON    = Rule(50, "magic:licon.8")
POLY_ENCLOSE_LICON_1D = Rule(80, "magic:licon.8a")
PLICON_SPACE_PDIFF    = Rule(235, "magic:licon.9 + psdm.5a")
LICON_SPACE_GATE      = Rule(55, "magic:licon.11")
PLICON_SPACE_DIFF     = Rule(190, "magic:licon.14")

# -----------------------------------------------------------------------------
# li1 and mcon
# -----------------------------------------------------------------------------

LI_WIDTH              = Rule(170, "li.1")
LI_SPACE              = Rule(170, "li.3")
LI_ENCLOSE_LICON_1D   = Rule(80, "li.5")
LI_AREA               = Rule(56100, "li.6")  # nm2
MCON_SIZE             = Rule(170, "ct.1_a")
MCON_SPACE            = Rule(190, "ct.2")

# -----------------------------------------------------------------------------
# met1, via and met2
# -----------------------------------------------------------------------------

M1_WIDTH              = Rule(140, "m1.1")
M1_SPACE              = Rule(140, "m1.2")
M1_ENCLOSE_MCON       = Rule(30, "791_m1.4")
M1_ENCLOSE_MCON_1D    = Rule(60, "m1.5")
M1_AREA               = Rule(83000, "m1.6")  # nm2
VIA_SIZE              = Rule(150, "via.1a_a")
VIA_SPACE             = Rule(170, "via.2")
M1_ENCLOSE_VIA        = Rule(55, "via.4a")
M1_ENCLOSE_VIA_1D     = Rule(85, "via.5a")
M2_WIDTH              = Rule(140, "m2.1")
M2_SPACE              = Rule(140, "m2.2")
M2_ENCLOSE_VIA        = Rule(55, "m2.4")
M2_ENCLOSE_VIA_1D     = Rule(85, "m2.5")
M2_AREA               = Rule(67600, "m2.6")  # nm2


def snap(value, grid=GRID):
    """Round a coordinate in nm to the manufacturing grid."""
    return int(round(value / grid)) * grid


def on_grid(value, grid=GRID):
    return int(value) == value and int(value) % grid == 0


def check_grid(value, what="coordinate"):
    """Return value as int, or raise ValueError when it is off the 5 nm grid."""
    if not on_grid(value):
        raise ValueError(f"{what} {value} nm is off the {GRID} nm manufacturing grid")
    return int(value)


def table():
    """Every rule of this module as (constant, value, rule name)."""
    return [(key, int(value), value.name) for key, value in globals().items() if isinstance(value, Rule)]
