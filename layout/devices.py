import math
from collections import namedtuple

import gdstk

# LAYERS
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "hvi": (75, 20), "hvntm": (125, 20), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
METALS = ["li", "met1", "met2", "met3", "met4"]

GRID = 0.005

# FRONT-END RULES
LICON = 0.17
LICON_SPACE = 0.17
DIFF_LICON = 0.04          # licon.5a
GATE_LICON = 0.06          # licon.11 is 0.055
DIFF_END = 0.29            # gate to the end of the diffusion
POLY_END = 0.13            # poly.8
POLY_LICON = 0.08          # licon.8a, both ends
PC_DIFF = 0.235            # licon.9 with psdm.5a
NPC_LICON = 0.1
IMPLANT = 0.125            # nsdm and psdm over diffusion
NWELL_LV = 0.18            # diff/tap.8, diff/tap.10
NWELL_HV = 0.33            # diff/tap.17, diff/tap.19
HVI = 0.185
HVNTM = 0.185
TAP_WIDTH = 0.29
TAP_LICON_END = 0.12       # licon.7

# BACK-END RULES
LI_LICON_END = 0.08        # li.5
LI_AREA = 0.0561
MCON = 0.17
MCON_SPACE = 0.19
M1_MCON = 0.03             # met1.4
M1_MCON_END = 0.06         # met1.5
M1_AREA = 0.083

# cut: size, space, (enclosure, enclosure at the ends) below, the same above
CUTS = {
    "li": ("mcon", 0.17, 0.19, (0.0, 0.085), (0.03, 0.06)),
    "met1": ("via", 0.15, 0.17, (0.055, 0.085), (0.055, 0.085)),
    "met2": ("via2", 0.2, 0.2, (0.04, 0.085), (0.065, 0.065)),
    "met3": ("via3", 0.2, 0.2, (0.06, 0.09), (0.065, 0.065)),
}
PAD_AREA = {"li": 0.0578, "met1": 0.0858, "met2": 0.07, "met3": 0.252, "met4": 0.252}

# MIM
CAPM_M3 = 0.2              # capm.3 is 0.14
CAPM_VIA3 = 0.2            # capm.4 is 0.14
CAPM_M4 = 0.1
MIM_TAB = 0.8

# DEVICES
KINDS = {
    "nfet_01v8": ("n", False), "pfet_01v8": ("p", False),
    "nfet_g5v0d10v5": ("n", True), "pfet_g5v0d10v5": ("p", True),
}

Mos = namedtuple("Mos", "gate sources drains poly well diff box")
Mim = namedtuple("Mim", "top bottom box")


def snap(value):
    return round(value / GRID) * GRID


def rect(cell, layer, x0, y0, x1, y1):
    """A rectangle on a named layer; returns its corners, snapped to the grid."""
    box = (snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
    number, datatype = LAYERS[layer]
    cell.add(gdstk.rectangle(box[:2], box[2:], layer=number, datatype=datatype))
    return box


def label(cell, layer, text, x, y):
    """A port name on a metal's label purpose, so that Magic and netgen see the port."""
    number, texttype = LABELS[layer]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=texttype))


def grow(box, dx, dy=None):
    dy = dx if dy is None else dy
    return (box[0] - dx, box[1] - dy, box[2] + dx, box[3] + dy)


def union(*boxes):
    return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))


def fit(length, size, space):
    """How many cuts of size at space fit in length, at least one."""
    return max(1, math.floor((length + space + 1e-9) / (size + space)))


def _cuts(cell, layer, size, space, x, y, columns, rows):
    pitch = size + space
    x0 = snap(x - (columns * pitch - space) / 2)
    y0 = snap(y - (rows * pitch - space) / 2)
    for column in range(columns):
        for row in range(rows):
            rect(cell, layer, x0 + column * pitch, y0 + row * pitch, x0 + column * pitch + size, y0 + row * pitch + size)
    return (snap(x0), snap(y0), snap(x0 + columns * pitch - space), snap(y0 + rows * pitch - space))


def _pad(array, side, end, area):
    """A metal around a cut array, with the larger enclosure at the ends in y and stretched in y to its area."""
    box = grow(array, side, end)
    width, height = box[2] - box[0], box[3] - box[1]
    if width * height < area:
        extra = snap(math.ceil((area / width - height) / 2 / GRID) * GRID)
        box = grow(box, 0, extra)
    return box


def via_stack(cell, x, y, bottom, top, columns=1, rows=1):
    """Cut arrays and pads from metal bottom up to metal top (li, met1 .. met4), centred on (x, y).

    Returns {metal: pad}. The pads are longer in y, where the larger enclosure applies."""
    first, last = METALS.index(bottom), METALS.index(top)
    pads = {}
    for level in range(first, last):
        below, above = METALS[level], METALS[level + 1]
        cut, size, space, (side_below, end_below), (side_above, end_above) = CUTS[below]
        array = _cuts(cell, cut, size, space, x, y, columns, rows)
        for metal, side, end in ((below, side_below, end_below), (above, side_above, end_above)):
            pad = _pad(array, side, end, PAD_AREA[metal])
            pads[metal] = union(pads[metal], pad) if metal in pads else pad
    for metal, pad in pads.items():
        pads[metal] = rect(cell, metal, *pad)
    return pads


