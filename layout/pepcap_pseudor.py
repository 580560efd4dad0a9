# -----------------------------------------------------------------------------
# pepcap_pseudor.py    Pseudo-resistor and settle bypass layout
# -----------------------------------------------------------------------------
import sys

import gdstk

from kit import pin, rect, write

CONTACT = 0.17
HALF = CONTACT / 2


# ---------------------------------------------------------------- helpers
def box(cell, layer, cx, cy, width, height=None):
    height = width if height is None else height
    rect(cell, layer, cx - width / 2, cy - height / 2, cx + width / 2, cy + height / 2)


def licon(cell, cx, cy):
    """Local contact with its li pad, 0.08 um past the cut above and below."""
    box(cell, "licon", cx, cy, CONTACT)
    box(cell, "li", cx, cy, CONTACT, CONTACT + 0.16)


def mcon(cell, cx, cy, width=0.29):
    """li to met1 contact; the pad is 0.29 um tall for the 0.06 um end rule."""
    box(cell, "mcon", cx, cy, CONTACT)
    box(cell, "met1", cx, cy, width, 0.29)


def tap(cell, implant, cx, cy, label):
    box(cell, "tap", cx, cy, 0.41)
    box(cell, implant, cx, cy, 0.66)
    licon(cell, cx, cy)
    box(cell, "mcon", cx, cy, CONTACT)
    pin(cell, "met1", label, cx - 0.145, cy - 0.145, cx + 0.145, cy + 0.145)


def paired(cell, cx, length, strip, below):
    """Two 0.42 um fingers on either side of one minimum source strip.

    A gate ring closed over diffusion would bend the transistor, which the
    kit forbids (poly.11), so only the strip's two short ends face field.
    The drains join in li under the device when below is true, else above.
    """
    width = 0.42
    offset = strip / 2 + length + 0.145
    arm = offset + 0.145
    rect(cell, "diff", cx - arm, -width / 2, cx + arm, width / 2)
    for sign in (1, -1):
        x0 = cx + sign * strip / 2
        rect(cell, "poly", min(x0, x0 + sign * length), -width / 2 - 0.13,
             max(x0, x0 + sign * length), 0.285)
    gate_y = width / 2 + 0.235 + HALF
    rect(cell, "poly", cx - strip / 2 - length, 0.285, cx + strip / 2 + length, gate_y + 0.165)
    box(cell, "licon", cx, gate_y, CONTACT)
    box(cell, "li", cx, gate_y, CONTACT + 0.16, CONTACT)
    box(cell, "npc", cx, gate_y, CONTACT + 0.2)

    # source strip contact
    box(cell, "licon", cx, 0.0, CONTACT)
    box(cell, "li", cx, 0.0, CONTACT + 0.16, CONTACT)
    box(cell, "mcon", cx, 0.0, CONTACT)

    # drains joined in li
    for sign in (1, -1):
        box(cell, "licon", cx + sign * offset, 0.0, CONTACT)
    if below:
        rect(cell, "li", cx - offset - HALF, -gate_y - HALF, cx + offset + HALF, -gate_y + HALF)
        for sign in (1, -1):
            rect(cell, "li", cx + sign * offset - HALF, -gate_y - HALF,
                 cx + sign * offset + HALF, HALF + 0.08)
    else:
        for sign in (1, -1):
            rect(cell, "li", cx + sign * offset - HALF, -HALF - 0.08,
                 cx + sign * offset + HALF, gate_y + HALF)
        rect(cell, "li", cx - offset - HALF, gate_y - HALF, cx + offset + HALF, gate_y + HALF)


