import sys
from collections import namedtuple
from pathlib import Path

import gdstk

import devices as d
from phase import INPUT_AT, LENGTH, PAD, WIRE, Row, nand2, split, strips

# DEVICES
# Every device of analog/lsar_comp.spice by its instance name: w and l in um, and the gate net.
# The drawing takes sizes and gates from here alone, and LVS holds the two files together. A latch
# core device must stay within one finger (FINGER), and a new gate net needs a channel track.
DEVICES = {
    # tail and input pair
    "xtail": (0.5, 2, "CKC"),
    "xinp": (24, 1, "INP"), "xinn": (24, 1, "INN"),
    # latch and losing drain bleed
    "xnlp": (2, 0.5, "ln"), "xnln": (2, 0.5, "lp"),
    "xplp": (2, 0.5, "ln"), "xpln": (2, 0.5, "lp"),
    "xbfp": (0.42, 0.5, "lnb"), "xbfn": (0.42, 0.5, "lpb"),
    # reset
    "xrlp": (0.42, 0.35, "CKC"), "xrln": (0.42, 0.35, "CKC"),
    "xreq": (2, 0.35, "ckb"),
    "xrfp": (1.2, 0.35, "rst"), "xrfn": (1.2, 0.35, "rst"),
    "xcfp": (1.2, 0.35, "CKC"), "xcfn": (1.2, 0.35, "CKC"),
    # drain reset release
    "xdp1": (1.68, 0.35, "CKC"), "xdn1": (0.84, 0.35, "CKC"),
    "xdp2": (0.42, 1, "ckb"), "xdn2": (0.42, 1, "ckb"),
    "xgp1": (0.84, 0.35, "CKC"), "xgp2": (0.84, 0.35, "dly"),
    "xgn1": (0.84, 0.35, "dly"), "xgn2": (0.84, 0.35, "CKC"),
    "xgp3": (0.84, 0.35, "rstb"), "xgn3": (0.84, 0.35, "rstb"),
    # isolation buffers
    "xbp1": (1.68, 0.35, "lp"), "xbn1": (0.42, 0.35, "lp"),
    "xbp2": (0.84, 0.35, "lpb"), "xbn2": (0.42, 0.35, "lpb"),
    "xbp3": (1.68, 0.35, "ln"), "xbn3": (0.42, 0.35, "ln"),
    "xbp4": (0.84, 0.35, "lnb"), "xbn4": (0.42, 0.35, "lnb"),
    # set-reset latch
    "xsp1": (1, 0.35, "lpd"), "xsp2": (1, 0.35, "OUTN"), "xsp3": (1, 0.35, "lpd"), "xsp4": (1, 0.35, "OUTN"),
    "xsn1": (1, 0.35, "lnd"), "xsn2": (1, 0.35, "OUTP"), "xsn3": (1, 0.35, "lnd"), "xsn4": (1, 0.35, "OUTP"),
}

# MAIN ROW
# As in the phase row, from the bottom: VSS rail on the substrate tap, nfets with their tops aligned,
# a channel of met1 tracks, pfets with their bottoms aligned, AVDD rail on the well tap.
FINGER = 2.0
VSS_RAIL = (0.0, 0.6)
SUBSTRATE_TAP = (0.125, 0.415)
N_TOP = 2.8
TRACK_BOTTOM = 3.45
TRACK_PITCH = 0.4
GAP = 0.6                   # between gates
EDGE = 1.8                  # row end to the first gate, room for the VSS drop

# Channel track of every net that joins more than one vertical. A net whose nfet vertical sits under
# another net's pfet vertical must lie at least two tracks lower. lp and ln lie between the split nets of
# the two sides, and the clock nets sit at the far side of the channel from them.
TRACKS = {
    "fp": 0, "fn": 0, "dly": 0,
    "lnb": 1, "lpb": 1, "rstb": 1,
    "lp": 2,
    "lnd": 3, "lpd": 3,
    "ln": 4,
    "OUTN": 5, "ckb": 6, "OUTP": 7,
    "rst": 8, "CKC": 9,
}
TRACK_COUNT = max(TRACKS.values()) + 1
P_BOTTOM = round(TRACK_BOTTOM + (TRACK_COUNT - 1) * TRACK_PITCH + WIRE + 0.65, 3)
P_TOP = P_BOTTOM + FINGER
AVDD_RAIL = (P_TOP + 0.2, P_TOP + 0.8)
WELL_TAP = (P_TOP + 0.385, P_TOP + 0.675)
NWELL = (P_BOTTOM - 0.665, P_TOP + 0.855)