def _licons(cell, x0, x1, y0, y1, end):
    """Diffusion contacts in a column between y0 and y1, at least end from either; returns their extent."""
    count = fit(y1 - y0 - 2 * end, LICON, LICON_SPACE)
    return _cuts(cell, "licon", LICON, LICON_SPACE, (x0 + x1) / 2, (y0 + y1) / 2, 1, count)


def _li_strip(cell, contacts, vertical=True):
    """li over a row or column of contacts, long enough for its area."""
    dx, dy = (0, LI_LICON_END) if vertical else (LI_LICON_END, 0)
    li = grow(contacts, dx, dy)
    length = max(li[3] - li[1], li[2] - li[0])
    if length * LICON < LI_AREA:
        extra = snap((LI_AREA / LICON - length) / 2 + GRID)
        li = grow(li, 0, extra) if vertical else grow(li, extra, 0)
    return rect(cell, "li", *li)


def _mcon_strip(cell, contacts, vertical=True):
    """mcons within the span of a contact row or column, and met1 over them; returns the met1."""
    x, y = (contacts[0] + contacts[2]) / 2, (contacts[1] + contacts[3]) / 2
    if vertical:
        mcons = _cuts(cell, "mcon", MCON, MCON_SPACE, x, y, 1, fit(contacts[3] - contacts[1], MCON, MCON_SPACE))
        strip = grow(mcons, M1_MCON, M1_MCON_END)
        length = max(strip[3] - strip[1], snap(M1_AREA / (strip[2] - strip[0]) + GRID))
        strip = (strip[0], min(strip[1], strip[3] - length), strip[2], strip[3])
    else:
        mcons = _cuts(cell, "mcon", MCON, MCON_SPACE, x, y, fit(contacts[2] - contacts[0], MCON, MCON_SPACE), 1)
        strip = grow(mcons, M1_MCON_END, M1_MCON)
        length = max(strip[2] - strip[0], snap(M1_AREA / (strip[3] - strip[1]) + GRID))
        strip = (strip[0], strip[1], max(strip[2], strip[0] + length), strip[3])
    return rect(cell, "met1", *strip)


def finger_pitch(l):
    """The distance between the fingers of a row, which is also that of its source and drain strips."""
    return snap(l + 2 * GATE_LICON + LICON)


def mos_length(l, fingers):
    """The length in x of the diffusion of a row."""
    return snap(fingers * finger_pitch(l) - finger_pitch(l) + l + 2 * DIFF_END)


def mos(cell, kind, w, l, fingers, x, y, well=True, gate_side="top"):
    """A row of fingers with shared source/drain strips, the lower left corner of its diffusion at (x, y).

    Poly fingers are vertical and joined by a poly strap beside the diffusion (gate_side "top" or
    "bottom"), which carries the gate contacts, li and a met1 strap. Strips alternate source, drain,
    source from the left, each with contacts up to met1. kind is one of KINDS; well=False leaves the
    n-well of a pfet to the caller. Returns Mos: the met1 gate strap, the met1 source and drain strips,
    the poly strap, the n-well drawn (or None), the diffusion and the extent of every implant and marker."""
    if gate_side == "top":
        return _mos(cell, kind, w, l, fingers, x, y, well)
    scratch = gdstk.Cell("mirror")
    drawn = _mos(scratch, kind, w, l, fingers, x, y, well)
    axis = 2 * y + w

    def flip(box):
        return None if box is None else (box[0], snap(axis - box[3]), box[2], snap(axis - box[1]))

    for polygon in scratch.polygons:
        cell.add(gdstk.Polygon([(px, snap(axis - py)) for px, py in polygon.points], polygon.layer, polygon.datatype))
    return Mos(flip(drawn.gate), [flip(b) for b in drawn.sources], [flip(b) for b in drawn.drains],
               flip(drawn.poly), flip(drawn.well), flip(drawn.diff), flip(drawn.box))


