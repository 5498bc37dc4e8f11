"""Converter decks driven by PWL logic, and the tracking sweep that measures tau(VIN)."""
import os
import pathlib
import subprocess
import sys

import numpy as np

from rawfile import read_raw

PERIOD = 1 / 2.4e6
CYCLES = 12
FIRST_EDGE = 11e-9          # clock pin crosses VDD/2 here
LOGIC_DELAY = 0.5e-9        # clock pin to logic output
READ_AFTER = 180e-9         # before the comparator clock would rise
MAX_STEP = 20e-9
SOURCE_RESISTANCE = 1e3
BITS = ["bot7", "bot6", "bot5", "bot4", "bot3", "bot2", "bot1", "bot0", "botd"]
WEIGHTS = [128, 64, 32, 16, 8, 4, 2, 1, 1]
LOADS = ["lsar_analog", "lsar_dac", "lsar_reset", "lsar_vcm", "lsar_comp"]
STANDARD_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# SWEEP SETTINGS
# Each level is held at code 128 after sampling and then has one bit toggled, which keeps TOP
# inside 0.3 to 1.5 V: the MSB is cleared where TOP is highest, bits 5 and 6 are set where it
# is lowest. The input leakage changes fastest below 0.2 V, so 0.05 and 0.15 V are added there
# with the two smallest bits, which are read twice.
SWEEP = [(0.0, 7), (0.05, 0), (0.1, 4), (0.15, 1), (0.2, 3), (0.4, 2), (0.6, 1), (0.8, 0), (1.0, 5),
         (1.2, 6)]
PARK = 128
RAMP_STEP = 0.05                # VIN ramp into each level while tracking
RAMP_TIME = 40e-9
RAMP_START = 400e-9             # after SAMPLE rises
UNIT_RAMP = 1e6                 # V/s on the stand-alone unit capacitor

# Ron test currents
# They flow only between the ramp and the Ron reading, so the ramp, the static reading at the
# level, the sampling instant and the hold see the converter's own currents alone.
RON_CURRENT_PER_UNIT = 50e-9    # test current per unit capacitor, so every segment drops about the same
RON_ON = 100e-9                 # after the ramp
RON_LEAD = 300e-9               # Ron read this long before SAMPLE falls, then the currents stop
RON_EDGE = 10e-9
STATIC_LEAD = 50e-9             # static reading before SAMPLE falls


def level_name(level):
    """A swept level in millivolts for figure names, such as 50mv."""
    return f"{int(round(level * 1000))}mv"


def edge(index):
    return FIRST_EDGE + index * PERIOD + LOGIC_DELAY


class Wave:
    """A PWL logic waveform built from level changes at given times."""

    def __init__(self, level):
        self.points = [(0.0, level)]

    def set(self, time, level):
        if level != self.points[-1][1]:
            self.points.append((time, self.points[-1][1]))
            self.points.append((time + 100e-12, level))

    def spice(self, vdd):
        return " ".join(f"{t:.6e} {vdd * v:g}" for t, v in self.points)


def frame_waves(codes, vdd, start_edge=3):
    """Logic outputs for one frame per (code, stepped code), as lsar_ctrl sequences them."""
    waves = {"sample": Wave(0), "cmp_en": Wave(0), "pda": Wave(1), "split": Wave(1)}
    bits = [Wave(1 if bit == 7 else 0) for bit in range(8)]

    def put(word, time):
        for bit in range(8):
            bits[bit].set(time, (word >> bit) & 1)

    waves["pda"].set(edge(1), 0)
    reads = []
    for frame, (code, stepped) in enumerate(codes):
        base = start_edge + frame * CYCLES
        waves["split"].set(edge(base), 0)
        waves["sample"].set(edge(base), 1)
        waves["sample"].set(edge(base + 3), 0)
        put(code, edge(base + 3))
        put(stepped, edge(base + 4))
        waves["split"].set(edge(base + 11), 1)
        put(128, edge(base + 11))
        reads.append((edge(base + 3) + READ_AFTER, edge(base + 4) + READ_AFTER))
    end = edge(start_edge + len(codes) * CYCLES + 1)
    sources = [f"v{name} {name}_d 0 pwl({wave.spice(vdd)})" for name, wave in waves.items()]
    sources += [f"vd{bit} d{bit}_d 0 pwl({bits[bit].spice(vdd)})" for bit in range(8)]
    return sources, reads, end