# LATCH CORE
# Right and left device of each pair, from the axis outward, with the nets of the right one's strips from
# the axis outward. The left one's strips are their mirror with the two sides' nets exchanged, and xreq
# sits on the axis.
AXIS = ("xreq", ("lp", "ln"))
CORE = {
    "n": [("xnln", "xnlp", ("ln", "fn")),
          ("xbfn", "xbfp", ("fn", "tail"))],
    "p": [("xpln", "xplp", ("AVDD", "ln")),
          ("xrln", "xrlp", ("ln", "AVDD")),
          ("xrfn", "xrfp", ("AVDD", "fn")),
          ("xcfn", "xcfp", ("fn", "AVDD"))],
}
OTHER_SIDE = {"lp": "ln", "fp": "fn", "lpb": "lnb", "lpd": "lnd", "sp": "sn", "OUTP": "OUTN", "INP": "INN"}
OTHER_SIDE.update({b: a for a, b in OTHER_SIDE.items()})
BRIDGE = 0.6                # between strips of one net, joined in met1 with a vertical at the middle
APART = 0.4                 # between strips that both go to the rail

# GATES
# An inverter names its nfet and pfet; a NAND names the nfet and pfet of the column at its output, then
# those of the column at the rail.
Inverter = namedtuple("Inverter", "nfet pfet y")
Nand = namedtuple("Nand", "nfet pfet nfet_rail pfet_rail y mid")

# Buffers and set-reset latch of each side, from the core outward.
SIDES = {
    "right": [Inverter("xbn1", "xbp1", "lpb"), Inverter("xbn2", "xbp2", "lpd"),
              Nand("xsp3", "xsp1", "xsp4", "xsp2", "OUTP", "sp")],
    "left": [Inverter("xbn3", "xbp3", "lnb"), Inverter("xbn4", "xbp4", "lnd"),
             Nand("xsn3", "xsn1", "xsn4", "xsn2", "OUTN", "sn")],
}

# Clock chain, left of the left buffers, from the outer end inward.
CLOCK = [
    Inverter("xdn1", "xdp1", "ckb"),
    Inverter("xdn2", "xdp2", "dly"),
    Nand("xgn1", "xgp2", "xgn2", "xgp1", "rstb", "gs"),
    Inverter("xgn3", "xgp3", "rst"),
]

# Ports on met2 at the lower edge, each at a pin of the gate that drives the given net.
BOTTOM_PORTS = {"CKC": ("ckb", "a"), "OUTP": ("OUTP", "y"), "OUTN": ("OUTN", "y")}

# MIM ROW
# Every bottom plate is on VSS, so one met3 plane covers the row, as in the phase row.
CAPS = {"dly": 5, "rstb": 2, "rst": 2, "sn": 3, "OUTN": 2, "sp": 3, "OUTP": 2}
CAP_BOTTOM = round(NWELL[1] + 0.5, 3)
CAP_SPACE = 1.2            # capm to capm with the plates abutted
CAP_INSET = 0.4            # a met4 drop stays this far inside its capm
FIRST_NODE = 1.0           # a loaded node from the near end of its capm
LANDING = CAP_BOTTOM - 1.34
PLANE_BOTTOM = CAP_BOTTOM - 0.7
RISER = 0.4
VSS_DROP = (0.3, 1.1)

