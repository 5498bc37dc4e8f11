import math
import sys
from pathlib import Path

import gdstk

import devices as d

THICK_N, THICK_P = "nfet_g5v0d10v5", "pfet_g5v0d10v5"
THIN_N, THIN_P = "nfet_01v8", "pfet_01v8"

# SEGMENTS
# Rows from the bottom: output, thick fingers, pfet fingers. BOT7 takes two rows.
ROWS = [("BOT7", 16, 8), ("BOT7", 16, 8), ("BOT6", 16, 8), ("BOT5", 8, 4), ("BOT4", 4, 2),
        ("BOT3", 2, 1), ("BOT2", 1, 1), ("BOT1", 1, 1), ("BOT0", 1, 1), ("BOTD", 1, 1)]
SEGMENT_W, SEGMENT_L = 0.625, 0.5
PFET_W, PFET_L = 0.5, 0.15

# FLOORPLAN
ROW_PITCH = 2.2
TAP_Y = 0.0                 # tap strip, 0.29 high
VIN_Y = (0.45, 0.75)        # source bus
DIFF_Y = 0.92
VIA_Y = 0.25                # drain stacks, above the diffusion edge
TRUNK = 0.4
VSS_TRUNK = (0.0, 0.6)
VIN_TRUNK = (0.9, 2.1)
X_LEFT = 2.5

SWITCH_Y = 30.6             # first segment row, its LV well 2 um over the HV wells below
LOWER_Y = 20.8              # boost devices above C3, gates below
UPPER_Y = 26.6              # boost devices below the segments, gates above
TRACK = 0.32
LOWER = [22.4, 22.9, 23.4, 23.9]       # tracks for the lower devices
UPPER = [24.6, 25.1, 25.6, 26.1]       # and for the upper ones
PHSB_LINE, GATE_LINE = 28.76, 29.26
BOOST_CAP = (1.2, 1.4)      # capm corner of C3
HOLD_CAP = (3.0, SWITCH_Y + 7.8)      # capm corner of xholdc
PIN_Y = 1.5                 # PHS and PHS_B leave met3 here for the bottom edge


def centre(box):
    return (box[0] + box[-2 if len(box) == 4 else -1]) / 2


def middle(box):
    return (box[1] + box[3]) / 2


def cover(cell, layer, boxes, margin):
    """One rectangle over a group, so that neighbours' implants and markers merge."""
    return d.rect(cell, layer, *d.grow(d.union(*boxes), margin))


def track(cell, y, x0, x1):
    return d.rect(cell, "met2", x0, y - TRACK / 2, x1, y + TRACK / 2)


def drop(cell, strip, y, top="met2"):
    """Run a met1 strip to a track at y and via it up."""
    d.rect(cell, "met1", strip[0], min(strip[1], y), strip[2], max(strip[3], y))
    return d.via_stack(cell, centre(strip), y, "met1", top)


def wire3(cell, x, y0, y1):
    """A vertical met3 wire, which crosses the tracks; the stacks at its ends are the caller's."""
    return d.rect(cell, "met3", x - 0.15, min(y0, y1), x + 0.15, max(y0, y1))


def jumper(cell, x, y0, y1):
    """Join the tracks at y0 and y1 through met3."""
    d.via_stack(cell, x, y0, "met2", "met3")
    d.via_stack(cell, x, y1, "met2", "met3")
    wire3(cell, x, y0, y1)