def netlist_lines(root):
    """The sign-off header and netlist, the blocks that load the core, and the kit's buffers."""
    return [f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}",
            *(f".include {root}/analog/{block}.spice" for block in LOADS),
            f".include {os.environ['PDK_ROOT']}/{STANDARD_CELLS}"]


def deck(netlist, sources, vin_source, extra, saves, stop, options, output, title="converter"):
    return "\n".join([
        f"* {title}",
        *netlist,
        "vavdd avdd 0 {vdd}",
        "vdvdd dvdd 0 {vdd}",
        "vvref vref_src 0 {vref}",
        "rvref vref_src vref 100",
        vin_source,
        f"rvin vin_src vin {SOURCE_RESISTANCE:g}",
        # The clock pin is held low and CMP_EN never rises, so the comparator
        # stays in reset as it does at the sampling instant. The held value is
        # read before it would fire, and the run is several times faster.
        "vclk clk_src 0 0",
        "rclk clk_src clk 50",
        "vpdpin pd 0 0",
        "vstartpin start 0 0",
        *sources,
        "xana vin vref clk pd start clk_d pd_d start_d cmp_d sample_d cmp_en_d split_d pda_d",
        "+ d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d avdd dvdd 0 lsar_analog",
        *extra,
        f".options {options}",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        "save " + " ".join(saves),
        f"tran 10n {stop:.6e} 0 {MAX_STEP:g}",
        f"write {output}",
        ".endc",
        ".end",
    ]) + "\n"


def simulate(text, folder, name, output):
    """Runs one deck NAME.cir with ngspice in the folder; it must exit cleanly and write OUTPUT."""
    path = folder / f"{name}.cir"
    path.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", str(path)], stdout=handle, stderr=subprocess.STDOUT,
                              cwd=folder)
    written = folder / output
    if done.returncode != 0 or not written.exists():
        sys.exit(f"ngspice failed on {name}, see {log}")
    return written


def run(text, folder, name, keep=False):
    """Runs one deck that writes NAME.raw and returns the raw file's names and data.

    The raw file is deleted unless keep is set, so that the run folder holds the record.
    """
    raw = simulate(text, folder, name, f"{name}.raw")
    names, data = read_raw(raw)
    if not keep:
        raw.unlink()
    return names, data


def at(names, data, net, time):
    key = net if net.startswith("i(") else f"v({net})"
    if key not in names:
        raise KeyError(f"{key} is not in the raw file")
    return float(np.interp(time, data[:, 0], data[:, names.index(key)]))


def ramp_start_level(level):
    """Each level is approached from inside the input range."""
    return level + RAMP_STEP if level < 0.6 else level - RAMP_STEP


def sweep_source(levels):
    """VIN for the sweep: in each frame a ramp into the level while tracking, then flat."""
    points = [(0.0, ramp_start_level(levels[0]))]
    for frame, level in enumerate(levels):
        base = 3 + frame * CYCLES
        start = ramp_start_level(level)
        ramp = edge(base) + RAMP_START
        points += [(edge(base - 1), start), (ramp, start), (ramp + RAMP_TIME, level),
                   (edge(base + 5), level)]
    return "vvin vin_src 0 pwl(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")"


def sweep_frames(plan=SWEEP):
    """Times of each frame's readings in the sweep."""
    frames = []
    for frame, (level, bit) in enumerate(plan):
        base = 3 + frame * CYCLES
        ramp = edge(base) + RAMP_START
        frames.append({
            "level": level,
            "bit": bit,
            "slope": (level - ramp_start_level(level)) / RAMP_TIME,
            "ramped": ramp + RAMP_TIME - 0.5e-9,
            "ron_on": ramp + RAMP_TIME + RON_ON,
            "ron": edge(base + 3) - RON_LEAD,
            "static": edge(base + 3) - STATIC_LEAD,
            "before_step": edge(base + 3) + READ_AFTER,
            "after_step": edge(base + 4) + READ_AFTER,
            "hold_end": edge(base + 10) + READ_AFTER,
        })
    return frames


