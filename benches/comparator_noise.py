"""Comparator offset, integration time and a .noise estimate of its input-referred noise."""
import numpy as np

from tracking import at, netlist_lines, run, simulate

NOISE_BAND = (10e6, 100e6)     # flat part of the input-referred density
DRAIN_DROP = 0.35              # drains fall this far before the latch takes over
OFFSET_SPAN = 0.02             # bisection range of the VREF step, either side
OFFSET_STEPS = 10
DECIDE_AT = 1.08e-6


def offset_deck(netlist, vdd, vref, step, output):
    """The comparator bench's circuit: DAC array on TOP, replica on REFN, a VREF step at code 128."""
    return "\n".join([
        "* comparator offset and integration time",
        *netlist,
        f"vavdd avdd 0 {vdd}",
        f"vdvdd dvdd 0 {vdd}",
        f"vvref vref_src 0 pwl(0 {vref} 650n {vref} 652n {vref + step})",
        "rvref vref_src vref 100",
        f"vspl spl_src 0 pwl(0 {vdd} 100n {vdd} 102n 0)",
        f"vpht pht_src 0 pwl(0 0 120n 0 122n {vdd} 600n {vdd} 602n 0)",
        f"vckc ckc_src 0 pwl(0 0 900n 0 902n {vdd})",
        f"vhigh high_src 0 {vdd}",
        "xbspl spl_src 0 0 dvdd dvdd spl sky130_fd_sc_hd__buf_2",
        "xbsplb spl 0 0 dvdd dvdd spl_b sky130_fd_sc_hd__inv_2",
        "xbpht pht_src 0 0 dvdd dvdd pht sky130_fd_sc_hd__buf_2",
        "xbphtb pht 0 0 dvdd dvdd pht_b sky130_fd_sc_hd__inv_2",
        "xbphd high_src 0 0 dvdd dvdd phd sky130_fd_sc_hd__buf_2",
        "xbphdb phd 0 0 dvdd dvdd phd_b sky130_fd_sc_hd__inv_2",
        "xbckc ckc_src 0 0 dvdd dvdd ckc sky130_fd_sc_hd__buf_2",
        "xbd7 high_src 0 0 dvdd dvdd d7_a sky130_fd_sc_hd__buf_2",
        "xdac top refn bot7 bot6 bot5 bot4 bot3 bot2 bot1 bot0 botd d7_a 0 0 0 0 0 0 0",
        "+ phd phd_b vref avdd 0 lsar_dac",
        "xreset top refn vcm vref pht pht_b spl_b avdd 0 lsar_reset",
        "xvcm vcm spl spl_b vref avdd 0 lsar_vcm",
        "xcomp top refn ckc outp outn avdd 0 lsar_comp",
        "xloadp outp 0 0 dvdd dvdd cmp_d sky130_fd_sc_hd__buf_2",
        "xloadn outn 0 0 dvdd dvdd cmpn_d sky130_fd_sc_hd__buf_2",
        "ctopw top 0 4f",
        "crefnw refn 0 4f",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        "save v(outp) v(top) v(refn) v(ckc) v(xcomp.rst) v(xcomp.fp) v(xcomp.fn)",
        "tran 0.2n 1.1u",
        f"write {output}",
        ".endc",
        ".end",
    ]) + "\n"


def noise_deck(netlist, vdd, common, output):
    """The comparator in evaluation, its drains held near AVDD by inductors for the operating point."""
    return "\n".join([
        "* comparator noise in evaluation",
        *netlist,
        f"vavdd avdd 0 {vdd}",
        f"vckc ckc 0 {vdd}",
        f"vinp inp 0 dc {common} ac 1",
        f"vinn inn 0 dc {common}",
        f"vdrain drain 0 {vdd - DRAIN_DROP / 2}",
        "lfp xcomp.fp drain 1",
        "lfn xcomp.fn drain 1",
        "xcomp inp inn ckc outp outn avdd 0 lsar_comp",
        ".control",
        "set num_threads=1",
        "noise v(xcomp.fp, xcomp.fn) vinp dec 20 1e5 1e9",
        "setplot noise1",
        f"wrdata {output} inoise_spectrum",
        ".endc",
        ".end",
    ]) + "\n"


