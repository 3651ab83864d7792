"""Error after trim and resolution of the chain at one corner and sample, from its block runs."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from model import error_model as em
from model.blocks import END_TEMPS, TEMPS, BlockRunError, BlockRuns
from model.agree import compare, run_transient, transient_deck, trim_agreement
from model.reading_law import ReadingLaw, load_correction
from model.trim import read_figures, runs as trim_runs

NOISE_SIGMAS = 3


def environment():
    try:
        return (os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                float(os.environ["SIGNOFF_VDD"]))
    except KeyError as missing:
        raise BlockRunError(f"{missing.args[0]} is not set") from None


def comparator_keys(corner_vdd):
    return [(t_c, corner_vdd) for t_c in END_TEMPS]


def record_temps():
    """Temperatures of the chain run: the standard seven, or every step from -40 C to 85 C for a record."""
    step = os.environ.get("SIGNOFF_TEMP_STEP")
    if not step:
        return TEMPS
    step = float(step)
    if not 1 <= step <= 65:
        raise BlockRunError(f"temperature step {step} C is outside 1 C to 65 C")
    temps = sorted(set(np.arange(-40.0, 85.0 + 1e-9, step).round(6).tolist()) | set(TEMPS))
    return tuple(temps)


def noise_temps(sample):
    """Temperatures of the noise runs. A mismatch sample needs only the trim point's, for the stored
    reading's noise in its error after trim, because the resolution rows judge the nominal part."""
    return (em.TRIM_POINT[0],) if sample else END_TEMPS


def build(runs, corner_vdd, temps=END_TEMPS):
    points, drive = runs.chain(corner_vdd, temps=record_temps())
    chain_noise = runs.chain_noise(corner_vdd, temps)
    delay = runs.comparators(points, comparator_keys(corner_vdd))
    model = em.ChainModel(points, delay, drive)
    return model, points, chain_noise, delay, drive


def mismatch_sample(header):
    """A mismatch sample's header takes the kit's mismatch sections."""
    return "_mismatch" in Path(header).read_text()


def transistor_chain(runs, header, netlist, points, delay, drive, correction, corner_vdd):
    """The transistor chain's lags beside the model's at the three end temperatures, and both errors
    after the trim at 27 C and 3.3 V, through the agree bench's transient."""
    model = em.ChainModel(points, delay, drive, harmonic_level_db=-200)
    off_trim = abs(corner_vdd - em.TRIM_POINT[1]) > 1e-6
    log = run_transient(runs, transient_deck(header, netlist, runs.options, trim_point=off_trim))
    chain_figures = read_figures(log)
    chain = {name: run for name, run in trim_runs(chain_figures).items() if name != "trim"}
    differences = compare(model, chain, corner_vdd)
    figures = {f"transistor_lag_deg_{tag(key)}": model.lag_deg(key) - value for key, value in differences.items()}
    figures.update({f"difference_deg_{tag(key)}": value for key, value in differences.items()})
    figures["phase_err_deg"] = max(abs(value) for value in differences.values())
    figures.update(trim_agreement(model, chain_figures, correction))
    return figures


def jitter_s(points, chain_noise, comparator_noise, key):
    t_c = key[0]
    freq, own_ref, gain_ref = comparator_noise[t_c]["ref"]
    _, own_sig, gain_sig = comparator_noise[t_c]["sig"]
    runs = chain_noise[t_c]
    for run in ("ab", "ref", "sig", "transfer"):
        if len(runs[run][0]) != len(freq) or not np.allclose(runs[run][0], freq, rtol=1e-6):
            raise BlockRunError("the chain and comparator noise runs have different frequencies")
    peak = em.SOURCE_PEAK_V * points[key]["drive"][0][0]
    return em.lag_jitter_s(freq, runs["ab"][1], runs["transfer"][1:], runs["ref"][1], runs["sig"][1],
                           own_ref, own_sig, gain_ref, gain_sig, peak)


def resolution(model, points, chain_noise, comparator_noise, mirror_noise, corner_vdd, seed, temps=END_TEMPS):
    """Rms reading noise of one window at each of the given temperatures."""
    window_s = em.WINDOW_PERIODS / em.F_REF
    results = {}
    for t_c in temps:
        key = (t_c, corner_vdd)
        lag = model.lag_deg(key)
        jitter = jitter_s(points, chain_noise, comparator_noise, key)
        count = em.count_lag_deg(lag, 0.0, jitter, seed=seed)
        current, freq, density = mirror_noise[t_c]
        # If scales w0, and d lag / d ln w0 is -sin(lag)
        if_lag = math.degrees(math.sin(math.radians(lag)) * em.window_noise_deg(freq, density, window_s) / current)
        lag_rms = math.hypot(float(np.std(count)), if_lag)
        results[t_c] = {
            "jitter_ns": jitter * 1e9,
            "count_rms_deg": float(np.std(count)),
            "if_rms_deg": if_lag,
            "lag_rms_deg": lag_rms,
            "slope_deg_per_k": model.slope_deg_per_k(t_c, corner_vdd),
            "resolution_c_rms": lag_rms / abs(model.slope_deg_per_k(t_c, corner_vdd)),
        }
    return results