# INPUT PAIR
# Below the main row: ten fingers in one diffusion, a dummy at each end and the pair as A A B B B B A A,
# so that both devices share one centroid. Tail strips are joined above the diffusion, fp and fn on met2
# across it, and the gates below it. The dummies' gates are on their outer strips, so they drop out of LVS.
PATTERN = "DAABBBBAAD"
DEVICE_OF = {"A": "xinp", "B": "xinn"}
STRIP_NETS = ["tail", "tail", "fp", "tail", "fn", "tail", "fn", "tail", "fp", "tail", "tail"]
PAIR_TOP = -2.3
TAIL_BUS = (-2.0, -1.7)
TAIL_BOTTOM = -1.2           # the tail device's diffusion
FP_Y, FN_Y = -3.4, -4.4      # met2 buses across the pair
INP_Y = -9.3                 # met2 track joining the A gates
BOTTOM = -10.4               # bottom rail and the cell's lower edge
SIDE_TAP = 0.4               # pair diffusion to the side taps


def centre(box):
    return (box[0] + box[2]) / 2


def middle(box):
    return (box[1] + box[3]) / 2


class CompRow(Row):
    """The phase row's gates on this row's heights; only nets with a MIM get a riser."""

    def nmos(self, x, w, l=0.35):
        finger, fingers = split(w)
        return d.mos(self.cell, "nfet_01v8", finger, l, fingers, x, N_TOP - finger, gate_side="top")

    def pmos(self, x, w, l=0.35):
        finger, fingers = split(w)
        return d.mos(self.cell, "pfet_01v8", finger, l, fingers, x, P_BOTTOM, well=False, gate_side="bottom")

    def to_rail(self, strip):
        if strip[1] > TRACK_BOTTOM:
            self.rect("met1", strip[0], strip[1], strip[2], AVDD_RAIL[0] + 0.1)
        else:
            self.rect("met1", strip[0], VSS_RAIL[1] - 0.1, strip[2], strip[3])

    def riser(self, net, x, y):
        if net in CAPS:
            super().riser(net, x, y)


# GATE DRAWING

def inverter(row, x, gate, loads=()):
    """As the phase row's inverter, but each device with its own size and gate net."""
    (wn, length_n, gate_n), (wp, length_p, gate_p) = DEVICES[gate.nfet], DEVICES[gate.pfet]
    n, p = row.nmos(x, wn, length_n), row.pmos(x, wp, length_p)
    n_strips, p_strips = strips(n), strips(p)
    for strip in n_strips[0::2] + p_strips[0::2]:
        row.to_rail(strip)
    x_out, _ = row.drains(gate.y, n, n_strips[1::2])
    _, y_p = row.drains(gate.y, p, p_strips[1::2])
    x_in = x + INPUT_AT
    row.gate(gate_n, n, x_in)
    row.gate(gate_p, p, x_in)
    anchors = row.output(gate.y, x_out, y_p, loads, {})
    return max(n.diff[2], p.diff[2]), {"a": x_in, "y": x_out}, anchors


def nand(row, x, gate, loads=()):
    """The phase row's NAND, whose two columns share one nfet and one pfet size at its length."""
    (wn, _, a), (wp, _, a_p) = DEVICES[gate.nfet], DEVICES[gate.pfet]
    (wn_rail, _, b), (wp_rail, _, b_p) = DEVICES[gate.nfet_rail], DEVICES[gate.pfet_rail]
    lengths = {DEVICES[name][1] for name in (gate.nfet, gate.pfet, gate.nfet_rail, gate.pfet_rail)}
    if (a, b) != (a_p, b_p) or (wn, wp) != (wn_rail, wp_rail) or lengths != {LENGTH}:
        raise SystemExit(f"NAND {gate.y}: each column needs one gate net, both columns the same widths and l {LENGTH}")
    return nand2(row, x, a, b, gate.y, gate.mid, wn, wp, loads)


def draw_gate(row, x, gate, loads=()):
    return (inverter if isinstance(gate, Inverter) else nand)(row, x, gate, loads)


# PLACEMENT