def build():
    cell = gdstk.Cell("pepcap_pseudor")

    # ------------------------------------------------------------ pseudo-resistor well on B
    # XRB at the left, XRA to its right, the B tap beyond XRB
    xrb_w = 2.0
    xrb_l = 0.15
    xrb_right = 0.29 + xrb_l + 0.29
    rect(cell, "diff", 0.0, -xrb_w / 2, xrb_right, xrb_w / 2)
    gate_y = xrb_w / 2 + 0.235 + HALF
    rect(cell, "poly", 0.29, -xrb_w / 2 - 0.13, 0.29 + xrb_l, gate_y)
    rect(cell, "poly", 0.23, gate_y - 0.165, 0.50, gate_y + 0.165)
    box(cell, "licon", 0.365, gate_y, CONTACT)
    box(cell, "npc", 0.365, gate_y, CONTACT + 0.2)

    xra_strip, xra_length = 0.28, 1.0
    xra_offset = xra_strip / 2 + xra_length + 0.145
    ax = xrb_right + 0.27 + xra_offset + 0.145
    paired(cell, ax, xra_length, xra_strip, below=False)
    arm = xra_offset + 0.145
    rect(cell, "psdm", -0.135, -xrb_w / 2 - 0.125, ax + arm + 0.125, xrb_w / 2 + 0.125)

    # XRB gate and drain joined to XRA's MID li
    drain_x = 0.29 + xrb_l + 0.145
    box(cell, "licon", drain_x, 0.0, CONTACT)
    rect(cell, "li", drain_x - HALF, -HALF - 0.08, drain_x + HALF, gate_y + 0.165)
    rect(cell, "li", 0.28, gate_y - 0.165, drain_x + HALF, gate_y + 0.165)
    rect(cell, "li", drain_x, -HALF, ax - xra_offset, HALF)
    mcon(cell, drain_x, gate_y, width=0.23)

    # A strip pin
    pin(cell, "met1", "A", ax - 0.145, -0.145, ax + 0.145, 0.145)

    # XRB source and the n-well tap on B
    tap_x = -0.475
    box(cell, "licon", 0.145, 0.0, CONTACT)
    rect(cell, "li", tap_x - HALF - 0.08, -HALF, 0.145 + HALF + 0.08, HALF)
    tap(cell, "nsdm", tap_x, 0.0, "B")
    rect(cell, "nsdm", tap_x - 0.33, -0.33, -0.135, 0.33)

    nwell_right = ax + arm + 0.18
    rect(cell, "nwell", tap_x - 0.385, -xrb_w / 2 - 0.18, nwell_right, xrb_w / 2 + 0.18)

    # ------------------------------------------------------------ isolated p-well on W
    # The hole of the VDD n-well ring is the p-well. The 5 V diffusion keeps
    # 0.88 um from that ring: 0.825 um to 1.8 V n-well, and HVI 0.7 um from
    # the ring and 0.18 um past the diffusion.
    sa_strip, sa_length = 0.29, 0.5
    sa_offset = sa_strip / 2 + sa_length + 0.145
    sa_arm = sa_offset + 0.145
    sa_gate_y = 0.21 + 0.235 + HALF
    hole_left = nwell_right + 4.5 + 1.03
    sx = hole_left + sa_arm + 0.88
    paired(cell, sx, sa_length, sa_strip, below=True)
    rect(cell, "hvi", sx - sa_arm - 0.18, -0.39, sx + sa_arm + 0.18, sa_gate_y + 0.165 + 0.18)
    box(cell, "met1", sx, 0.0, 0.29)
    box(cell, "mcon", sx, sa_gate_y, CONTACT)
    pin(cell, "met1", "SETTLE", sx - 0.145, sa_gate_y - 0.145, sx + 0.145, sa_gate_y + 0.145)

    # XSB, plain lvt device from MID to B, gate run in poly from XSA's
    xsb_left = sx + sa_arm + 0.18 + 0.18
    xsb_w = 0.42
    sb_gate = xsb_left + 0.29
    xsb_right = sb_gate + 0.15 + 0.29
    rect(cell, "diff", xsb_left, -xsb_w / 2, xsb_right, xsb_w / 2)
    rect(cell, "poly", sb_gate, -xsb_w / 2 - 0.13, sb_gate + 0.15, 0.65)
    rect(cell, "poly", sx + sa_strip / 2 + sa_length, 0.50, sb_gate + 0.15, 0.65)
    rect(cell, "lvtn", sb_gate - 0.18, -xsb_w / 2 - 0.18, sb_gate + 0.33, xsb_w / 2 + 0.18)
    rect(cell, "nsdm", sx - sa_arm - 0.125, -0.335, xsb_right + 0.135, 0.335)

    # MID from XSA's drains to XSB's
    sb_drain = xsb_left + 0.145
    sb_source = sb_gate + 0.15 + 0.145
    box(cell, "licon", sb_drain, 0.0, CONTACT)
    rect(cell, "li", sx + sa_offset, -HALF, sb_drain + HALF + 0.08, HALF)
    mcon(cell, sb_drain, 0.0, width=0.23)

    # XSB source on B
    licon(cell, sb_source, 0.0)
    mcon(cell, sb_source, 0.0, width=0.23)

    # W tap
    w_x = xsb_right + 0.27 + 0.205
    tap(cell, "psdm", w_x, 0.0, "W")
    hole_right = w_x + 0.205 + 0.13

    # deep n-well and its n-well ring on VDD
    bottom, top = -0.21 - 0.88, sa_gate_y + 0.165 + 0.18 + 0.70
    rect(cell, "dnwell", hole_left - 1.03, bottom - 1.03, hole_right + 1.03, top + 1.03)
    outer = (hole_left - 1.43, bottom - 1.43, hole_right + 1.43, top + 1.43)
    rect(cell, "nwell", outer[0], outer[1], outer[2], bottom)
    rect(cell, "nwell", outer[0], top, outer[2], outer[3])
    rect(cell, "nwell", outer[0], bottom, hole_left, top)
    rect(cell, "nwell", hole_right, bottom, outer[2], top)
    tap(cell, "nsdm", hole_right + 0.715, -0.8, "VDD")

    # ------------------------------------------------------------ substrate tap on VSS
    tap(cell, "psdm", (nwell_right + outer[0]) / 2, 0.8, "VSS")

    # ------------------------------------------------------------ met1 between the wells
    # A runs straight from strip to strip, MID above it and B below, so no
    # route crosses another.
    rect(cell, "met1", ax, -0.07, sx, 0.07)

    mid_y = 1.60
    rect(cell, "met1", drain_x - 0.115, gate_y, drain_x + 0.115, mid_y + 0.07)
    rect(cell, "met1", drain_x - 0.115, mid_y - 0.07, sb_drain + 0.115, mid_y + 0.07)
    rect(cell, "met1", sb_drain - 0.115, 0.0, sb_drain + 0.115, mid_y + 0.07)

    b_y = -1.60
    rect(cell, "met1", tap_x - 0.145, b_y - 0.07, tap_x + 0.145, 0.0)
    rect(cell, "met1", tap_x - 0.145, b_y - 0.07, sb_source + 0.115, b_y + 0.07)
    rect(cell, "met1", sb_source - 0.115, b_y - 0.07, sb_source + 0.115, 0.0)

    return cell


if __name__ == "__main__":
    write(build(), sys.argv[1])