def ron_current_source(name, plus, minus, current, frames):
    """A test current from plus to minus, on from ron_on to just after the Ron reading."""
    points = [(0.0, 0.0)]
    for frame in frames:
        stop = frame["ron"] + 1e-9
        points += [(frame["ron_on"], 0.0), (frame["ron_on"] + RON_EDGE, current), (stop, current),
                   (stop + RON_EDGE, 0.0)]
    return f"{name} {plus} {minus} pwl(" + " ".join(f"{t:.6e} {i:.6g}" for t, i in points) + ")"


def ron_current_sources(frames):
    """The Ron test currents out of every bottom plate, and their sum into VIN.

    The sum is fed into VIN so that the source resistor carries none of it. VIN then stays at the
    level, and so does the bootstrapped gate, whose charger leaks at some corners at a rate that
    depends on it.
    """
    lines = [ron_current_source(f"iron{index}", f"xana.{bit}", "0", RON_CURRENT_PER_UNIT * weight, frames)
             for index, (bit, weight) in enumerate(zip(BITS, WEIGHTS))]
    lines.append(ron_current_source("ironvin", "0", "vin", RON_CURRENT_PER_UNIT * sum(WEIGHTS), frames))
    return lines


def sweep(folder, root, vdd, plan=SWEEP):
    """Tracking and hold of the whole converter at each level: Ron, tau terms, leakage, bit steps
    and droop."""
    levels = [level for level, _bit in plan]
    frames = sweep_frames(plan)
    sources, _reads, stop = frame_waves([(PARK, PARK ^ (1 << bit)) for _level, bit in plan], vdd)
    extra = ron_current_sources(frames)
    # a lone unit capacitor of the array, to read the corner's capacitance
    extra += ["vunit unit_src 0 pwl(0 0 1u 1)", "vunitsense unit_src unit 0",
              "xunit unit 0 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1"]
    saves = ["v(vin)", "v(vin_src)", "v(vref)", "v(xana.top)", "v(xana.refn)", "v(xana.vcm)",
             "i(vunitsense)", "i(vvin)"] + [f"v(xana.{bit})" for bit in BITS]
    options = "method=gear reltol=1e-4 abstol=1e-14 vntol=1e-7 chgtol=1e-17"
    # sweep.raw stays in the run folder as the record of the lags; no bench reads it back
    names, data = run(deck(netlist_lines(root), sources, sweep_source(levels), extra, saves, stop,
                           options, "sweep.raw", "tracking sweep"), folder, "sweep", keep=True)
    unit, rows = sweep_figures(names, data, frames)
    write_sweep_table(folder / "sweep.csv", unit, rows)
    return unit, rows


def sweep_figures(names, data, frames):
    """Segment resistances, the tau terms, the input leakage, one bit's step and the hold droop at
    each level."""
    unit = at(names, data, "i(vunitsense)", 0.5e-6) / UNIT_RAMP
    if not unit > 0:
        raise ValueError(f"unit capacitance {unit} is not positive")
    rows = []
    for frame in frames:
        resistances = []
        for bit, weight in zip(BITS, WEIGHTS):
            drop = at(names, data, "vin", frame["ron"]) - at(names, data, f"xana.{bit}", frame["ron"])
            resistances.append(drop / (RON_CURRENT_PER_UNIT * weight))
        reference = at(names, data, "vref", frame["before_step"])
        before = at(names, data, "xana.top", frame["before_step"]) - at(names, data, "xana.refn", frame["before_step"])
        after = at(names, data, "xana.top", frame["after_step"]) - at(names, data, "xana.refn", frame["after_step"])
        end = at(names, data, "xana.top", frame["hold_end"]) - at(names, data, "xana.refn", frame["hold_end"])
        change = (PARK ^ (1 << frame["bit"])) - PARK
        step = (after - before) * np.sign(change)
        gain = step / (abs(change) * reference / 256)
        rows.append({
            "level": frame["level"],
            "resistances": resistances,
            "tau_source": ramp_lag(names, data, frame, "vin_src", "vin"),
            "tau_top": ramp_lag(names, data, frame, "xana.top", "xana.vcm"),
            "plate_lags": plate_lags(names, data, frame),
            "leakage": input_leakage(names, data, frame),
            "bit": frame["bit"],
            "bit_step": step / reference,
            "gain": gain,
            # TOP above REFN reads as a lower input, so the input-referred droop has the other sign
            "droop": -(end - after) / gain / (frame["hold_end"] - frame["after_step"]),
            "top": at(names, data, "xana.top", frame["after_step"]),
        })
    return unit, rows