def switch_rows(cell, y0):
    """The segment rows from y0 up, with their taps and buses. Returns the places that the rest joins."""
    x_right = X_LEFT + d.mos_length(SEGMENT_L, 16)
    x_gate = x_right + 0.45
    x_pfet = x_right + 1.1
    pfet_end = x_pfet + d.mos_length(PFET_L, 8)
    x_avdd = pfet_end + 0.45
    x_phsb = x_avdd + 0.7
    x_edge = x_phsb + 0.5

    buses, gates, phsbs, top = {}, [], [], y0
    for index, (net, thick_fingers, thin_fingers) in enumerate(ROWS):
        base = y0 + index * ROW_PITCH
        diff_y = base + DIFF_Y
        n = d.mos(cell, THICK_N, SEGMENT_W, SEGMENT_L, thick_fingers, x_right - d.mos_length(SEGMENT_L, thick_fingers), diff_y)
        p = d.mos(cell, THIN_P, PFET_W, PFET_L, thin_fingers, x_pfet, diff_y, well=False)

        # taps
        strip = d.substrate_tap(cell, n.diff[0], base + TAP_Y, n.diff[2], base + TAP_Y + d.TAP_WIDTH)
        d.rect(cell, "met1", VSS_TRUNK[0] + 0.1, strip[1], strip[2], strip[3])
        d.via_stack(cell, centre(VSS_TRUNK), middle(strip), "met1", "met2")
        strip, _ = d.well_tap(cell, p.diff[0], base + TAP_Y, p.diff[2], base + TAP_Y + d.TAP_WIDTH, well=False)
        d.rect(cell, "met1", strip[0], strip[1], x_avdd + 0.2, strip[3])
        d.via_stack(cell, x_avdd, middle(strip), "met1", "met2")

        # sources on VIN
        bus = d.rect(cell, "met1", VIN_TRUNK[0] + 0.1, base + VIN_Y[0], p.sources[-1][2], base + VIN_Y[1])
        for source in n.sources + p.sources:
            d.rect(cell, "met1", source[0], bus[1], source[2], source[3])
        d.via_stack(cell, centre(VIN_TRUNK), middle(bus), "met1", "met2", columns=2)

        # gates
        d.rect(cell, "met1", n.gate[0], n.gate[1], x_gate + 0.13, n.gate[3])
        d.via_stack(cell, x_gate, middle(n.gate), "met1", "met2")
        d.rect(cell, "met1", p.gate[0], p.gate[1], x_phsb + 0.13, p.gate[3])
        d.via_stack(cell, x_phsb, middle(p.gate), "met1", "met2")
        gates.append(middle(n.gate))
        phsbs.append(middle(p.gate))

        # drains to the output bus
        pads = [d.via_stack(cell, centre(drain), diff_y + VIA_Y, "met1", "met3") for drain in n.drains + p.drains]
        first = pads[0]["met3"]
        buses.setdefault(net, []).append(d.rect(cell, "met3", first[0], first[1], x_edge, first[3]))
        top = max(n.box[3], p.gate[3])

    # wells and thick-oxide marker
    d.rect(cell, "nwell", x_pfet - d.NWELL_LV, y0 + TAP_Y - d.NWELL_LV, pfet_end + d.NWELL_LV, top + d.NWELL_LV)
    d.rect(cell, "hvi", X_LEFT - d.HVI, y0 + TAP_Y - d.HVI, x_right + d.HVI, top)

    # outputs
    for net, parts in buses.items():
        if len(parts) > 1:
            d.rect(cell, "met3", x_edge - 0.6, parts[0][1], x_edge, parts[-1][3])
        d.label(cell, "met3", net, x_edge - 0.3, middle(parts[0]))

    return {"x_gate": x_gate, "x_phsb": x_phsb, "x_avdd": x_avdd, "x_edge": x_edge, "gates": gates, "phsbs": phsbs, "top": top,
            "vin": y0 + (len(ROWS) - 1) * ROW_PITCH + VIN_Y[1], "vss": y0 + (len(ROWS) - 1) * ROW_PITCH + d.TAP_WIDTH}


