# ----------------------------------------------------------------------
# contacts.py: contact and via cells shared by every primitive
# ----------------------------------------------------------------------

from . import rules as r

SHARED = "auctile"


def _via(lib, name, cut, size, lower, lower_enclosure, upper, upper_enclosure):
    """Via with its metal pads, each pad stretched along one axis for the end rule."""
    cell, new = lib.cell(name, SHARED)
    if new:
        lib.centred(cell, cut, 0, 0, size, size)
        lib.centred(cell, lower, 0, 0, size + 2 * lower_enclosure[0], size + 2 * lower_enclosure[1])
        lib.centred(cell, upper, 0, 0, size + 2 * upper_enclosure[0], size + 2 * upper_enclosure[1])
    return cell


def via1(lib):
    return _via(lib, "auctile_via1", "via", r.VIA,
                "met1", (r.MET1_VIA_ENC, r.MET1_VIA_END), "met2", (r.MET2_VIA_END, r.MET2_VIA_ENC))


def via2(lib):
    return _via(lib, "auctile_via2", "via2", r.VIA2,
                "met2", (r.MET2_VIA2_END, r.MET2_VIA2_ENC), "met3", (r.MET3_VIA2_ENC, r.MET3_VIA2_ENC))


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