def ramp_lag(names, data, frame, plus, minus):
    """lag = [(V_plus - V_minus)(t_ramped) - (V_plus - V_minus)(t_static)] / (dVIN/dt).

    The difference across the element at the end of the frame's tracking ramp, less the same
    difference once VIN has settled at the level, over the ramp rate. The Ron test currents are off
    at both readings, so the static difference holds only the drop of the converter's own leakage.
    """
    slope = frame["slope"]
    if not np.isfinite(slope) or slope == 0:
        raise ValueError(f"ramp rate {slope} V/s is not a finite non-zero number")
    readings = [at(names, data, net, frame[time]) for time in ("ramped", "static") for net in (plus, minus)]
    if not np.all(np.isfinite(readings)):
        raise ValueError(f"{plus} or {minus} holds NaN or infinity in the ramp")
    return ((readings[0] - readings[1]) - (readings[2] - readings[3])) / slope


def input_leakage(names, data, frame):
    """I_in = -I(vvin) at the static reading: the current into VIN with the test currents off."""
    current = -at(names, data, "i(vvin)", frame["static"])
    if not np.isfinite(current):
        raise ValueError(f"input current {current} at {frame['level']} V is not a finite number")
    return current


def plate_lags(names, data, frame):
    """lag_i = Delta(VIN - V(bot_i)) / (dVIN/dt), each bottom plate's lag behind VIN in the ramp.

    For a plate behind a segment of resistance Ron_i, lag_i = Ron_i (C_i + C_b,i), where C_b,i is
    the plate's own load to ground: its ballast MIM, its wire and the junctions on it. Plates in
    the order of BITS.
    """
    return [ramp_lag(names, data, frame, "vin", f"xana.{bit}") for bit in BITS]


def plate_tau(lags):
    """tau_seg = sum_i (C_i / C_tot) lag_i, the plates' share of the sampled charge's lag.

    The held charge on TOP is sum_i C_i (V_top - V(bot_i)), so each plate's lag counts by its
    array share. The plate's own load C_b,i holds none of that charge but slows the plate.
    """
    lags = np.asarray(lags, dtype=float)
    if lags.shape != (len(WEIGHTS),) or not np.all(np.isfinite(lags)):
        raise ValueError(f"need {len(WEIGHTS)} finite plate lags, got {lags!r}")
    return float(np.dot(WEIGHTS, lags) / sum(WEIGHTS))


def plate_loads(row, unit):
    """C_b,i = lag_i / Ron_i - C_i, the load each plate drives besides its array share."""
    return [lag / resistance - weight * unit for lag, resistance, weight in
            zip(row["plate_lags"], row["resistances"], WEIGHTS)]