def lower_devices(cell):
    """BASE pull-down, BASE pfet and the BOOT well above C3, gates below, strips up to the lower tracks."""
    # Nets that lie apart in x share a track.
    vss, base, vin, hold = LOWER
    avdd, boot, chg, gate = LOWER[0], LOWER[1], LOWER[2], LOWER[2]
    y = LOWER_Y

    # BASE pull-down with its tap under the gate
    basedn = d.mos(cell, THIN_N, 1.0, PFET_L, 4, X_LEFT, y, gate_side="bottom")
    tap_top = basedn.poly[1] - 0.16
    strip = d.substrate_tap(cell, basedn.diff[0], tap_top - d.TAP_WIDTH, basedn.diff[2], tap_top)
    d.rect(cell, "met1", VSS_TRUNK[0] + 0.1, strip[1], strip[2], strip[3])
    d.via_stack(cell, centre(VSS_TRUNK), middle(strip), "met1", "met2")

    # BASE pfet in an AVDD well of its own
    well_x = basedn.diff[2] + 0.35
    basep = d.mos(cell, THIN_P, 1.0, PFET_L, 2, well_x + d.NWELL_LV, y, well=False, gate_side="bottom")
    avdd_tap, _ = d.well_tap(cell, basep.diff[2] + 0.3, y, basep.diff[2] + 0.3 + d.TAP_WIDTH, y + 1.0, well=False)
    lv_well = d.rect(cell, "nwell", well_x, basep.poly[1] - d.NWELL_LV, basep.diff[2] + 0.3 + d.TAP_WIDTH + d.NWELL_LV,
                     y + 1.0 + d.NWELL_LV)

    # BOOT well: tap, charger, cut-off and gate pull-up
    boot_x = lv_well[2] + 2.08
    tap_x = boot_x + d.NWELL_HV
    boot_tap, _ = d.well_tap(cell, tap_x, y, tap_x + d.TAP_WIDTH, y + 1.0, thick=True, well=False)
    charge = d.mos(cell, THICK_P, 1.0, 0.5, 2, tap_x + d.TAP_WIDTH + 0.4, y, well=False, gate_side="bottom")
    cut = d.mos(cell, THICK_P, 0.42, 0.5, 1, charge.diff[2] + 0.75, y, well=False, gate_side="bottom")
    gateup = d.mos(cell, THICK_P, 1.0, 0.5, 4, cut.diff[2] + 0.4, y, well=False, gate_side="bottom")
    boot_well = d.rect(cell, "nwell", boot_x, charge.poly[1] - d.NWELL_HV, gateup.diff[2] + d.NWELL_HV, y + 1.0 + d.NWELL_HV)
    d.rect(cell, "hvi", *boot_well)
    cover(cell, "psdm", [charge.diff, cut.diff, gateup.diff], d.IMPLANT)

    # strips to the tracks
    for strip in basedn.sources:
        drop(cell, strip, vss)
    for strip in basedn.drains + basep.drains:
        drop(cell, strip, base)
    for strip in basep.sources:
        drop(cell, strip, vin)
    drop(cell, avdd_tap, avdd)
    drop(cell, boot_tap, boot)
    for strip in charge.sources + cut.sources + gateup.sources:
        drop(cell, strip, boot)
    drop(cell, charge.drains[0], avdd)
    drop(cell, cut.drains[0], chg)
    for strip in gateup.drains:
        drop(cell, strip, gate)

    # gates: HOLD by a runner at the left, CHG between charger and cut-off, PHS_B to the right
    hold_runner = (basedn.diff[0] - 0.53, basedn.gate[1], basedn.diff[0] - 0.3, basedn.gate[3])
    d.rect(cell, "met1", hold_runner[0], basedn.gate[1], basep.gate[2], basedn.gate[3])
    drop(cell, hold_runner, hold)
    chg_runner = (charge.diff[2] + 0.26, charge.gate[1], charge.diff[2] + 0.49, charge.gate[3])
    d.rect(cell, "met1", charge.gate[0], charge.gate[1], chg_runner[2], charge.gate[3])
    drop(cell, chg_runner, chg)

    # tracks
    track(cell, vss, VSS_TRUNK[0] + 0.1, basedn.sources[-1][2])
    track(cell, base, basedn.drains[0][0], basep.drains[-1][2])
    track(cell, vin, centre(VIN_TRUNK) - 0.2, basep.sources[-1][2])
    track(cell, hold, hold_runner[0], hold_runner[0] + 0.9)
    track(cell, boot, boot_tap[0], gateup.sources[-1][2])
    track(cell, gate, gateup.drains[0][0], gateup.drains[-1][2])
    return {"hold_x": hold_runner[0] + 0.63, "chg_end": cut.drains[0][2], "avdd": avdd_tap[0],
            "boot_tap": boot_tap, "phsb": (cut.gate[0], cut.gate[1], gateup.gate[2], cut.gate[3])}


