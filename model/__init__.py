from .converter import (BITS, BUDGET_TERMS, CODES, CYCLES, EFFECTS, STATIC_EFFECTS, WEIGHTS,
                        coherent_sine, convert, dac_voltage, default_decision_times, droop_shift,
                        enob, error_budget, error_rms, harmonic_bins, ktc_noise, ktc_sigma,
                        leakage_drop, linearity, max_abs, mismatched_capacitances, parameters,
                        power_spectrum, ramp, random_streams, sampled_values, search, sfdr_db,
                        sndr_db, tau_at, thd_db, transition_levels)
from .kit import mim_mismatch_coefficient, mim_mismatch_sigma
