# ----------------------------------------------------------------------
# ring.py: p-tap and n-tap guard rings
# ----------------------------------------------------------------------

from . import contacts
from . import rules as r
from .drawing import fit

WIDTH = r.RING_TAP_WIDTH
CONTACT_PITCH = 0.38


def ring_cell(lib, owner, kind, width, height):
    """A closed ring whose inner edge spans (0, 0) to (width, height)."""
    cell, new = lib.cell(f"{owner}_ring", owner)
    if not new:
        return cell
    implant = "psdm" if kind == "ptap" else "nsdm"
    outer = (-WIDTH, -WIDTH, width + WIDTH, height + WIDTH)
    sides = [
        (outer[0], outer[1], outer[2], 0),
        (outer[0], height, outer[2], outer[3]),
        (outer[0], 0, 0, height),
        (width, 0, outer[2], height),
    ]
    for x0, y0, x1, y1 in sides:
        lib.box(cell, "tap", x0, y0, x1, y1)
        lib.box(cell, "met1", x0, y0, x1, y1)
    grow = r.IMPLANT_ENCLOSE
    lib.box(cell, implant, outer[0] - grow, outer[1] - grow, outer[2] + grow, grow)
    lib.box(cell, implant, outer[0] - grow, height - grow, outer[2] + grow, outer[3] + grow)
    lib.box(cell, implant, outer[0] - grow, -grow, grow, height + grow)
    lib.box(cell, implant, width - grow, -grow, outer[2] + grow, height + grow)

    mid = WIDTH / 2
    end = r.LICON_TAP_ENC - r.LI_END_ENC
    lib.box(cell, "li", outer[0] + end, -mid - r.LI_WIDTH / 2, outer[2] - end, -mid + r.LI_WIDTH / 2)
    lib.box(cell, "li", outer[0] + end, height + mid - r.LI_WIDTH / 2, outer[2] - end, height + mid + r.LI_WIDTH / 2)
    lib.box(cell, "li", -mid - r.LI_WIDTH / 2, outer[1] + end, -mid + r.LI_WIDTH / 2, outer[3] - end)
    lib.box(cell, "li", width + mid - r.LI_WIDTH / 2, outer[1] + end, width + mid + r.LI_WIDTH / 2, outer[3] - end)

    contact = contacts.tap_contact(lib)
    span = outer[2] - outer[0] - 2 * r.LICON_TAP_ENC
    count, offset = fit(span, r.LICON, CONTACT_PITCH)
    x = outer[0] + r.LICON_TAP_ENC + offset + r.LICON / 2
    lib.array(cell, contact, x, -mid, count, CONTACT_PITCH)
    lib.array(cell, contact, x, height + mid, count, CONTACT_PITCH)
    clear = 0.1
    span = height - 2 * clear
    count, offset = fit(span, r.LICON, CONTACT_PITCH)
    y = clear + offset + r.LICON / 2
    lib.array(cell, contact, -mid, y, 1, 0, count, CONTACT_PITCH)
    lib.array(cell, contact, width + mid, y, 1, 0, count, CONTACT_PITCH)
    return cell