def upper_devices(cell):
    """Pull-downs, BASE switch, the HOLD gate and the GATE_LOW detector under the segments, gates above, strips down to
    the upper tracks."""
    vss, vin, hold, base = UPPER
    low = UPPER[3]
    avdd = UPPER[0]
    top = UPPER_Y + 1.0

    def thick_n(w, fingers, x):
        return d.mos(cell, THICK_N, w, 0.5, fingers, x, top - w)

    tap = d.substrate_tap(cell, X_LEFT, UPPER_Y, X_LEFT + d.TAP_WIDTH, top, thick=True)
    basebn = thick_n(1.0, 2, X_LEFT + d.TAP_WIDTH + 0.41)
    holdgn = thick_n(0.42, 1, basebn.diff[2] + 0.4)
    lowdn = thick_n(1.0, 2, holdgn.diff[2] + 0.4)
    gatedn = thick_n(0.42, 1, lowdn.diff[2] + 0.4)
    chgdn = thick_n(0.84, 1, gatedn.diff[2] + 0.4)
    nfets = [basebn.diff, holdgn.diff, lowdn.diff, gatedn.diff, chgdn.diff]
    cover(cell, "nsdm", nfets, d.IMPLANT)
    cover(cell, "hvntm", nfets, d.HVNTM)

    # HOLD gate and GATE_LOW pull-up in an AVDD well of their own
    well_x = chgdn.diff[2] + 0.34
    holdgp = d.mos(cell, THICK_P, 0.84, 0.5, 1, well_x + d.NWELL_HV, top - 0.84, well=False)
    holdup = d.mos(cell, THICK_P, 1.0, 0.5, 1, holdgp.diff[2] + 0.4, top - 1.0, well=False)
    lowup = d.mos(cell, THICK_P, 1.0, 0.5, 1, holdup.diff[2] + 0.4, top - 1.0, well=False)
    avdd_tap, _ = d.well_tap(cell, lowup.diff[2] + 0.4, UPPER_Y, lowup.diff[2] + 0.4 + d.TAP_WIDTH, top, thick=True, well=False)
    well = d.rect(cell, "nwell", well_x, UPPER_Y - d.NWELL_HV, avdd_tap[2] + 0.03 + d.NWELL_HV, holdup.poly[3] + d.NWELL_HV)
    cover(cell, "psdm", [holdgp.diff, holdup.diff, lowup.diff], d.IMPLANT)
    d.rect(cell, "hvi", X_LEFT - d.HVI, well[1], well[2], well[3])

    # strips to the tracks
    drop(cell, tap, vss)
    for strip in basebn.sources:
        drop(cell, strip, vin)
    drop(cell, basebn.drains[0], base)
    drop(cell, holdgn.sources[0], vss)
    drop(cell, holdgn.drains[0], hold)
    for strip in lowdn.sources + gatedn.sources + chgdn.sources:
        drop(cell, strip, vss)
    drop(cell, lowdn.drains[0], low)
    gate_stack = centre(gatedn.drains[0])
    drop(cell, gatedn.drains[0], UPPER[1], "met3")
    chg_stack = centre(chgdn.drains[0])
    drop(cell, chgdn.drains[0], UPPER[1], "met3")
    drop(cell, holdgp.sources[0], hold)
    drop(cell, holdup.drains[0], avdd)
    drop(cell, lowup.sources[0], avdd)
    drop(cell, lowup.drains[0], low)
    drop(cell, avdd_tap, avdd)
    mid = UPPER_Y - 0.3
    d.rect(cell, "met1", holdgp.drains[0][0], mid - 0.115, holdup.sources[0][2], mid + 0.115)
    for strip in (holdgp.drains[0], holdup.sources[0]):
        d.rect(cell, "met1", strip[0], mid - 0.115, strip[2], strip[3])

    # gate straps and their risers to the gate lines
    gate_strap = d.rect(cell, "met1", basebn.gate[0], basebn.gate[1], lowdn.gate[2], basebn.gate[3])
    d.rect(cell, "met1", gatedn.gate[0], gatedn.gate[1], chgdn.gate[2], gatedn.gate[3])
    risers = [(gate_strap[0], GATE_LINE), (gatedn.diff[2] + 0.08, PHSB_LINE), (holdgp.gate[0], GATE_LINE)]
    for x, line in risers:
        d.rect(cell, "met1", x, gate_strap[1], x + 0.23, line)
        d.via_stack(cell, x + 0.115, line, "met1", "met2")

    # tracks
    track(cell, vss, VSS_TRUNK[0] + 0.1, chgdn.sources[0][2])
    track(cell, vin, centre(VIN_TRUNK) - 0.2, basebn.sources[-1][2])
    track(cell, hold, X_LEFT - 0.04, holdgp.sources[0][2])
    track(cell, base, centre(basebn.drains[0]) - 0.4, basebn.drains[0][2])
    track(cell, low, centre(lowdn.drains[0]) - 0.2, lowup.drains[0][2])
    return {"gate_stack": gate_stack, "chg_stack": chg_stack, "avdd": holdup.drains[0][0], "gate_line": risers[0][0],
            "phsb_line": risers[1][0], "phs": (holdup.gate[0], holdup.gate[1], lowup.gate[2], holdup.gate[3]),
            "low_end": lowup.drains[0][2]}


