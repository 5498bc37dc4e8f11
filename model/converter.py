import numpy as np
from scipy.interpolate import CubicSpline

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15
BITS = 8
CODES = 1 << BITS
WEIGHTS = (128, 64, 32, 16, 8, 4, 2, 1, 1)      # MSB first, dummy last
CYCLES = 12                                     # clock cycles a conversion
EFFECTS = ("ktc", "comparator", "offset", "sampler", "leakage", "mismatch", "droop")
STATIC_EFFECTS = ("offset", "leakage", "mismatch", "droop")

REQUIRED = ("sigma_unit", "tau_vin", "tau_s", "comparator_sigma", "comparator_offset",
            "droop_vin", "droop_rate", "leakage_vin", "leakage_a", "source_resistance")
DEFAULTS = {
    "vref": 1.2,
    "clock_hz": 2.4e6,
    "unit_capacitance": 10.1e-15,
    "weights": WEIGHTS,
    "temperature_c": 27.0,
    "sample_capacitance": None,                 # sum of the array
    "decision_times": None,                     # default_decision_times(clock_hz)
}


# PARAMETER CHECKS
def finite_number(value, name, minimum=None, above=None):
    if isinstance(value, bool):
        raise ValueError(f"{name} must be a number, not {value!r}")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, not {value!r}") from None
    if not np.isfinite(number):
        raise ValueError(f"{name} is {number}")
    if minimum is not None and number < minimum:
        raise ValueError(f"{name} = {number} is below {minimum}")
    if above is not None and number <= above:
        raise ValueError(f"{name} = {number} must be above {above}")
    return number


def finite_array(values, name, length=None):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be an array of numbers") from None
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name} must be a one-dimensional array, got shape {array.shape}")
    if length is not None and array.size != length:
        raise ValueError(f"{name} has {array.size} entries, not {length}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or infinity")
    return array


def check_table(points, values, name, vref=None):
    """A table over the input: points strictly rising and, given VREF, spanning 0 to VREF."""
    points = finite_array(points, f"{name} points")
    values = finite_array(values, f"{name} values", length=points.size)
    if points.size < 2 or np.any(np.diff(points) <= 0):
        raise ValueError(f"{name} points must rise strictly, got {points}")
    if vref is not None and (points[0] > 0 or points[-1] < vref):
        raise ValueError(f"{name} spans {points[0]} to {points[-1]} V, not 0 to {vref} V")
    return points, values


def parameters(raw):
    """A checked copy of a parameter set, with its defaults filled in."""
    if not isinstance(raw, dict):
        raise ValueError("the parameter set must be a dict")
    unknown = set(raw) - set(REQUIRED) - set(DEFAULTS)
    if unknown:
        raise ValueError(f"unknown parameters {sorted(unknown)}")
    missing = [key for key in REQUIRED if key not in raw]
    if missing:
        raise ValueError(f"missing parameters {missing}")
    given = {**DEFAULTS, **raw}
    checked = {
        "vref": finite_number(given["vref"], "vref", above=0),
        "clock_hz": finite_number(given["clock_hz"], "clock_hz", above=0),
        "unit_capacitance": finite_number(given["unit_capacitance"], "unit_capacitance", above=0),
        "temperature_c": finite_number(given["temperature_c"], "temperature_c", above=-ZERO_CELSIUS),
        "sigma_unit": finite_number(given["sigma_unit"], "sigma_unit", minimum=0),
        "comparator_sigma": finite_number(given["comparator_sigma"], "comparator_sigma", minimum=0),
        "comparator_offset": finite_number(given["comparator_offset"], "comparator_offset"),
        "source_resistance": finite_number(given["source_resistance"], "source_resistance", minimum=0),
    }
    weights = finite_array(given["weights"], "weights", length=BITS + 1)
    if np.any(weights <= 0):
        raise ValueError(f"weights must be positive, got {weights}")
    checked["weights"] = weights
    if given["sample_capacitance"] is None:
        checked["sample_capacitance"] = weights.sum() * checked["unit_capacitance"]
    else:
        checked["sample_capacitance"] = finite_number(given["sample_capacitance"],
                                                      "sample_capacitance", above=0)
    checked["tau_vin"], checked["tau_s"] = check_table(given["tau_vin"], given["tau_s"], "tau",
                                                       checked["vref"])
    if np.any(checked["tau_s"] < 0):
        raise ValueError(f"tau must not be negative, got {checked['tau_s']}")
    checked["droop_vin"], checked["droop_rate"] = check_table(given["droop_vin"], given["droop_rate"],
                                                              "droop", checked["vref"])
    checked["leakage_vin"], checked["leakage_a"] = check_table(given["leakage_vin"], given["leakage_a"],
                                                               "leakage", checked["vref"])
    if given["decision_times"] is None:
        checked["decision_times"] = default_decision_times(checked["clock_hz"])
    else:
        times = finite_array(given["decision_times"], "decision_times", length=BITS)
        if np.any(times < 0) or np.any(np.diff(times) < 0):
            raise ValueError(f"decision times must be non-negative and in order, got {times}")
        checked["decision_times"] = times
    return checked


