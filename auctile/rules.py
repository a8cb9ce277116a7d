# ----------------------------------------------------------------------
# rules.py: SKY130 layers and drawing rules
# ----------------------------------------------------------------------
# Layer numbers follow the kit's sky130A.map. Rule values follow the
# messages of the kit's KLayout deck (sky130A_mr.drc) and Magic's
# sky130A.tech; a few are drawn a step wider than the minimum where
# Magic's full rules are stricter than the deck.

DBU = 0.001
GRID = 0.005

# ----------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------

LAYERS = {
    "nwell":  (64, 20),
    "diff":   (65, 20),
    "tap":    (65, 44),
    "poly":   (66, 20),
    "licon":  (66, 44),
    "li":     (67, 20),
    "mcon":   (67, 44),
    "met1":   (68, 20),
    "via":    (68, 44),
    "met2":   (69, 20),
    "via2":   (69, 44),
    "met3":   (70, 20),
    "via3":   (70, 44),
    "met4":   (71, 20),
    "nsdm":   (93, 44),
    "psdm":   (94, 20),
    "npc":    (95, 20),
    "capm":   (89, 44),
    "li_label":   (67, 5),
    "met1_label": (68, 5),
    "met2_label": (69, 5),
    "met3_label": (70, 5),
    "met4_label": (71, 5),
}

# ----------------------------------------------------------------------
# Front end
# ----------------------------------------------------------------------

DIFF_SPACE       = 0.27    # difftap.3
POLY_WIDTH       = 0.15
POLY_SPACE       = 0.21
POLY_DIFF_SPACE  = 0.075
POLY_ENDCAP      = 0.13    # poly past diff
SD_EXTENSION     = 0.25    # diff past poly
IMPLANT_ENCLOSE  = 0.125   # nsdm, psdm around diff and tap
IMPLANT_WIDTH    = 0.38
NWELL_ENCLOSE    = 0.18    # nwell around pdiff and ntap
NWELL_NDIFF      = 0.34
NWELL_WIDTH      = 0.84

# ----------------------------------------------------------------------
# Contacts and local interconnect
# ----------------------------------------------------------------------

LICON            = 0.17
LICON_SPACE      = 0.17
LICON_DIFF_ENC   = 0.06    # licon.5a and 5c, drawn at the larger value
LICON_TAP_ENC    = 0.12    # licon.7, across a tap strip
LICON_GATE_SPACE = 0.055
LICON_POLY_ENC   = 0.08    # licon.8a on every side
POLY_LICON_DIFF  = 0.19    # poly licon to diff
NPC_ENC          = 0.10
LI_WIDTH         = 0.17
LI_SPACE         = 0.17
LI_END_ENC       = 0.08    # li.5 on two opposite sides
MCON             = 0.17
MCON_SPACE       = 0.19
MET1_MCON_ENC    = 0.03
MET1_MCON_END    = 0.06

# ----------------------------------------------------------------------
# Metals and vias
# ----------------------------------------------------------------------

MET1_WIDTH       = 0.14
MET1_SPACE       = 0.14
VIA              = 0.15
VIA_SPACE        = 0.17
MET1_VIA_ENC     = 0.055
MET1_VIA_END     = 0.085
MET2_WIDTH       = 0.14
MET2_SPACE       = 0.14
MET2_VIA_ENC     = 0.055
MET2_VIA_END     = 0.085
VIA2             = 0.20
VIA2_SPACE       = 0.20
MET2_VIA2_ENC    = 0.04
MET2_VIA2_END    = 0.085
MET3_VIA2_ENC    = 0.065
MET3_WIDTH       = 0.30
MET3_SPACE       = 0.30
VIA3             = 0.20
VIA3_SPACE       = 0.20
MET3_VIA3_ENC    = 0.06
MET3_VIA3_END    = 0.09
MET4_VIA3_ENC    = 0.065
MET4_WIDTH       = 0.30
MET4_SPACE       = 0.30

# ----------------------------------------------------------------------
# Library choices
# ----------------------------------------------------------------------

TRACK_WIDTH      = 0.30    # met2 track over a row
TRACK_PITCH      = 0.60
SPINE_WIDTH      = 0.40    # met3 spine beside an array
SPINE_PITCH      = 0.80
RING_TAP_WIDTH   = 0.41    # licon plus two tap enclosures
RING_MET1_WIDTH  = 0.41
RING_GAP         = 0.60    # ring tap to the nearest device diffusion, beyond implants


def snap(value):
    """Round a length to the manufacturing grid."""
    return round(round(value / GRID) * GRID, 6)


def snap_up(value):
    import math
    return round(math.ceil(round(value / GRID, 6)) * GRID, 6)