def switch_cell(lib):
    cell = lib.new_cell("lsar_switch")
    at = switch_rows(cell, SWITCH_Y)
    low = lower_devices(cell)
    up = upper_devices(cell)
    x_edge = at["x_edge"]

    # rails
    rail = d.rect(cell, "met1", 0, at["top"] + 0.3, x_edge, at["top"] + 1.1)
    d.via_stack(cell, at["x_avdd"], middle(rail), "met1", "met2", columns=2)
    d.label(cell, "met1", "AVDD", x_edge / 2, middle(rail))
    ground = d.rect(cell, "met1", 0, 0, x_edge, 0.8)
    d.substrate_tap(cell, 0.3, 0.255, x_edge - 0.3, 0.545)
    d.via_stack(cell, centre(VSS_TRUNK), 0.4, "met1", "met2")
    d.label(cell, "met1", "VSS", x_edge / 2, middle(ground))

    # left trunks
    d.rect(cell, "met2", VSS_TRUNK[0], 0, VSS_TRUNK[1], at["vss"])
    d.rect(cell, "met2", VIN_TRUNK[0], UPPER[1] - TRACK / 2, VIN_TRUNK[1], at["vin"])
    pin_y = SWITCH_Y + 7 * ROW_PITCH - 0.35
    d.via_stack(cell, centre(VIN_TRUNK), pin_y, "met2", "met3", columns=2, rows=2)
    pin = d.rect(cell, "met3", 0, pin_y - 0.5, VIN_TRUNK[1], pin_y + 0.5)
    d.label(cell, "met3", "VIN", 0.3, middle(pin))
    jumper(cell, centre(VIN_TRUNK), UPPER[1], LOWER[2])

    # GATE: trunk, line over the upper devices, down to the pull-up
    x_gate = at["x_gate"]
    d.rect(cell, "met2", x_gate - TRUNK / 2, GATE_LINE - TRACK / 2, x_gate + TRUNK / 2, at["gates"][-1] + 0.2)
    d.label(cell, "met2", "GATE", x_gate, at["gates"][0])
    track(cell, GATE_LINE, up["gate_line"], x_gate + TRUNK / 2)
    d.via_stack(cell, x_gate, GATE_LINE, "met2", "met3")
    wire3(cell, x_gate, GATE_LINE, LOWER[2])
    d.via_stack(cell, x_gate, LOWER[2], "met2", "met3")
    d.via_stack(cell, up["gate_stack"], GATE_LINE, "met2", "met3")
    wire3(cell, up["gate_stack"], UPPER[1], GATE_LINE)

    # PHS_B: trunk, line over the pull-downs, down past C3 to the bottom edge
    x_phsb = at["x_phsb"]
    d.rect(cell, "met2", x_phsb - TRUNK / 2, PHSB_LINE - TRACK / 2, x_phsb + TRUNK / 2, at["phsbs"][-1] + 0.2)
    track(cell, PHSB_LINE, up["phsb_line"], x_phsb + TRUNK / 2)
    d.via_stack(cell, x_phsb, PHSB_LINE, "met2", "met3")
    strap = low["phsb"]
    d.rect(cell, "met1", strap[0], strap[1], x_phsb + 0.13, strap[3])
    d.via_stack(cell, x_phsb, middle(strap), "met1", "met3")
    wire3(cell, x_phsb, PIN_Y, PHSB_LINE)
    d.via_stack(cell, x_phsb, PIN_Y, "met2", "met3")
    d.rect(cell, "met2", x_phsb - 0.2, 0, x_phsb + 0.2, PIN_Y)
    d.label(cell, "met2", "PHS_B", x_phsb, 0.2)

    # PHS: from the bottom edge to the HOLD pull-up gate
    x_phs = at["x_avdd"] - 0.79
    phs = up["phs"]
    d.rect(cell, "met1", phs[0], phs[1], x_phs + 0.13, phs[3])
    d.via_stack(cell, x_phs, middle(phs), "met1", "met3")
    wire3(cell, x_phs, PIN_Y, middle(phs))
    d.via_stack(cell, x_phs, PIN_Y, "met2", "met3")
    d.rect(cell, "met2", x_phs - 0.2, 0, x_phs + 0.2, PIN_Y)
    d.label(cell, "met2", "PHS", x_phs, 0.2)

    # AVDD down the right to both track rows
    x_avdd = at["x_avdd"]
    d.rect(cell, "met2", x_avdd - 0.3, GATE_LINE + 0.005, x_avdd + 0.3, rail[3])
    d.via_stack(cell, x_avdd, GATE_LINE + 0.19, "met2", "met3")
    wire3(cell, x_avdd, LOWER[0], GATE_LINE + 0.19)
    for y, x0 in ((UPPER[0], up["avdd"]), (LOWER[0], low["avdd"])):
        track(cell, y, x0, x_avdd + 0.3)
        d.via_stack(cell, x_avdd, y, "met2", "met3")

    # GATE_LOW out at the right edge, for the phase row's driver enable
    track(cell, UPPER[3], up["low_end"] - 0.2, x_edge)
    d.label(cell, "met2", "GATE_LOW", x_edge - 0.2, UPPER[3])

    # CHG and HOLD between the track rows
    wire3(cell, up["chg_stack"], LOWER[2], UPPER[1])
    d.via_stack(cell, up["chg_stack"], LOWER[2], "met2", "met3")
    track(cell, LOWER[2], up["chg_stack"] - 0.14, low["chg_end"])
    hold_x = low["hold_x"]
    d.via_stack(cell, hold_x, LOWER[3], "met2", "met3")
    wire3(cell, hold_x, LOWER[3], UPPER[2])
    d.via_stack(cell, hold_x, UPPER[2], "met2", "met4")

    # C3, BOOT to its top plate, BASE from its bottom plate
    cboost = lib.new_cell("lsar_switch_cboost")
    d.mim(cboost, 17, 17, 0, 0)
    cell.add(gdstk.Reference(cboost, (BOOST_CAP[0] + 17, BOOST_CAP[1]), rotation=math.pi / 2))
    plate_top = BOOST_CAP[1] + 17 - d.CAPM_M4
    boot_tap = low["boot_tap"]
    x_boot = centre(boot_tap)
    y_boot = BOOST_CAP[1] + 17 + 1.9
    d.rect(cell, "met1", boot_tap[0], y_boot - 0.15, boot_tap[2], boot_tap[3])
    d.via_stack(cell, x_boot, y_boot, "met1", "met4")
    d.rect(cell, "met4", x_boot - 0.21, plate_top - 0.3, x_boot + 0.21, y_boot)
    x_base = X_LEFT + 1.4
    wire3(cell, x_base, BOOST_CAP[1] + 17 + 0.6, UPPER[3])
    d.via_stack(cell, x_base, LOWER[1], "met2", "met3")
    d.via_stack(cell, x_base, UPPER[3], "met2", "met3")

    # xholdc in the corner that the short rows leave, HOLD on met4 up the left
    hold_cap = d.mim(cell, 4, 4, *HOLD_CAP)
    d.rect(cell, "met4", hold_x - 0.2, UPPER[2], hold_x + 0.2, hold_cap.top[1])
    d.rect(cell, "met4", hold_x - 0.2, hold_cap.top[1], hold_cap.top[0] + 0.1, hold_cap.top[3])
    tab = hold_cap.bottom
    # The stack lands on a tap strip 15 nm below its middle, so that its met1 pad clears the VIN bus above.
    d.via_stack(cell, centre(tab), SWITCH_Y + 4 * ROW_PITCH + TAP_Y + d.TAP_WIDTH / 2 - 0.015, "met1", "met3")

    # Flatten C3 in, so that the GDS holds one cell.
    cell.flatten()
    lib.remove(cboost)
    return cell


def build(path):
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    switch_cell(lib)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(path)


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/gds/lsar_switch.gds")