def core(row):
    """The latch, its reset devices and the bleeds, mirrored about x = 0. Returns where tail, fp and fn drop to the pair."""
    drops, placed = [], []
    for polarity, pairs in CORE.items():
        draw = row.nmos if polarity == "n" else row.pmos
        if polarity == "n":
            name, nets = AXIS
            w, l, gate = DEVICES[name]
            mos = draw(d.snap(-d.mos_length(l, 1) / 2), w, l)
            placed.append((polarity, mos, nets[0], nets[1], gate))
            edge, previous = mos.diff[2], nets[1]
        else:
            # The first pfet is centred over the nfet with the same gate, so that both share one vertical.
            w, l, gate = DEVICES[pairs[0][0]]
            below = next(mos for polarity, mos, _, _, other in placed if other == gate and mos.diff[0] > 0)
            edge, previous = d.snap(centre(below.diff) - d.mos_length(l, 1) / 2 - APART), "AVDD"
        for right_name, left_name, (inner, outer) in pairs:
            (w, l, gate), (w_left, l_left, gate_left) = DEVICES[right_name], DEVICES[left_name]
            if max(w, w_left) > FINGER or l != l_left:
                raise SystemExit(f"{right_name} and {left_name}: one finger each, of one length")
            left = d.snap(edge + (BRIDGE if inner == previous not in ("AVDD", "VSS") else APART))
            length = d.mos_length(l, 1)
            placed.append((polarity, draw(left, w, l), inner, outer, gate))
            mirror = [OTHER_SIDE.get(net, net) for net in (outer, inner)]
            placed.append((polarity, draw(d.snap(-left - length), w_left, l), *mirror, gate_left))
            edge, previous = left + length, outer

    # strips to the rails or down to the tail bus, gates up from their middle
    for polarity, mos, left, right, gate in placed:
        for strip, net in zip(strips(mos), (left, right)):
            if net in ("AVDD", "VSS"):
                row.to_rail(strip)
            elif net == "tail":
                stack = d.via_stack(row.cell, centre(strip), middle(mos.diff), "met1", "met3")
                drops.append(("tail", centre(strip), stack["met3"]))
        row.stub(gate, centre(mos.diff), middle(mos.gate))

    # neighbours' strips of one net are bridged in met1, with the net's vertical in the middle
    for polarity in CORE:
        ordered = sorted((entry for entry in placed if entry[0] == polarity), key=lambda entry: entry[1].diff[0])
        for (_, first, _, net, _), (_, second, other, _, _) in zip(ordered, ordered[1:]):
            if net != other or net in ("AVDD", "VSS"):
                continue
            narrow = min(first.diff, second.diff, key=lambda box: box[3] - box[1])
            link = row.bridge(strips(first)[-1], strips(second)[0], middle(narrow))
            x = d.snap(centre((strips(first)[-1][2], 0, strips(second)[0][0], 0)))
            row.stub(net, x, middle(link))
            if net in ("fp", "fn") and polarity == "n":
                stack = d.via_stack(row.cell, x, middle(link), "met1", "met3")
                drops.append((net, x, stack["met3"]))
    return drops, max(entry[1].diff[2] for entry in placed)


def trial(gate):
    """A gate drawn once at x = 0 in a scratch cell: its width and the x of each node with a MIM."""
    right, _, anchors = draw_gate(CompRow(gdstk.Cell("trial")), 0.0, gate, loads=CAPS)
    return right, anchors


def gates(row, core_right):
    """Buffers and set-reset latch on both sides of the core, then the clock chain at the left.

    A clock gate moves left until its loaded node sits FIRST_NODE inside the right end of its MIM, which
    lies left of every MIM placed so far."""
    pins, x_right, x_left = {}, core_right, -core_right
    for right, left in zip(SIDES["right"], SIDES["left"]):
        x = d.snap(x_right + GAP)
        x_right, pins[right.y], _ = draw_gate(row, x, right, loads=CAPS)
        width, _ = trial(left)
        x_left = d.snap(-x - width)
        _, pins[left.y], _ = draw_gate(row, x_left, left, loads=CAPS)
    frontier = min(x0 for _, x0, _, _ in cap_places(row.risers)) - CAP_SPACE
    for gate in reversed(CLOCK):
        width, anchors = trial(gate)
        x = x_left - GAP - width
        for net, anchor in anchors.items():
            if net in CAPS:
                x = min(x, frontier - FIRST_NODE - anchor)
                frontier = x + anchor + FIRST_NODE - CAPS[net] - CAP_SPACE
        x = d.snap(x)
        _, pins[gate.y], _ = draw_gate(row, x, gate, loads=CAPS)
        x_left = x
    return pins, x_left, x_right


