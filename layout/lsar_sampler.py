import sys
from pathlib import Path

import gdstk

import devices as d
from phase import phase_cell
from switch import UPPER, switch_cell

# FLOORPLAN
# The switch group sits over the phase row, its PHS and PHS_B stubs over the row's top ports.
SWITCH_X = 87.15
ROW_GAP = 0.6               # phase row top to switch bottom
WIRE = 0.26                 # the phase row's met2 width

# Each stub in the frame of its own cell.
SWITCH_STUBS = {"PHS": 20.0, "PHS_B": 21.49}
PHASE_STUBS = {"PHS": 107.13, "PHS_B": 108.66}
STUB_TOP = 1.5              # switch stubs run from its bottom edge to here

# RAILS
# Both rails of each cell, as (bottom, top) in the cell's own frame.
PHASE_RAILS = {"VSS": (0.0, 0.6), "AVDD": (7.36, 7.96)}
SWITCH_RAILS = {"VSS": (0.0, 0.8), "AVDD": (52.915, 53.715)}

# The trunks run just right of the phase row, clear of its met3 plane and MIMs.
TRUNK = 0.6
TRUNK_SPACE = 0.5
TRUNK_CLEAR = 0.45          # phase row right end to the AVDD trunk


def sampler_cell(lib):
    phase, (phase_width, phase_height) = phase_cell(lib)
    switch = switch_cell(lib)
    switch_y = d.snap(phase_height + ROW_GAP)
    cell = lib.new_cell("lsar_sampler")
    cell.add(gdstk.Reference(phase, (0, 0)))
    cell.add(gdstk.Reference(switch, (SWITCH_X, switch_y)))
    switch_width = switch.bounding_box()[1][0]
    switch_right = SWITCH_X + switch_width

    # PHS and PHS_B
    for net, x in PHASE_STUBS.items():
        stub = SWITCH_X + SWITCH_STUBS[net]
        if abs(stub - x) > 0.2 - WIRE / 2:
            raise SystemExit(f"{net}: switch stub at {stub:.3f} misses the phase port at {x:.3f}")
        d.rect(cell, "met2", x - WIRE / 2, phase_height, x + WIRE / 2, switch_y + STUB_TOP / 2)

    # GATE_LOW from the switch's right edge across to the phase row's top port
    port = next(label.origin[0] for label in phase.labels if label.text == "GATE_LOW")
    y = switch_y + UPPER[3]
    d.rect(cell, "met2", switch_right - 0.3, y - WIRE / 2, port + WIRE / 2, y + WIRE / 2)
    d.rect(cell, "met2", port - WIRE / 2, phase_height - 0.3, port + WIRE / 2, y + WIRE / 2)

    # supply trunks
    avdd_x = d.snap(phase_width + TRUNK_CLEAR + TRUNK / 2)
    vss_x = d.snap(avdd_x + TRUNK + TRUNK_SPACE)
    for net, x in (("AVDD", avdd_x), ("VSS", vss_x)):
        low, high = PHASE_RAILS[net]
        d.rect(cell, "met1", phase_width, low, x + TRUNK / 2, high)
        d.via_stack(cell, x, (low + high) / 2, "met1", "met2", columns=2)
        phase_end = (low + high) / 2

        low, high = (switch_y + y for y in SWITCH_RAILS[net])
        d.rect(cell, "met1", switch_right, low, x + TRUNK / 2, high)
        d.via_stack(cell, x, (low + high) / 2, "met1", "met2", columns=2)
        switch_end = (low + high) / 2

        d.rect(cell, "met2", x - TRUNK / 2, min(phase_end, switch_end) - 0.3, x + TRUNK / 2, max(phase_end, switch_end) + 0.3)

    # One cell in the GDS, as the checks read it.
    cell.flatten()
    lib.remove(phase)
    lib.remove(switch)
    return cell


if __name__ == "__main__":
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/lsar_sampler.gds")
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = sampler_cell(lib)
    out.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(out)
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"lsar_sampler {x1 - x0:.3f} x {y1 - y0:.3f} um")