def trim_noise_c(model, correction, trim_lag_rms):
    """Largest reading change over the points when the stored reading is off by the given lag."""
    trim_lag = model.lag_deg(em.TRIM_POINT)
    nominal = ReadingLaw(trim_lag, correction)
    shifted = ReadingLaw(trim_lag + trim_lag_rms, correction)
    return {key: abs(shifted.reading_c(model.lag_deg(key)) - nominal.reading_c(model.lag_deg(key)))
            for key in model.point}


def worst_point(errors, trim_noise):
    """Point whose error, with 3 sigma of the stored reading's noise added, is largest."""
    if set(errors) != set(trim_noise) or not errors:
        raise ValueError("errors and trim noise cover different points")
    return max(errors, key=lambda key: abs(errors[key]) + NOISE_SIGMAS * trim_noise[key])


def temperature_tag(t_c):
    return f"{'m' if t_c < 0 else 'p'}{abs(t_c):g}"


def tag(key):
    return f"{temperature_tag(key[0])}_{key[1]:.1f}".replace(".", "v")


def main():
    try:
        folder, header, netlist, corner_vdd = environment()
        seed = int(os.environ.get("SIGNOFF_SEED") or 1)
        runs = BlockRuns(folder, header, netlist)
        sample = mismatch_sample(header)
        temps = noise_temps(sample)
        model, points, chain_noise, delay, drive = build(runs, corner_vdd, temps)
        comparator_noise = runs.comparator_noise(points, corner_vdd, temps=temps)
        mirror_noise = runs.mirror_noise(points, corner_vdd, temps=temps)
        correction = load_correction()
        errors = model.errors(correction)
        noise = resolution(model, points, chain_noise, comparator_noise, mirror_noise, corner_vdd, seed, temps)
        # the transistor chain runs beside the model on the typical corner's mismatch samples, and at
        # another corner when asked (make mismatch-corners)
        asked = float(os.environ.get("SIGNOFF_TRANSISTOR_CHAIN") or 0) > 0.5
        typical = os.environ.get("SIGNOFF_CORNER") == "tt"
        chain = {}
        if sample and (typical or asked):
            chain = transistor_chain(runs, header, netlist, points, delay, drive, correction, corner_vdd)
    except (BlockRunError, ValueError, OSError) as fault:
        sys.exit(f"model: {fault}")

    # the stored reading is the mean of 16 windows, and its noise stays in every later reading
    trim_lag_rms = noise[27.0]["lag_rms_deg"] / math.sqrt(em.TRIM_WINDOWS)
    trim_noise = trim_noise_c(model, correction, trim_lag_rms)
    worst_key = worst_point(errors, trim_noise)

    figures = {
        "trim_error_c": abs(errors[worst_key]) + NOISE_SIGMAS * trim_noise[worst_key],
        "trim_error_systematic_c": max(abs(error) for error in errors.values()),
        "trim_noise_c_rms": trim_noise[worst_key],
        "worst_temp_c": worst_key[0],
        "worst_vdd_v": worst_key[1],
    }
    if not sample:
        figures["resolution_c_rms"] = max(result["resolution_c_rms"] for result in noise.values())
    for t_c, result in noise.items():
        for name, value in result.items():
            figures[f"{name}_{temperature_tag(t_c)}"] = value
    for key in sorted(model.point):
        terms = model.terms(key)
        figures[f"lag_deg_{tag(key)}"] = sum(terms.values())
        figures[f"error_c_{tag(key)}"] = errors[key]
        if key[1] == corner_vdd:
            for name, value in terms.items():
                figures[f"{name}_term_deg_{tag(key)}"] = value
            figures[f"swing_x_{tag(key)}"] = model.swing(key)
    figures["amplitude_cost_c_per_pct"] = model.amplitude_cost_c(correction)
    hot = (max(END_TEMPS), corner_vdd)
    amplitudes = model.harmonic_amplitudes_c(*hot)
    for k, amplitude in amplitudes.items():
        figures[f"harmonic_{k}_a_c"] = amplitude
        figures[f"harmonic_{k}_worst_phase_deg"] = math.degrees(model.worst_phase[k]) % 360
    figures["harmonics_sum_c"] = sum(amplitudes.values())
    figures.update(chain)
    print("note: resolution is estimated from .noise and the counting of a 64 MHz clock on both edges; "
          "the trim error adds 3 sigma of the stored reading's noise")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