def cap_places(risers):
    """(net, x0, side, drop) of every MIM. Left of the axis they are placed from the axis outward and
    right of it likewise, each over its riser where the last one leaves room, else beside it."""
    places = []
    for side in (-1, 1):
        frontier = None
        for net, x, _ in sorted((r for r in risers if r[1] * side > 0), key=lambda r: r[1] * side):
            size = CAPS[net]
            if side > 0:
                x0 = x - FIRST_NODE if frontier is None else max(frontier, x - FIRST_NODE)
                frontier = x0 + size + CAP_SPACE
            else:
                x1 = x + FIRST_NODE if frontier is None else min(frontier, x + FIRST_NODE)
                x0 = x1 - size
                frontier = x0 - CAP_SPACE
            x0 = d.snap(x0)
            places.append((net, x0, size, min(max(x, x0 + CAP_INSET), x0 + size - CAP_INSET)))
    return places


# WIRING

def channel(row, landings):
    """met2 verticals from every stub to its net's track, and a met1 track for every net that needs one.

    landings are (net, x) where a met3 drop meets the net's track."""
    groups = {}
    for net, x, y in row.stubs:
        groups.setdefault(net, {}).setdefault(x, []).append(y)
    for net, x in landings:
        groups.setdefault(net, {}).setdefault(x, [])
    spans, verticals = {}, []
    for net, columns in groups.items():
        track = TRACKS.get(net)
        if track is None and len(columns) > 1:
            raise SystemExit(f"net {net} has {len(columns)} verticals and no track")
        y_track = TRACK_BOTTOM + WIRE / 2 + (track or 0) * TRACK_PITCH
        for x, ys in columns.items():
            if not ys:
                # The track itself encloses the via1; a met1 pad stretched for area would crowd the next track.
                row.rect("via", x - 0.075, y_track - 0.075, x + 0.075, y_track + 0.075)
                d.via_stack(row.cell, x, y_track, "met2", "met3")
                continue
            low, high = min(ys), max(ys)
            if track is not None:
                low, high = min(low, y_track - PAD), max(high, y_track + PAD)
                row.rect("via", x - 0.075, y_track - 0.075, x + 0.075, y_track + 0.075)
            if low < high:
                row.rect("met2", x - WIRE / 2, low, x + WIRE / 2, high)
                verticals.append((net, x, low, high))
        if track is not None:
            xs = sorted(columns)
            spans[net] = (track, xs[0] - PAD, xs[-1] + PAD)
            row.rect("met1", xs[0] - PAD, y_track - WIRE / 2, xs[-1] + PAD, y_track + WIRE / 2)

    # checks: no two tracks share a place, no two verticals of different nets come close
    for net, (track, left, right) in spans.items():
        for other, (other_track, other_left, other_right) in spans.items():
            if other != net and other_track == track and left < other_right + 0.14 and other_left < right + 0.14:
                raise SystemExit(f"tracks of {net} and {other} overlap on track {track}")
    meets = [f"{net} at {x:.3f} and {other} at {x_other:.3f}"
             for index, (net, x, low, high) in enumerate(verticals) for other, x_other, other_low, other_high in verticals[index + 1:]
             if other != net and abs(x - x_other) < WIRE + 0.14 and low < other_high + 0.14 and other_low < high + 0.14]
    if meets:
        raise SystemExit("verticals meet: " + ", ".join(meets))
    return spans


