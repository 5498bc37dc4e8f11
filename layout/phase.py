import math
import sys
from pathlib import Path

import gdstk

import devices as d

# GATE ROW
# From the bottom: VSS rail on the substrate tap, nfets with their tops aligned, the channel of
# met1 tracks, pfets with their bottoms aligned, AVDD rail on the well tap.
LENGTH, SLOW_LENGTH = 0.35, 0.7
FINGER = 2.0                # widest finger in either row
GAP = 0.6                   # between gates
COLUMN_GAP = 0.5            # between the columns of one gate
INPUT_AT = 0.3              # input via, from the left end of the gate strap
PAD = 0.16                  # half a via1 pad along a wire
WIRE = 0.26                 # met2 verticals and met1 tracks

VSS_RAIL = (0.0, 0.6)
SUBSTRATE_TAP = (0.125, 0.415)
N_TOP = 2.8
TRACK_BOTTOM = 3.45
TRACK_PITCH = 0.4
TRACK_COUNT = 3
P_BOTTOM = round(TRACK_BOTTOM + (TRACK_COUNT - 1) * TRACK_PITCH + WIRE + 0.65, 3)
P_TOP = P_BOTTOM + FINGER
AVDD_RAIL = (P_TOP + 0.2, P_TOP + 0.8)
WELL_TAP = (P_TOP + 0.385, P_TOP + 0.675)
NWELL = (P_BOTTOM - 0.665, P_TOP + 0.855)
X_START = 1.8               # first gate, right of the VSS drop
FIRST_NODE = 1.0            # a gate's first loaded node, from the left edge of its first capm

# MIM ROW
# Every bottom plate is on VSS, so one met3 plane covers the whole row. Magic flags met3 of its
# own net across a gap from a capm (capm.11), and KLayout flags plate spacing not under met3
# (capm.2b). Risers stop 1.34 below the capm, and met4 comes down from the top plate to meet them.
CAP_BOTTOM = round(NWELL[1] + 0.5, 3)
CAP_SPACE = 1.2             # capm to capm with the plates abutted
CAP_INSET = 0.4             # a met4 drop stays this far inside its capm
LINE_CLEAR = 0.7            # capm to a met2 line through the row (KLayout capm.11)
LANDING = CAP_BOTTOM - 1.34
PLANE_BOTTOM = CAP_BOTTOM - 0.7
RISER = 0.4
VSS_DROP = (0.3, 1.1)       # met3 from the plane to the VSS rail, at both ends

# NETS
# Channel track of every net that joins more than one vertical.
TRACKS = {
    "cmp_en_b": 0, "PD_A": 0, "pd_b": 0, "track_b": 0, "xgap1.mid": 0, "late1_b": 0, "PHD": 0,
    "ckc_n": 1, "ckc_b": 1, "spl_q": 1, "SPL": 1, "pht_n": 1, "pht_p": 1, "PHT": 1,
    "xgap2.mid": 1, "late2_b": 1, "phd_p": 1,
    "xsplgap.mid": 1, "spl_late_n": 1, "xsplgap2.mid": 1, "spl_later_n": 1, "xsplgap3.mid": 1, "spl_last_n": 1,
    "spl_n": 2, "spl_p": 1, "phs_n": 2, "phs_p": 2, "PHS": 2,
}

BOTTOM_PORTS = {"CMP_EN_A": ("xcmpenb", "a"), "CLK_A": ("xckc", "a"), "CKC": ("xckcd", "y"),
                "SPLIT_A": ("xspl", "b"), "SPL": ("xspld", "y"), "SPL_B": ("xsplb", "y"),
                "PD_A": ("xpdb", "a"), "SAMPLE_A": ("xtrack", "a"), "PHT": ("xphtd", "y"),
                "PHT_B": ("xphtb", "y"), "PHD": ("xphdd", "y"), "PHD_B": ("xphdb", "y")}
TOP_PORTS = {"PHS": ("xphsd", "y"), "PHS_B": ("xphsb", "y"), "GATE_LOW": ("xphdp", "b")}


def centre(box):
    return (box[0] + box[2]) / 2


def middle(box):
    return (box[1] + box[3]) / 2