def _mos(cell, kind, w, l, fingers, x, y, well):
    polarity, thick = KINDS[kind]
    pitch = finger_pitch(l)
    end = DIFF_END
    diff = rect(cell, "diff", x, y, x + mos_length(l, fingers), y + w)

    # source and drain strips
    sources, drains = [], []
    for strip in range(fingers + 1):
        left = x + end - GATE_LICON - LICON + strip * pitch
        contacts = _licons(cell, left, left + LICON, diff[1], diff[3], DIFF_LICON)
        _li_strip(cell, contacts)
        (drains if strip % 2 else sources).append(_mcon_strip(cell, contacts))

    # gates and the poly strap
    licon_bottom = diff[3] + PC_DIFF
    strap = (diff[0], licon_bottom - POLY_LICON, diff[2], licon_bottom + LICON + POLY_LICON)
    rect(cell, "poly", *strap)
    centres = []
    for finger in range(fingers):
        left = x + end + finger * pitch
        rect(cell, "poly", left, diff[1] - POLY_END, left + l, strap[1])
        centres.append(left + l / 2)
    for centre in centres:
        rect(cell, "licon", centre - LICON / 2, licon_bottom, centre + LICON / 2, licon_bottom + LICON)
        rect(cell, "mcon", centre - MCON / 2, licon_bottom, centre + MCON / 2, licon_bottom + MCON)
    contacts = (centres[0] - LICON / 2, licon_bottom, centres[-1] + LICON / 2, licon_bottom + LICON)
    rect(cell, "li", *grow(contacts, LI_LICON_END + GRID, 0))
    rect(cell, "npc", *grow(contacts, NPC_LICON))
    gate = rect(cell, "met1", min(diff[0], contacts[0] - M1_MCON_END), licon_bottom - M1_MCON,
                max(diff[2], contacts[2] + M1_MCON_END), licon_bottom + LICON + M1_MCON)

    # implants, well and markers
    box = union(grow(diff, IMPLANT), strap, (diff[0], diff[1] - POLY_END, diff[2], diff[3]))
    rect(cell, "nsdm" if polarity == "n" else "psdm", *grow(diff, IMPLANT))
    nwell = None
    if polarity == "p" and well:
        margin = NWELL_HV if thick else NWELL_LV
        nwell = rect(cell, "nwell", *union(grow(diff, margin), grow(strap, 0, margin)))
        box = union(box, nwell)
    if thick:
        if polarity == "n":
            rect(cell, "hvntm", *grow(diff, HVNTM))
        box = rect(cell, "hvi", *union(box, grow(diff, HVI), grow(strap, 0, HVI)))
    return Mos(gate, sources, drains, strap, nwell, diff, box)


def _tap(cell, implant, x0, y0, x1, y1):
    tap = rect(cell, "tap", x0, y0, x1, y1)
    rect(cell, implant, *grow(tap, IMPLANT))
    vertical = tap[3] - tap[1] >= tap[2] - tap[0]
    x, y = (tap[0] + tap[2]) / 2, (tap[1] + tap[3]) / 2
    if vertical:
        contacts = _cuts(cell, "licon", LICON, LICON_SPACE, x, y, 1, fit(tap[3] - tap[1] - 2 * TAP_LICON_END, LICON, LICON_SPACE))
    else:
        contacts = _cuts(cell, "licon", LICON, LICON_SPACE, x, y, fit(tap[2] - tap[0] - 2 * TAP_LICON_END, LICON, LICON_SPACE), 1)
    _li_strip(cell, contacts, vertical)
    return tap, _mcon_strip(cell, contacts, vertical)


def substrate_tap(cell, x0, y0, x1, y1, thick=False):
    """A p+ tap in the substrate over (x0, y0, x1, y1), contacted up to met1 along its length (TAP_WIDTH across suits).

    thick puts it under the thick-oxide marker, as a tap beside thick devices must be. Returns the met1 strip."""
    tap, strip = _tap(cell, "psdm", x0, y0, x1, y1)
    if thick:
        rect(cell, "hvi", *grow(tap, HVI))
    return strip


def well_tap(cell, x0, y0, x1, y1, thick=False, well=True):
    """An n+ tap strip in an n-well, contacted up to met1; well draws the n-well around it.

    Returns (met1 strip, the n-well drawn or None)."""
    tap, strip = _tap(cell, "nsdm", x0, y0, x1, y1)
    nwell = rect(cell, "nwell", *grow(tap, NWELL_HV if thick else NWELL_LV)) if well else None
    if thick:
        rect(cell, "hvi", *(nwell or grow(tap, HVI)))
    return strip, nwell


def mim(cell, w, l, x, y):
    """A cap_mim_m3_1 of w by l with its capm lower left corner at (x, y).

    The met3 bottom plate runs on to a tab at the right for its contacts, and via3s join the top plate
    to a met4 plate. Returns Mim: the met4 top plate, the met3 tab and the extent of the met3."""
    capm = rect(cell, "capm", x, y, x + w, y + l)
    plate = rect(cell, "met3", capm[0] - CAPM_M3, capm[1] - CAPM_M3, capm[2] + CAPM_M3 + MIM_TAB, capm[3] + CAPM_M3)
    tab = (capm[2] + CAPM_M3, plate[1], plate[2], plate[3])
    columns, rows = fit(w - 2 * CAPM_VIA3, 0.2, 0.2), fit(l - 2 * CAPM_VIA3, 0.2, 0.2)
    _cuts(cell, "via3", 0.2, 0.2, x + w / 2, y + l / 2, columns, rows)
    top = rect(cell, "met4", *grow(capm, -CAPM_M4))
    return Mim(top, tab, plate)