def connect_caps(row):
    """A riser to the landing, met4 across to its MIM where the MIM sits to one side, and up to the top plate."""
    risers = {net: (x, y) for net, x, y in row.risers}
    runs, places = {}, cap_places(row.risers)
    for net, x0, size, drop in places:
        mim = d.mim(row.cell, size, size, x0, CAP_BOTTOM)
        x, y = risers[net]
        row.rect("met3", x - RISER / 2, y, x + RISER / 2, LANDING)
        row.rect("via3", x - 0.1, LANDING - 0.29, x + 0.1, LANDING - 0.09)
        row.rect("met4", min(x, drop) - RISER / 2, LANDING - 0.355, max(x, drop) + RISER / 2, LANDING - 0.025)
        row.rect("met4", drop - RISER / 2, LANDING - 0.355, drop + RISER / 2, mim.top[1] + 0.5)
        runs[net] = (min(x, drop), max(x, drop))
    for net, (low, high) in runs.items():
        for other, (other_low, other_high) in runs.items():
            if other != net and low - 0.7 < other_high and other_low < high + 0.7:
                raise SystemExit(f"met4 run of {net} passes that of {other}")
    left = min(x0 for _, x0, _, _ in places) - d.CAPM_M3
    right = max(x0 + size for _, x0, size, _ in places) + d.CAPM_M3 + d.MIM_TAB
    return left, right, d.snap(CAP_BOTTOM + max(CAPS.values()) + d.CAPM_M3)


def finger_row(cell, kind, w, l, fingers, x, y, groups):
    """Fingers on one diffusion with shared strips, each gate contacted on its own below the diffusion.

    The diffusion's lower left corner is at (x, y). groups lists the fingers (0 at the left) whose poly contacts
    share one li and met1 bar, so that neighbouring fingers can belong to different devices. Returns the met1
    strips from the left, the met1 bar of each group, the diffusion and the extent of its implant and poly."""
    polarity, thick = d.KINDS[kind]
    if thick or sorted(f for group in groups for f in group) != list(range(fingers)):
        raise ValueError("finger_row draws thin devices, and every finger in exactly one group")
    pitch = d.finger_pitch(l)
    diff = d.rect(cell, "diff", x, y, x + d.mos_length(l, fingers), y + w)

    # source and drain strips
    strips = []
    for strip in range(fingers + 1):
        left = x + d.DIFF_END - d.GATE_LICON - d.LICON + strip * pitch
        contacts = d._licons(cell, left, left + d.LICON, diff[1], diff[3], d.DIFF_LICON)
        d._li_strip(cell, contacts)
        strips.append(d._mcon_strip(cell, contacts))

    # fingers, each down to its own contact
    licon_top = diff[1] - d.PC_DIFF
    centres = []
    for finger in range(fingers):
        left = x + d.DIFF_END + finger * pitch
        d.rect(cell, "poly", left, licon_top - d.LICON - d.POLY_LICON, left + l, diff[3] + d.POLY_END)
        centres.append(left + l / 2)
        d.rect(cell, "licon", centres[-1] - d.LICON / 2, licon_top - d.LICON, centres[-1] + d.LICON / 2, licon_top)
    d.rect(cell, "npc", centres[0] - d.LICON / 2 - d.NPC_LICON, licon_top - d.LICON - d.NPC_LICON,
           centres[-1] + d.LICON / 2 + d.NPC_LICON, licon_top + d.NPC_LICON)

    # one li and met1 bar for each group
    bars = []
    for group in groups:
        low, high = centres[min(group)], centres[max(group)]
        contacts = (low - d.LICON / 2, licon_top - d.LICON, high + d.LICON / 2, licon_top)
        d._li_strip(cell, contacts, vertical=False)
        bars.append(d._mcon_strip(cell, contacts, vertical=False))

    box = d.union(d.grow(diff, d.IMPLANT), (diff[0], licon_top - d.LICON - d.POLY_LICON, diff[2], diff[3] + d.POLY_END))
    d.rect(cell, "nsdm" if polarity == "n" else "psdm", *d.grow(diff, d.IMPLANT))
    return strips, bars, diff, box