def check_effects(effects):
    effects = tuple(effects)
    unknown = set(effects) - set(EFFECTS)
    if unknown:
        raise ValueError(f"unknown effects {sorted(unknown)}, known are {EFFECTS}")
    return effects


def random_streams(seed):
    """Independent generators for the capacitors, kT/C and the comparator, from one seed."""
    if isinstance(seed, bool) or not isinstance(seed, (int, np.integer)) or seed < 0:
        raise ValueError(f"seed must be a non-negative integer, not {seed!r}")
    mismatch, ktc, comparator = np.random.SeedSequence(int(seed)).spawn(3)
    return {"mismatch": np.random.default_rng(mismatch), "ktc": np.random.default_rng(ktc),
            "comparator": np.random.default_rng(comparator)}


# INPUT
def coherent_sine(points=4096, cycles=1987, vref=1.2, clock_hz=2.4e6):
    """vin[n] = VREF/2 + A sin(2 pi cycles n / points), A = VREF/2 - VREF/512, with dvin/dt."""
    if points < 16 or cycles < 1 or 2 * cycles >= points or np.gcd(points, cycles) != 1:
        raise ValueError(f"{cycles} cycles in {points} points is not a coherent record")
    rate = clock_hz / CYCLES
    amplitude = vref / 2 - vref / (2 * CODES)
    omega = 2 * np.pi * cycles * rate / points
    time = np.arange(points) / rate
    vin = vref / 2 + amplitude * np.sin(omega * time)
    slope = amplitude * omega * np.cos(omega * time)
    return vin, slope


def ramp(points_per_code=64, vref=1.2, weights=WEIGHTS):
    """A static ramp from 0 to VREF with points_per_code points a DAC step."""
    steps = float(np.sum(weights))
    return np.linspace(0.0, vref, int(round(points_per_code * steps)) + 1)


# SAMPLING
def tau_at(vin, tau_vin, tau_s):
    """tau(VIN) from the table by a not-a-knot cubic spline, inputs held to the table's span."""
    spline = CubicSpline(tau_vin, tau_s)
    return spline(np.clip(vin, tau_vin[0], tau_vin[-1]))


def sampled_values(vin, slope, tau_vin, tau_s):
    """Held value before noise: s = VIN - tau(VIN) dVIN/dt at the sampling instant."""
    return vin - tau_at(vin, tau_vin, tau_s) * slope


def leakage_drop(vin, leakage_vin, leakage_a, source_resistance):
    """Drop across the source from the input's own current: R_s I_in(VIN), I_in interpolated linearly."""
    points, currents = check_table(leakage_vin, leakage_a, "leakage")
    resistance = finite_number(source_resistance, "source_resistance", minimum=0)
    return resistance * np.interp(vin, points, currents)


def ktc_sigma(capacitance, temperature_c):
    """sigma = sqrt(k T / C), T in kelvin."""
    return np.sqrt(BOLTZMANN * (temperature_c + ZERO_CELSIUS) / capacitance)


def ktc_noise(count, capacitance, temperature_c, rng):
    """One kT/C draw a sample."""
    return rng.normal(0.0, ktc_sigma(capacitance, temperature_c), count)