def crossing(times, values, level, after, rising):
    """First time after `after` at which the values cross the level in the given direction."""
    times = np.asarray(times)
    values = np.asarray(values)
    if times.shape != values.shape or times.ndim != 1:
        raise ValueError("times and values must be one-dimensional and of one length")
    above = values > level
    for index in range(1, len(times)):
        if times[index] <= after:
            continue
        if (rising and above[index] and not above[index - 1]) or \
           (not rising and above[index - 1] and not above[index]):
            fraction = (level - values[index - 1]) / (values[index] - values[index - 1])
            return float(times[index - 1] + fraction * (times[index] - times[index - 1]))
    raise ValueError(f"no {'rising' if rising else 'falling'} crossing of {level} after {after}")


def integration_time(names, data, vdd):
    """From the release of the drains (rst rising) to their mean falling DRAIN_DROP below AVDD."""
    time = data[:, 0]
    column = {name: data[:, names.index(f"v({name})")] for name in ("ckc", "xcomp.rst", "xcomp.fp",
                                                                      "xcomp.fn")}
    clock = crossing(time, column["ckc"], vdd / 2, 0.0, True)
    release = crossing(time, column["xcomp.rst"], vdd / 2, clock, True)
    drains = 0.5 * (column["xcomp.fp"] + column["xcomp.fn"])
    settled = crossing(time, drains, vdd - DRAIN_DROP, release, False)
    return settled - release


def band_density(frequencies, density, band=NOISE_BAND):
    """Mean input-referred noise power density (V^2/Hz) over the band."""
    frequencies = np.asarray(frequencies, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequencies.shape != density.shape or frequencies.size < 2 or not np.all(np.isfinite(density)):
        raise ValueError("noise spectrum is missing or garbled")
    inside = (frequencies >= band[0]) & (frequencies <= band[1])
    if inside.sum() < 2:
        raise ValueError("noise spectrum does not cover the band")
    return float(np.mean(density[inside] ** 2))


def noise_estimate(density_power, integration):
    """sigma = sqrt(S_in / (2 T_int)): white input noise through a boxcar of the integration time."""
    if not density_power > 0 or not integration > 0:
        raise ValueError("noise density and integration time must be positive")
    return float(np.sqrt(density_power / (2 * integration)))


def read_wrdata(path):
    """Frequencies and values from an ngspice wrdata file of one real vector."""
    rows = []
    for line in open(path):
        parts = line.split()
        if not parts:
            continue
        if len(parts) != 2:
            raise ValueError(f"{path}: unexpected line {line!r}")
        rows.append((float(parts[0]), float(parts[1])))
    if not rows:
        raise ValueError(f"{path}: no data")
    values = np.array(rows)
    return values[:, 0], values[:, 1]


def comparator(folder, root, vdd, vref, common):
    """Offset at TOP (V), integration time (s) and the noise estimate (V rms)."""
    netlist = netlist_lines(root)
    low, high = -OFFSET_SPAN, OFFSET_SPAN
    integration = None
    for iteration in range(OFFSET_STEPS):
        middle = 0.5 * (low + high)
        names, data = run(offset_deck(netlist, vdd, vref, middle, "offset.raw"), folder, "offset")
        decision = at(names, data, "outp", DECIDE_AT) > vdd / 2
        top = at(names, data, "top", 895e-9)
        reference = at(names, data, "refn", 895e-9)
        if integration is None:
            integration = integration_time(names, data, vdd)
        if decision:
            high = middle
        else:
            low = middle
    offset = top - reference
    spectrum = simulate(noise_deck(netlist, vdd, common, "noise.txt"), folder, "noise", "noise.txt")
    frequencies, density = read_wrdata(spectrum)
    sigma = noise_estimate(band_density(frequencies, density), integration)
    return offset, integration, sigma

