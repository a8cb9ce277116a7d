# ----------------------------------------------------------------------
# contacts.py: contact and via cells shared by every primitive
# ----------------------------------------------------------------------

from . import rules as r

SHARED = "auctile"


def via1(lib):
    cell, new = lib.cell("auctile_via1", SHARED)
    if new:
        lib.centred(cell, "via", 0, 0, r.VIA, r.VIA)
        lib.centred(cell, "met1", 0, 0, r.VIA + 2 * r.MET1_VIA_ENC, r.VIA + 2 * r.MET1_VIA_END)
        lib.centred(cell, "met2", 0, 0, r.VIA + 2 * r.MET2_VIA_END, r.VIA + 2 * r.MET2_VIA_ENC)
    return cell


def via2(lib):
    cell, new = lib.cell("auctile_via2", SHARED)
    if new:
        lib.centred(cell, "via2", 0, 0, r.VIA2, r.VIA2)
        lib.centred(cell, "met2", 0, 0, r.VIA2 + 2 * r.MET2_VIA2_END, r.VIA2 + 2 * r.MET2_VIA2_ENC)
        lib.centred(cell, "met3", 0, 0, r.VIA2 + 2 * r.MET3_VIA2_ENC, r.VIA2 + 2 * r.MET3_VIA2_ENC)
    return cell


def via3(lib):
    cell, new = lib.cell("auctile_via3", SHARED)
    if new:
        lib.centred(cell, "via3", 0, 0, r.VIA3, r.VIA3)
        lib.centred(cell, "met3", 0, 0, r.VIA3 + 2 * r.MET3_VIA3_END, r.VIA3 + 2 * r.MET3_VIA3_ENC)
        lib.centred(cell, "met4", 0, 0, r.VIA3 + 2 * r.MET4_VIA3_ENC, r.VIA3 + 2 * r.MET4_VIA3_ENC)
    return cell


def tap_contact(lib):
    """Licon and mcon stacked, for tap strips under a li1 and met1 strap."""
    cell, new = lib.cell("auctile_tapcon", SHARED)
    if new:
        lib.centred(cell, "licon", 0, 0, r.LICON, r.LICON)
        lib.centred(cell, "mcon", 0, 0, r.MCON, r.MCON)
    return cell


def licon(lib):
    cell, new = lib.cell("auctile_licon", SHARED)
    if new:
        lib.centred(cell, "licon", 0, 0, r.LICON, r.LICON)
    return cell


def mcon(lib):
    cell, new = lib.cell("auctile_mcon", SHARED)
    if new:
        lib.centred(cell, "mcon", 0, 0, r.MCON, r.MCON)
    return cell


def poly_contact(lib):
    """Gate contact from a poly pad up to a met1 pad, centred on the licon."""
    cell, new = lib.cell("auctile_polycon", SHARED)
    if new:
        pad = r.LICON + 2 * r.LICON_POLY_ENC
        lib.centred(cell, "poly", 0, 0, pad, pad)
        lib.centred(cell, "licon", 0, 0, r.LICON, r.LICON)
        lib.centred(cell, "npc", 0, 0, r.LICON + 2 * r.NPC_ENC, r.LICON + 2 * r.NPC_ENC)
        lib.centred(cell, "li", 0, 0, r.LICON + 2 * 0.09, r.LICON)
        lib.centred(cell, "mcon", 0, 0, r.MCON, r.MCON)
        lib.centred(cell, "met1", 0, 0, r.MCON + 2 * r.MET1_MCON_ENC, r.MCON + 2 * r.MET1_MCON_END)
    return cell