# HOLD
def default_decision_times(clock_hz):
    """t_j = (1.5 + j) / f_clk after the sampling instant, j = 0 (MSB) to 7."""
    return (1.5 + np.arange(BITS)) / clock_hz


def droop_shift(vin, droop_vin, droop_rate, times):
    """Move of the held value by each decision: dV_j = rate(VIN) t_j, rate interpolated linearly."""
    rate = np.interp(vin, droop_vin, droop_rate)
    return rate[:, None] * times[None, :]


# CAPACITOR ARRAY
def mismatched_capacitances(weights, unit_capacitance, sigma_unit, rng):
    """C_i = n_i C_u (1 + sigma_u / sqrt(n_i) z_i), z_i standard normal."""
    weights = np.asarray(weights, dtype=float)
    return weights * unit_capacitance * (1 + sigma_unit / np.sqrt(weights) * rng.standard_normal(weights.size))


def check_capacitances(capacitances):
    capacitances = finite_array(capacitances, "capacitances", length=BITS + 1)
    if np.any(capacitances <= 0):
        raise ValueError(f"capacitances must be positive, got {capacitances}")
    return capacitances


def dac_voltage(codes, capacitances, vref):
    """V_dac = VREF sum(b_i C_i) / C_tot, C_tot including the dummy."""
    shifts = np.arange(BITS - 1, -1, -1)
    bits = (np.asarray(codes)[:, None] >> shifts) & 1
    return vref * (bits * capacitances[:BITS]).sum(axis=1) / capacitances.sum()


# SEARCH
def search(held, capacitances, vref, offset=0.0, noise=None):
    """MSB first, bit j kept when held_j + offset + noise_j - V_dac(trial_j) >= 0."""
    count = held.shape[0]
    codes = np.zeros(count, dtype=np.int64)
    for decision in range(BITS):
        trial = codes | (1 << (BITS - 1 - decision))
        margin = held[:, decision] + offset - dac_voltage(trial, capacitances, vref)
        if noise is not None:
            margin = margin + noise[:, decision]
        codes = np.where(margin >= 0, trial, codes)
    return codes


# WHOLE CONVERTER
def convert(vin, slope, params, seed=1, effects=EFFECTS, capacitances=None):
    """Codes for inputs vin with slopes dvin/dt at their sampling instants.

    Capacitances, when given, replace the drawn array whatever the effects say.
    """
    params = parameters(params)
    effects = check_effects(effects)
    vin = finite_array(vin, "vin")
    slope = finite_array(slope, "slope", length=vin.size)
    streams = random_streams(seed)
    vref = params["vref"]

    if capacitances is not None:
        capacitances = check_capacitances(capacitances)
    elif "mismatch" in effects:
        capacitances = mismatched_capacitances(params["weights"], params["unit_capacitance"],
                                               params["sigma_unit"], streams["mismatch"])
    else:
        capacitances = params["weights"] * params["unit_capacitance"]

    # held value s = VIN - tau(VIN) dVIN/dt - R_s I_in(VIN), each term with its effect
    sample = sampled_values(vin, slope, params["tau_vin"], params["tau_s"]) if "sampler" in effects else vin
    if "leakage" in effects:
        sample = sample - leakage_drop(vin, params["leakage_vin"], params["leakage_a"],
                                       params["source_resistance"])
    if "ktc" in effects:
        sample = sample + ktc_noise(vin.size, params["sample_capacitance"], params["temperature_c"],
                                    streams["ktc"])
    held = np.repeat(sample[:, None], BITS, axis=1)
    if "droop" in effects:
        held = held + droop_shift(vin, params["droop_vin"], params["droop_rate"],
                                  params["decision_times"])

    offset = params["comparator_offset"] if "offset" in effects else 0.0
    noise = None
    if "comparator" in effects:
        noise = streams["comparator"].normal(0.0, 1.0, (vin.size, BITS)) * params["comparator_sigma"]
    return search(held, capacitances, vref, offset, noise)