def strips(mos):
    """Source and drain strips from the left, alternating as the fingers do."""
    ordered = []
    for index in range(len(mos.sources) + len(mos.drains)):
        ordered.append(mos.sources[index // 2] if index % 2 == 0 else mos.drains[index // 2])
    return ordered


def split(w):
    fingers = math.ceil(w / FINGER - 1e-9)
    return d.snap(w / fingers), fingers


class Row:
    def __init__(self, cell):
        self.cell = cell
        self.stubs = []         # (net, x, y): a point that a met2 vertical must reach
        self.risers = []        # (net, x, y): start of a met3 riser to a top plate
        self.lines = []         # x of met2 lines that cross the MIM row

    def rect(self, layer, *box):
        return d.rect(self.cell, layer, *box)

    def nmos(self, x, w, l=LENGTH):
        finger, fingers = split(w)
        return d.mos(self.cell, "nfet_01v8", finger, l, fingers, x, N_TOP - finger, gate_side="top")

    def pmos(self, x, w, l=LENGTH):
        finger, fingers = split(w)
        return d.mos(self.cell, "pfet_01v8", finger, l, fingers, x, P_BOTTOM, well=False, gate_side="bottom")

    def to_rail(self, strip):
        if strip[1] > TRACK_BOTTOM:
            self.rect("met1", strip[0], strip[1], strip[2], AVDD_RAIL[0] + 0.1)
        else:
            self.rect("met1", strip[0], VSS_RAIL[1] - 0.1, strip[2], strip[3])

    def stub(self, net, x, y):
        """A via1 at (x, y) whose met2 runs to the net's track."""
        d.via_stack(self.cell, x, y, "met1", "met2")
        self.stubs.append((net, round(d.snap(x), 4), y))

    def gate(self, net, mos, x):
        self.stub(net, x, middle(mos.gate))

    def gates(self, net, nmos, pmos, x):
        """One input on the nfet and the pfet of a column."""
        self.gate(net, nmos, x)
        self.gate(net, pmos, x)

    def output(self, net, x, y, loads, anchors):
        """A riser to the output's MIM, when the gate has one."""
        if net in loads:
            self.riser(net, x, y)
            anchors[net] = x
        return anchors

    def drains(self, net, mos, strips_of_net, y=None):
        """Vias on the given strips of one net, a met2 bus over them, and a stub at the first."""
        y = middle(mos.diff) if y is None else y
        xs = [centre(strip) for strip in strips_of_net]
        for x in xs[1:]:
            d.via_stack(self.cell, x, y, "met1", "met2")
        if len(xs) > 1:
            self.rect("met2", xs[0] - WIRE / 2, y - PAD, xs[-1] + WIRE / 2, y + PAD)
        self.stub(net, xs[0], y)
        return xs[0], y

    def bridge(self, left, right, y):
        return self.rect("met1", left[0], y - PAD, right[2], y + PAD)

    def riser(self, net, x, y):
        pads = d.via_stack(self.cell, x, y, "met1", "met3")
        self.risers.append((net, d.snap(x), pads["met3"][1]))


# GATES
# Each returns its extent, the x of its pins by role, and the x of every node with a MIM.

def inverter(row, x, a, y, wn=0.42, wp=0.84, l=LENGTH, loads=()):
    n, p = row.nmos(x, wn, l), row.pmos(x, wp, l)
    n_strips, p_strips = strips(n), strips(p)
    for strip in n_strips[0::2] + p_strips[0::2]:
        row.to_rail(strip)
    x_out, _ = row.drains(y, n, n_strips[1::2])
    _, y_p = row.drains(y, p, p_strips[1::2])
    x_in = x + INPUT_AT
    row.gates(a, n, p, x_in)
    anchors = row.output(y, x_out, y_p, loads, {})
    right = max(n.diff[2], p.diff[2])
    return right, {"a": x_in, "y": x_out}, anchors


def nand2(row, x, a, b, y, mid, wn=0.84, wp=0.84, loads=()):
    """Column b (xnb, xpb) on the left, a on the right; mid bridges xnb and xna."""
    nb, pb = row.nmos(x, wn), row.pmos(x, wp)
    x_a = max(nb.diff[2], pb.diff[2]) + COLUMN_GAP
    na, pa = row.nmos(x_a, wn), row.pmos(x_a, wp)
    nb_strips, na_strips, pb_strips, pa_strips = strips(nb), strips(na), strips(pb), strips(pa)
    fingers = len(nb_strips) - 1

    # mid strips: the right end of xnb and the even strips of xna
    nb_mid = [s for i, s in enumerate(nb_strips) if i % 2 == fingers % 2]
    nb_vss = [s for i, s in enumerate(nb_strips) if i % 2 != fingers % 2]
    na_mid = na_strips[0::2]
    for strip in nb_vss + pb_strips[0::2] + pa_strips[0::2]:
        row.to_rail(strip)
    y_mid = middle(na.diff)
    link = row.bridge(nb_strips[-1], na_strips[0], y_mid)
    x_mid = centre((nb_strips[-1][2], 0, na_strips[0][0], 0))
    if len(nb_mid) + len(na_mid) > 2:
        # outer mid strips of a two-finger stack, joined low so the output via stays clear
        y_bus = na.diff[1] + 0.4
        xs = [centre(s) for s in nb_mid + na_mid]
        for x_strip in xs:
            d.via_stack(row.cell, x_strip, y_bus, "met1", "met2")
        row.rect("met2", xs[0] - WIRE / 2, y_bus - PAD, xs[-1] + WIRE / 2, y_bus + PAD)
    row.riser(mid, x_mid, middle(link))

    y_out = na.diff[3] - 0.4 if fingers > 1 else None
    x_out, _ = row.drains(y, na, na_strips[1::2], y_out)
    _, y_p = row.drains(y, pa, pa_strips[1::2])
    row.drains(y, pb, pb_strips[1::2])
    row.gates(b, nb, pb, x + INPUT_AT)
    row.gates(a, na, pa, x_a + INPUT_AT)
    anchors = row.output(y, x_out, y_p, loads, {mid: x_mid})
    right = max(na.diff[2], pa.diff[2])
    return right, {"a": x_a + INPUT_AT, "b": x + INPUT_AT, "y": x_out}, anchors


def nor2(row, x, a, b, y, mid, wn=0.42, wp=1.0, loads=()):
    """Column a (supply end of the pfet stack) on the left; the nfet outputs meet in the middle."""
    na, pa = row.nmos(x, wn), row.pmos(x, wp)
    x_b = max(na.diff[2], pa.diff[2]) + COLUMN_GAP
    nb, pb = row.nmos(x_b, wn), row.pmos(x_b, wp)
    na_s, nb_s, pa_s, pb_s = strips(na), strips(nb), strips(pa), strips(pb)
    for strip in (na_s[0], nb_s[1], pa_s[0]):
        row.to_rail(strip)
    row.bridge(na_s[1], nb_s[0], middle(na.diff))
    link = row.bridge(pa_s[1], pb_s[0], middle(pa.diff))
    x_mid = centre((pa_s[1][2], 0, pb_s[0][0], 0))
    row.riser(mid, x_mid, middle(link))
    row.drains(y, na, [na_s[1]])
    x_out, y_p = row.drains(y, pb, [pb_s[1]])
    row.gates(a, na, pa, x + INPUT_AT)
    row.gates(b, nb, pb, x_b + INPUT_AT)
    anchors = row.output(y, x_out, y_p, loads, {mid: x_mid})
    right = max(nb.diff[2], pb.diff[2])
    return right, {"a": x + INPUT_AT, "b": x_b + INPUT_AT, "y": x_out}, anchors


def nor3(row, x, a, b, c, y, upper, lower, spread, wn=0.42, wp=1.26, loads=()):
    """Columns a, b, c spread so that the two pfet stack nodes run under their own MIMs."""
    columns = [x, x + spread[0], x + spread[1]]
    ns = [row.nmos(column, wn) for column in columns]
    ps = [row.pmos(column, wp) for column in columns]
    (na, nb, nc), (pa, pb, pc) = [[strips(m) for m in group] for group in (ns, ps)]
    for strip in (na[0], nb[1], nc[0], pa[0]):
        row.to_rail(strip)
    row.bridge(na[1], nb[0], middle(ns[0].diff))
    anchors = {}
    for net, left, right in ((upper, pa[1], pb[0]), (lower, pb[1], pc[0])):
        link = row.bridge(left, right, middle(ps[0].diff))
        anchors[net] = d.snap(centre(link))
        row.riser(net, anchors[net], middle(link))
    row.drains(y, ns[0], [na[1]])
    x_out, _ = row.drains(y, ns[2], [nc[1]])
    _, y_p = row.drains(y, ps[2], [pc[1]])
    for net, column, n, p in zip((a, b, c), columns, ns, ps):
        row.gates(net, n, p, column + INPUT_AT)
    row.output(y, x_out, y_p, loads, anchors)
    right = max(ns[2].diff[2], ps[2].diff[2])
    return right, {"a": x + INPUT_AT, "b": columns[1] + INPUT_AT, "c": columns[2] + INPUT_AT, "y": x_out}, anchors


def delay(row, x, a, y, mid, loads=()):
    """The long inverter and its MIM, then the restoring inverter."""
    right, slow, anchors = inverter(row, x, a, mid, wn=0.42, wp=1.0, l=SLOW_LENGTH, loads={mid})
    right, restore, _ = inverter(row, right + GAP, mid, y, wn=0.6, wp=1.2)
    return right, {"a": slow["a"], "y": restore["y"]}, anchors


# SCHEDULE
# Gates from the left, each with its MIMs (net, side), in the order they sit in the MIM row.
SCHEDULE = [
    ("xcmpenb", inverter, dict(a="CMP_EN_A", y="cmp_en_b"), []),
    ("xckc", nor3, dict(a="CLK_A", b="cmp_en_b", c="PD_A", y="ckc_n", upper="xckc.upper", lower="xckc.lower",
                        spread=(5.0, 12.5)), [("xckc.upper", 5), ("xckc.lower", 5), ("ckc_n", 3)]),
    ("xckcp", inverter, dict(a="ckc_n", y="ckc_b"), []),
    ("xckcd", inverter, dict(a="ckc_b", y="CKC", wn=0.84, wp=1.68), []),
    ("xspl", nor2, dict(a="PD_A", b="SPLIT_A", y="spl_n", mid="xspl.mid"), [("xspl.mid", 7), ("spl_n", 3)]),
    ("xsplgap", delay, dict(a="spl_n", y="spl_late_n", mid="xsplgap.mid"), [("xsplgap.mid", 7)]),
    ("xsplgap2", delay, dict(a="spl_late_n", y="spl_later_n", mid="xsplgap2.mid"), [("xsplgap2.mid", 7)]),
    ("xsplgap3", delay, dict(a="spl_later_n", y="spl_last_n", mid="xsplgap3.mid"), [("xsplgap3.mid", 7)]),
    ("xsplj", nand2, dict(a="spl_n", b="spl_last_n", y="spl_p", mid="xsplj.mid", wn=0.42, wp=0.42), [("xsplj.mid", 5)]),
    ("xsplq", inverter, dict(a="spl_p", y="spl_q", wn=1, wp=2), []),
    ("xspld", inverter, dict(a="spl_q", y="SPL", wn=0.7, wp=2), []),
    ("xsplb", inverter, dict(a="SPL", y="SPL_B"), []),
    ("xpdb", inverter, dict(a="PD_A", y="pd_b"), [("pd_b", 3)]),
    ("xtrack", nand2, dict(a="SAMPLE_A", b="pd_b", y="track_b", mid="xtrack.mid"), [("xtrack.mid", 5), ("track_b", 3)]),
    ("xpht", inverter, dict(a="track_b", y="pht_n", wn=0.84, wp=1.68), [("pht_n", 3)]),
    ("xphtp", inverter, dict(a="pht_n", y="pht_p"), []),
    ("xphtd", inverter, dict(a="pht_p", y="PHT", wn=1, wp=2), []),
    ("xphtb", inverter, dict(a="PHT", y="PHT_B", wn=1, wp=2), []),
    ("xgap1", delay, dict(a="track_b", y="late1_b", mid="xgap1.mid"), [("xgap1.mid", 7)]),
    ("xgap2", delay, dict(a="late1_b", y="late2_b", mid="xgap2.mid"), [("xgap2.mid", 7)]),
    ("xphs", nor2, dict(a="late1_b", b="late2_b", y="phs_n", mid="xphs.mid"), [("xphs.mid", 7)]),
    ("xphsp", inverter, dict(a="phs_n", y="phs_p"), []),
    ("xphsd", inverter, dict(a="phs_p", y="PHS", wn=1, wp=2), []),
    ("xphsb", inverter, dict(a="PHS", y="PHS_B", wn=1.5, wp=3), [("PHS_B", 5)]),
    ("xphdp", nand2, dict(a="late1_b", b="GATE_LOW", y="phd_p", mid="xphdp.mid", wn=4, wp=4), [("xphdp.mid", 5)]),
    ("xphdd", inverter, dict(a="phd_p", y="PHD", wn=2, wp=16), [("PHD", 10)]),
    ("xphdb", inverter, dict(a="PHD", y="PHD_B", wn=3, wp=6), [("PHD_B", 7)]),
]


def place(row):
    """Gates left to right; a gate with MIMs moves right until its first node sits inside its first MIM.

    Each gate is drawn once at x = 0 in a scratch cell to find its pins before it is placed."""
    crossing = {gate: role for gate, role in TOP_PORTS.values()}
    gate_x, cap_x = X_START, X_START
    pins, caps = {}, []
    for name, draw, args, mims in SCHEDULE:
        loads = {net for net, _ in mims}
        _, trial_pins, trial_anchors = draw(Row(gdstk.Cell("trial")), 0.0, loads=loads, **args)
        x = gate_x
        if mims:
            x = max(x, cap_x + FIRST_NODE - trial_anchors[mims[0][0]])
        if name in crossing and caps:
            x = max(x, caps[-1][1] + caps[-1][2] + LINE_CLEAR + WIRE / 2 - trial_pins[crossing[name]])
        x = d.snap(x)
        right, gate_pins, anchors = draw(row, x, loads=loads, **args)
        pins[name] = gate_pins
        if name in crossing:
            row.lines.append(gate_pins[crossing[name]])
        for net, side in mims:
            x0 = max(cap_x, anchors[net] - side / 2)
            if row.lines:
                x0 = max(x0, max(row.lines) + WIRE / 2 + LINE_CLEAR)
            x0 = d.snap(x0)
            caps.append((net, x0, side))
            cap_x = x0 + side + CAP_SPACE
        gate_x = right + GAP
    return pins, caps


# WIRING

def channel(row, pins):
    """met2 verticals through the channel, and a met1 track for every net that needs one."""
    for port, (gate, role) in BOTTOM_PORTS.items():
        row.stubs.append((port, round(d.snap(pins[gate][role]), 4), 0.0))
    groups = {}
    for net, x, y in row.stubs:
        groups.setdefault(net, {}).setdefault(x, []).append(y)
    spans = {}
    for net, columns in groups.items():
        track = TRACKS.get(net)
        if track is None and len(columns) > 1:
            raise SystemExit(f"net {net} has {len(columns)} verticals and no track")
        for x, ys in columns.items():
            low, high = min(ys), max(ys)
            if track is not None:
                y_track = TRACK_BOTTOM + WIRE / 2 + track * TRACK_PITCH
                low, high = min(low, y_track - PAD), max(high, y_track + PAD)
                row.rect("via", x - 0.075, y_track - 0.075, x + 0.075, y_track + 0.075)
            if low < high:
                row.rect("met2", x - WIRE / 2, low, x + WIRE / 2, high)
        if track is not None:
            xs = sorted(columns)
            spans[net] = (track, xs[0] - PAD, xs[-1] + PAD)
            y_track = TRACK_BOTTOM + track * TRACK_PITCH
            row.rect("met1", xs[0] - PAD, y_track, xs[-1] + PAD, y_track + WIRE)
    for net, (track, left, right) in spans.items():
        for other, (other_track, other_left, other_right) in spans.items():
            if other != net and other_track == track and left < other_right + 0.14 and other_left < right + 0.14:
                raise SystemExit(f"tracks of {net} and {other} overlap on track {track}")


def connect_caps(row, caps):
    """Risers up to the landing, met4 across to the MIM if it sits to one side, and up to the top plate."""
    risers = {net: (x, y) for net, x, y in row.risers}
    runs = {}
    for net, x0, side in caps:
        mim = d.mim(row.cell, side, side, x0, CAP_BOTTOM)
        x, y = risers[net]
        row.rect("met3", x - RISER / 2, y, x + RISER / 2, LANDING)
        row.rect("via3", x - 0.1, LANDING - 0.29, x + 0.1, LANDING - 0.09)
        x_drop = min(max(x, x0 + CAP_INSET), x0 + side - CAP_INSET)
        row.rect("met4", min(x, x_drop) - RISER / 2, LANDING - 0.355, max(x, x_drop) + RISER / 2, LANDING - 0.025)
        row.rect("met4", x_drop - RISER / 2, LANDING - 0.355, x_drop + RISER / 2, mim.top[1] + 0.5)
        runs[net] = (min(x, x_drop), max(x, x_drop))

    # a sideways run must keep clear of every other riser and drop
    for net, (low, high) in runs.items():
        for other, (other_low, other_high) in runs.items():
            if other != net and low - 0.7 < other_high and other_low < high + 0.7:
                raise SystemExit(f"met4 run of {net} passes that of {other}")


def phase_cell(lib):
    cell = lib.new_cell("lsar_phase")
    row = Row(cell)
    pins, caps = place(row)
    width = d.snap(max(max(x0 + side for _, x0, side in caps) + d.CAPM_M3 + d.MIM_TAB,
                       max(max(p.values()) for p in pins.values())) + 1.6)
    height = d.snap(CAP_BOTTOM + max(side for _, _, side in caps) + d.CAPM_M3)

    for port, (gate, role) in TOP_PORTS.items():
        row.stubs.append((port, round(d.snap(pins[gate][role]), 4), height))
    channel(row, pins)
    connect_caps(row, caps)

    # rails, taps and the well
    row.rect("met1", 0, VSS_RAIL[0], width, VSS_RAIL[1])
    d.substrate_tap(cell, 0.3, SUBSTRATE_TAP[0], width - 0.3, SUBSTRATE_TAP[1])
    row.rect("met1", 0, AVDD_RAIL[0], width, AVDD_RAIL[1])
    d.well_tap(cell, 0.3, WELL_TAP[0], width - 0.3, WELL_TAP[1], well=False)
    row.rect("nwell", 0, NWELL[0], width, NWELL[1])

    # implants as one strip a row, so that the gaps between gates stay clear of nsdm.1 and psdm.1
    row.rect("nsdm", 0.3, N_TOP - FINGER - d.IMPLANT, width - 0.3, N_TOP + d.IMPLANT)
    row.rect("psdm", 0.3, P_BOTTOM - d.IMPLANT, width - 0.3, P_TOP + d.IMPLANT)

    # bottom plates to VSS
    row.rect("met3", VSS_DROP[0], PLANE_BOTTOM, width - VSS_DROP[0], height)
    for x0, x1 in (VSS_DROP, (width - VSS_DROP[1], width - VSS_DROP[0])):
        row.rect("met3", x0, sum(VSS_RAIL) / 2, x1, PLANE_BOTTOM + 0.5)
        d.via_stack(cell, (x0 + x1) / 2, sum(VSS_RAIL) / 2, "met1", "met3", columns=2)

    # ports
    d.label(cell, "met1", "VSS", 0.2, sum(VSS_RAIL) / 2)
    d.label(cell, "met1", "AVDD", 0.2, sum(AVDD_RAIL) / 2)
    for port, (gate, role) in BOTTOM_PORTS.items():
        d.label(cell, "met2", port, pins[gate][role], 0.15)
    for port, (gate, role) in TOP_PORTS.items():
        d.label(cell, "met2", port, pins[gate][role], height - 0.15)
    return cell, (width, height)


if __name__ == "__main__":
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/lsar_phase.gds")
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    cell, (width, height) = phase_cell(lib)
    out.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(out)
    print(f"lsar_phase {width:.3f} x {height:.3f} um")