def write_sweep_table(path, unit, rows):
    """One line a level: the tau terms, and each plate's Ron, lag and load besides its array share."""
    header = ["level_v", "tau_source_ns", "tau_top_ns", "tau_seg_ns", "tau_seg_ron_c_ns", "tau_ns",
              "c_in_pf", "c_plates_pf", "i_in_na"]
    for kind in ("ron_ohm", "lag_ns", "load_ff"):
        header += [f"{kind}_{bit}" for bit in BITS]
    lines = []
    for row in sorted(rows, key=lambda row: row["level"]):
        seg = plate_tau(row["plate_lags"])
        values = [row["level"], row["tau_source"] * 1e9, row["tau_top"] * 1e9, seg * 1e9,
                  segment_tau(row["resistances"], unit) * 1e9,
                  (row["tau_source"] + seg + row["tau_top"]) * 1e9,
                  # the source's current against the plates' currents, sum_i lag_i / Ron_i
                  row["tau_source"] / SOURCE_RESISTANCE * 1e12,
                  (sum(plate_loads(row, unit)) + sum(WEIGHTS) * unit) * 1e12,
                  row["leakage"] * 1e9]
        values += list(row["resistances"]) + [lag * 1e9 for lag in row["plate_lags"]]
        values += [load * 1e15 for load in plate_loads(row, unit)]
        lines.append(",".join(f"{value:.6g}" for value in values))
    path.write_text(f"# unit capacitance {unit * 1e15:.4f} fF, written by benches/tracking.py\n"
                    + ",".join(header) + "\n" + "\n".join(lines) + "\n")


def segment_tau(resistances, unit):
    """sum_i (C_i / C_tot) * Ron_i * C_i, the segments' share with each plate's array share alone.

    This leaves out each plate's own load. tau_table uses plate_tau of the measured lags instead;
    the sweep table prints this one beside it.
    """
    total = sum(WEIGHTS) * unit
    return sum(weight * unit / total * resistance * weight * unit
               for resistance, weight in zip(resistances, WEIGHTS))


def worst_ron_c(rows, unit):
    """The largest Ron_i * C_i of any segment at any swept level."""
    products = [resistance * weight * unit for row in rows
                for resistance, weight in zip(row["resistances"], WEIGHTS)]
    if not products or not np.all(np.isfinite(products)):
        raise ValueError("no finite segment resistance to judge")
    return max(products)


def tau_table(rows):
    """tau(VIN) = R_s C_in(VIN) + sum_i (C_i / C_tot) lag_i(VIN) + R_reset C_tot at each swept level.

    The first term is tau_source (the lag across the source), the second plate_tau of the plates'
    measured lags, and the last tau_top (TOP's rise over VCM), all from the same ramp.
    """
    rows = sorted(rows, key=lambda row: row["level"])
    levels = np.array([row["level"] for row in rows])
    if np.any(np.diff(levels) <= 0):
        raise ValueError("swept levels repeat")
    taus = np.array([row["tau_source"] + plate_tau(row["plate_lags"]) + row["tau_top"] for row in rows])
    return levels, taus


def leakage_table(rows):
    """I_in(VIN) at each swept level, the current into VIN while tracking (positive into the macro)."""
    rows = sorted(rows, key=lambda row: row["level"])
    levels = np.array([row["level"] for row in rows])
    if np.any(np.diff(levels) <= 0):
        raise ValueError("swept levels repeat")
    currents = np.array([row["leakage"] for row in rows], dtype=float)
    if not np.all(np.isfinite(currents)):
        raise ValueError(f"input currents {currents} are not all finite")
    return levels, currents


def dac_weights(rows):
    """Bit weights in units and the gain k from each bit's step at TOP.

    step_b = k w_b / 256 (as a fraction of VREF), each the mean of the frames that toggle bit b, and
    the dummy is taken equal to bit 0, so k = sum_b step_b + step_0 and w_b = 256 step_b / k.
    """
    found = {}
    for row in rows:
        found.setdefault(row["bit"], []).append(row["bit_step"])
    if sorted(found) != list(range(8)):
        raise ValueError(f"bit steps found for bits {sorted(found)}, not 0 to 7")
    if min(min(values) for values in found.values()) <= 0:
        raise ValueError("a bit step is not positive")
    steps = {bit: float(np.mean(values)) for bit, values in found.items()}
    gain = sum(steps.values()) + steps[0]
    weights = np.array([256 * steps[bit] / gain for bit in range(7, -1, -1)])
    return weights, gain