def transition_levels(params, seed=1, effects=STATIC_EFFECTS, capacitances=None, iterations=60):
    """T_k = the lowest static input whose noise-free code is at least k, k = 1 to 255, by bisection."""
    params = parameters(params)
    effects = tuple(effect for effect in check_effects(effects) if effect in STATIC_EFFECTS)
    vref = params["vref"]
    targets = np.arange(1, CODES)
    low = np.full(targets.size, -vref)
    high = np.full(targets.size, 2 * vref)
    still = np.zeros(targets.size)

    def codes_at(levels):
        return convert(levels, still, params, seed, effects, capacitances)

    if np.any(codes_at(low) >= targets) or np.any(codes_at(high) < targets):
        raise ValueError("the transitions are not between -VREF and 2 VREF")
    for _ in range(iterations):
        middle = 0.5 * (low + high)
        above = codes_at(middle) >= targets
        high = np.where(above, middle, high)
        low = np.where(above, low, middle)
    return high


# SPECTRUM
def check_record(record, signal_bin):
    values = finite_array(record, "record")
    if values.size < 16:
        raise ValueError(f"a record of {values.size} points is too short")
    if isinstance(signal_bin, bool) or int(signal_bin) != signal_bin or not 0 < signal_bin < values.size // 2:
        raise ValueError(f"signal bin {signal_bin} is not inside 1 to {values.size // 2 - 1}")
    return values, int(signal_bin)