def pair(cell):
    """The input pair, its dummies, taps and tail device below the main row."""
    (w, l, inp_net), (w_other, l_other, inn_net) = DEVICES["xinp"], DEVICES["xinn"]
    if (w, l, inp_net, inn_net) != (w_other, l_other, "INP", "INN") or PATTERN.count("A") != PATTERN.count("B"):
        raise SystemExit("the input pair is drawn as two equal devices on INP and INN")
    finger = d.snap(w / PATTERN.count("A"))
    length = d.mos_length(l, len(PATTERN))
    x0 = d.snap(-length / 2)
    groups, gates_of = [], []
    for index, kind in enumerate(PATTERN):
        if index and PATTERN[index - 1] == kind:
            groups[-1].append(index)
        else:
            groups.append([index])
            gates_of.append(DEVICES[DEVICE_OF[kind]][2] if kind in DEVICE_OF else "tail")
    pair_strips, bars, diff, box = finger_row(cell, "nfet_01v8", finger, l, len(PATTERN), x0, PAIR_TOP - finger, groups)

    # strips: tail up to its bus, fp and fn on their met2 buses
    buses = {"fp": [], "fn": []}
    for strip, net in zip(pair_strips, STRIP_NETS):
        if net == "tail":
            d.rect(cell, "met1", strip[0], strip[1], strip[2], TAIL_BUS[1])
        else:
            y = FP_Y if net == "fp" else FN_Y
            d.via_stack(cell, centre(strip), y, "met1", "met2")
            buses[net].append(centre(strip))
    tail_bus = d.rect(cell, "met1", pair_strips[0][0], TAIL_BUS[0], pair_strips[-1][2], TAIL_BUS[1])

    # gates: the A bars joined by a met2 track below, the B bar is INN, dummies to their outer tail strips
    inp = []
    for bar, net in zip(bars, gates_of):
        if net == "INP":
            x = centre(bar)
            d.via_stack(cell, x, middle(bar), "met1", "met2")
            d.rect(cell, "met2", x - WIRE / 2, INP_Y - WIRE / 2, x + WIRE / 2, middle(bar))
            inp.append(x)
        elif net == "tail":
            outer = pair_strips[0] if centre(bar) < 0 else pair_strips[-1]
            d.rect(cell, "met1", min(outer[0], bar[0]), bar[1], max(outer[2], bar[2]), bar[3])
            d.rect(cell, "met1", outer[0], bar[1], outer[2], outer[3])
    d.rect(cell, "met2", inp[0] - WIRE / 2, INP_Y - WIRE / 2, inp[-1] + WIRE / 2, INP_Y + WIRE / 2)
    d.rect(cell, "met2", inp[0] - WIRE / 2, BOTTOM, inp[0] + WIRE / 2, INP_Y)
    d.label(cell, "met2", "INP", inp[0], BOTTOM + 0.15)
    inn = bars[gates_of.index("INN")]
    stack = d.via_stack(cell, centre(inn), middle(inn), "met1", "met3")
    d.rect(cell, "met3", centre(inn) - 0.15, BOTTOM, centre(inn) + 0.15, stack["met3"][3])
    d.label(cell, "met3", "INN", centre(inn), BOTTOM + 0.15)

    # tail device on the axis, gate strap up towards the main row
    w, l, _ = DEVICES["xtail"]
    tail = d.mos(cell, "nfet_01v8", w, l, 1, d.snap(-d.mos_length(l, 1) / 2), TAIL_BOTTOM)
    drain, source = strips(tail)
    d.rect(cell, "met1", drain[0], TAIL_BUS[0], drain[2], drain[3])
    d.via_stack(cell, centre(source), middle(tail.diff), "met1", "met2")
    d.rect(cell, "met2", centre(source) - WIRE / 2, middle(tail.diff), centre(source) + WIRE / 2, sum(VSS_RAIL) / 2)
    d.via_stack(cell, centre(source), sum(VSS_RAIL) / 2, "met1", "met2")
    gate = d.via_stack(cell, 0.0, middle(tail.gate), "met1", "met3")

    # bottom rail and taps
    rail = d.rect(cell, "met1", x0 - SIDE_TAP - d.TAP_WIDTH - 0.3, BOTTOM, -x0 + SIDE_TAP + d.TAP_WIDTH + 0.3, BOTTOM + 0.6)
    d.substrate_tap(cell, rail[0] + 0.3, BOTTOM + 0.125, rail[2] - 0.3, BOTTOM + 0.415)
    for side in (-1, 1):
        x = side * (-x0 + SIDE_TAP + d.TAP_WIDTH / 2)
        strip = d.substrate_tap(cell, x - d.TAP_WIDTH / 2, BOTTOM + 1.0, x + d.TAP_WIDTH / 2, -1.0)
        d.rect(cell, "met1", strip[0], BOTTOM + 0.3, strip[2], 0.3)
        d.rect(cell, "psdm", x - d.TAP_WIDTH / 2 - d.IMPLANT, BOTTOM, x + d.TAP_WIDTH / 2 + d.IMPLANT, 0.54)
    return {"fp": (FP_Y, buses["fp"]), "fn": (FN_Y, buses["fn"]), "tail_bus": tail_bus, "gate": gate, "diff": diff}