def power_spectrum(record, signal_bin):
    """One-sided power P_m = 2 |X_m|^2 / N^2 (DC and Nyquist once), with a coherence check."""
    values, signal_bin = check_record(record, signal_bin)
    power = np.abs(np.fft.rfft(values)) ** 2 / values.size ** 2
    power[1:(values.size + 1) // 2] *= 2
    largest = 1 + int(np.argmax(power[1:]))
    if largest != signal_bin:
        raise ValueError(f"the largest tone is in bin {largest}, not {signal_bin}")
    neighbours = [index for index in (signal_bin - 1, signal_bin + 1) if index > 0]
    if power[neighbours].sum() > 1e-4 * power[signal_bin]:
        raise ValueError("the tone is not coherent with the record")
    return power


def error_rms(record, signal_bin):
    """rms of everything but DC and the signal bin: sqrt(sum_{m != 0, k} P_m)."""
    values, signal_bin = check_record(record, signal_bin)
    power = np.abs(np.fft.rfft(values)) ** 2 / values.size ** 2
    power[1:(values.size + 1) // 2] *= 2
    power[0] = 0.0
    power[signal_bin] = 0.0
    return float(np.sqrt(power.sum()))


def sndr_db(record, signal_bin):
    """SNDR = 10 log10(P_k / sum_{m != 0, k} P_m)."""
    power = power_spectrum(record, signal_bin)
    rest = power[1:].sum() - power[signal_bin]
    return float(10 * np.log10(power[signal_bin] / rest))


def sfdr_db(record, signal_bin):
    """SFDR = 10 log10(P_k / max_{m != 0, k} P_m)."""
    power = power_spectrum(record, signal_bin)
    rest = np.delete(power[1:], signal_bin - 1)
    return float(10 * np.log10(power[signal_bin] / rest.max()))


def harmonic_bins(points, signal_bin, count=7):
    """Bins of harmonics 2 to count, folded into 0 to N/2."""
    bins = []
    for order in range(2, count + 1):
        folded = (order * signal_bin) % points
        folded = min(folded, points - folded)
        if folded in (0, signal_bin):
            raise ValueError(f"harmonic {order} folds onto bin {folded}")
        bins.append(folded)
    return bins


def thd_db(record, signal_bin, count=7):
    """THD = 10 log10(sum_h P_(h k) / P_k), harmonics 2 to count, folded."""
    power = power_spectrum(record, signal_bin)
    bins = harmonic_bins(len(record), signal_bin, count)
    return float(10 * np.log10(power[bins].sum() / power[signal_bin]))


def enob(sndr):
    """ENOB = (SNDR - 1.76) / 6.02."""
    return (sndr - 1.76) / 6.02


# STATIC LINEARITY
def linearity(codes, bits=BITS):
    """DNL and INL of codes 1 to 2^bits - 2 from a slow-ramp histogram.

    DNL_k = h_k / mean(h_1 .. h_(2^bits - 2)) - 1 and INL_k = sum_(j <= k) DNL_j, so INL_k is
    the upper transition of code k against the line through the first and last transitions.
    """
    try:
        values = np.asarray(codes)
    except (TypeError, ValueError):
        raise ValueError("codes must be an array of integers") from None
    if values.ndim != 1 or values.size == 0:
        raise ValueError(f"codes must be one-dimensional, got shape {values.shape}")
    if not np.issubdtype(values.dtype, np.integer):
        if not np.issubdtype(values.dtype, np.floating) or not np.all(np.isfinite(values)) \
                or np.any(values != np.round(values)):
            raise ValueError("codes must be whole numbers")
        values = values.astype(np.int64)
    top = (1 << bits) - 1
    if values.min() < 0 or values.max() > top:
        raise ValueError(f"codes must lie in 0 to {top}")
    counts = np.bincount(values, minlength=top + 1)
    if counts[0] == 0 or counts[top] == 0:
        raise ValueError("the ramp does not reach both end codes")
    inner = counts[1:top].astype(float)
    if inner.sum() == 0:
        raise ValueError("the ramp holds no inner code")
    dnl = inner / inner.mean() - 1
    inl = np.cumsum(dnl)
    return np.arange(1, top), dnl, inl


def max_abs(values):
    """max |x|."""
    values = finite_array(values, "values")
    return float(np.max(np.abs(values)))


# ERROR BUDGET
BUDGET_TERMS = ("quantisation", "ktc", "comparator_noise", "sampler", "leakage", "mismatch", "droop")


def static_error(vin, params, seed, effect, step):
    """Input-referred error of a static effect: e_n = T_k(effect) - T_k(ideal) at the nearest k."""
    shift = transition_levels(params, seed, (effect,)) - transition_levels(params, seed, ())
    nearest = np.clip(np.round(vin / step).astype(int), 1, CODES - 1)
    return shift[nearest - 1]


def error_budget(params, seed=1, points=4096, cycles=1987):
    """Each effect alone as an rms error in volts and as SNDR = 10 log10((A^2 / 2) / e_rms^2).

    Terms leave out DC and the signal bin, so offsets and gain errors do not count.
    Comparator noise enters as its own sigma, because a decision error is never larger
    than the comparison margin, as with noise at the input. The entry "all" is the
    model with every effect on, and "sum" adds the terms' powers. Offset and clipping
    have no term, so they show as the gap between the two.
    """
    params = parameters(params)
    vref = params["vref"]
    vin, slope = coherent_sine(points, cycles, vref, params["clock_hz"])
    amplitude = vref / 2 - vref / (2 * CODES)
    signal = amplitude ** 2 / 2
    step = vref / params["weights"].sum()
    streams = random_streams(seed)

    rms = {
        "quantisation": error_rms(convert(vin, slope, params, seed, ()) * step, cycles),
        "ktc": error_rms(ktc_noise(points, params["sample_capacitance"], params["temperature_c"],
                                   streams["ktc"]), cycles),
        "comparator_noise": params["comparator_sigma"],
        "sampler": error_rms(sampled_values(vin, slope, params["tau_vin"], params["tau_s"]), cycles),
        "leakage": error_rms(leakage_drop(vin, params["leakage_vin"], params["leakage_a"],
                                          params["source_resistance"]), cycles),
        "mismatch": error_rms(static_error(vin, params, seed, "mismatch", step), cycles),
        "droop": error_rms(static_error(vin, params, seed, "droop", step), cycles),
    }

    def in_db(error):
        return float("inf") if error == 0 else float(10 * np.log10(signal / error ** 2))

    budget = {term: {"rms_v": float(rms[term]), "sndr_db": in_db(rms[term])} for term in BUDGET_TERMS}
    total = float(np.sqrt(sum(value ** 2 for value in rms.values())))
    budget["sum"] = {"rms_v": total, "sndr_db": in_db(total)}
    codes = convert(vin, slope, params, seed)
    budget["all"] = {"rms_v": error_rms(codes * step, cycles), "sndr_db": sndr_db(codes, cycles)}
    return budget