def comp_cell(lib):
    cell = lib.new_cell("lsar_comp")
    row = CompRow(cell)
    drops, core_right = core(row)
    pins, left, right = gates(row, core_right)
    cap_left, cap_right, height = connect_caps(row)
    left, right = d.snap(min(left - EDGE, cap_left - VSS_DROP[1] - 0.3)), d.snap(max(right + EDGE, cap_right + VSS_DROP[1] + 0.3))
    at = pair(cell)

    # fp, fn and tail down to the pair on met3, CKC down to the tail gate
    for net, x, pad in drops:
        if net == "tail":
            y = middle(at["tail_bus"])
            d.via_stack(cell, x, y, "met1", "met3")
        else:
            y, xs = at[net]
            d.rect(cell, "met2", min(xs + [x]) - WIRE / 2, y - PAD, max(xs + [x]) + WIRE / 2, y + PAD)
            d.via_stack(cell, x, y, "met2", "met3")
        d.rect(cell, "met3", x - 0.15, y, x + 0.15, pad[3])
    ckc_y = TRACK_BOTTOM + WIRE / 2 + TRACKS["CKC"] * TRACK_PITCH
    d.rect(cell, "met3", -0.15, at["gate"]["met3"][1], 0.15, ckc_y)

    # ports at the lower edge
    for port, (output, role) in BOTTOM_PORTS.items():
        row.stubs.append((port, round(d.snap(pins[output][role]), 4), BOTTOM))
    channel(row, [("CKC", 0.0)])
    for port, (output, role) in BOTTOM_PORTS.items():
        d.label(cell, "met2", port, pins[output][role], BOTTOM + 0.15)

    # rails, taps and the well
    d.rect(cell, "met1", left, VSS_RAIL[0], right, VSS_RAIL[1])
    d.substrate_tap(cell, left + 0.3, SUBSTRATE_TAP[0], right - 0.3, SUBSTRATE_TAP[1])
    d.rect(cell, "met1", left, AVDD_RAIL[0], right, AVDD_RAIL[1])
    d.well_tap(cell, left + 0.3, WELL_TAP[0], right - 0.3, WELL_TAP[1], well=False)
    d.rect(cell, "nwell", left, NWELL[0], right, NWELL[1])
    d.rect(cell, "nsdm", left + 0.3, N_TOP - FINGER - d.IMPLANT, right - 0.3, N_TOP + d.IMPLANT)
    d.rect(cell, "psdm", left + 0.3, P_BOTTOM - d.IMPLANT, right - 0.3, P_TOP + d.IMPLANT)

    # MIM row, bottom plates to VSS at both ends
    d.rect(cell, "met3", left + VSS_DROP[0], PLANE_BOTTOM, right - VSS_DROP[0], height)
    for x0, x1 in ((left + VSS_DROP[0], left + VSS_DROP[1]), (right - VSS_DROP[1], right - VSS_DROP[0])):
        d.rect(cell, "met3", x0, sum(VSS_RAIL) / 2, x1, PLANE_BOTTOM + 0.5)
        d.via_stack(cell, (x0 + x1) / 2, sum(VSS_RAIL) / 2, "met1", "met3", columns=2)

    d.label(cell, "met1", "VSS", left + 0.2, sum(VSS_RAIL) / 2)
    d.label(cell, "met1", "AVDD", left + 0.2, sum(AVDD_RAIL) / 2)
    return cell


if __name__ == "__main__":
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/lsar_comp.gds")
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = comp_cell(lib)
    out.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(out)
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"lsar_comp {x1 - x0:.3f} x {y1 - y0:.3f} um")
