"""Reading law: the all-pass lag turned into temperature after a one-point trim."""

import json
import math
from pathlib import Path

KELVIN = 273.15
T_TRIM = 300.15
NF_27C = 1.018
NF_TC = 1.5e-4

CONSTANTS = Path(__file__).with_name("law_constants.json")


def nf(t_kelvin):
    return NF_27C * (1 + NF_TC * (t_kelvin - T_TRIM))


def nf_t_inverse(product):
    # nf(T) T = product is a quadratic in T with one positive root
    a = NF_27C * NF_TC
    b = NF_27C * (1 - NF_TC * T_TRIM)
    return (-b + math.sqrt(b * b + 4 * a * product)) / (2 * a)


def check_lag(lag_deg):
    if not isinstance(lag_deg, (int, float)) or not math.isfinite(lag_deg):
        raise ValueError(f"lag is not a number: {lag_deg!r}")
    if not 0 < lag_deg < 180:
        raise ValueError(f"lag {lag_deg} deg lies outside 0 to 180 deg")
    return float(lag_deg)


class ReadingLaw:
    """tan(lag / 2) = w / w0(T), with w0 proportional to 1 / (nf(T) T).

    The trim reading fixes w / w0 at 27 C. The correction, a quadratic in the
    ideal reading's distance from 27 C, carries the systematic terms (drive lag,
    base currents, comparator delays) fitted once on the typical design.
    """

    def __init__(self, trim_lag_deg, correction=(0.0, 0.0)):
        self.trim_lag_deg = check_lag(trim_lag_deg)
        if len(correction) != 2 or not all(isinstance(c, (int, float)) and math.isfinite(c) for c in correction):
            raise ValueError(f"correction must be two numbers: {correction!r}")
        self.linear, self.quadratic = correction
        self.scale = math.tan(math.radians(self.trim_lag_deg) / 2) / (nf(T_TRIM) * T_TRIM)

    def ideal_kelvin(self, lag_deg):
        ratio = math.tan(math.radians(check_lag(lag_deg)) / 2)
        return nf_t_inverse(ratio / self.scale)

    def reading_c(self, lag_deg):
        offset = self.ideal_kelvin(lag_deg) - T_TRIM
        return offset + self.linear * offset + self.quadratic * offset ** 2 + T_TRIM - KELVIN


def ideal_lag_deg(t_kelvin, ratio_at_trim=1.0):
    """Lag of the ideal core whose w / w0 is ratio_at_trim at 27 C."""
    ratio = ratio_at_trim * nf(t_kelvin) * t_kelvin / (nf(T_TRIM) * T_TRIM)
    return math.degrees(2 * math.atan(ratio))


def load_correction(path=CONSTANTS):
    data = json.loads(Path(path).read_text())
    try:
        correction = (float(data["linear"]), float(data["quadratic"]))
    except (KeyError, TypeError, ValueError) as fault:
        raise ValueError(f"{path}: no usable correction ({fault})") from None
    if not all(math.isfinite(c) for c in correction):
        raise ValueError(f"{path}: correction is not finite")
    return correction


def fit_correction(points, trim_lag_deg):
    """Least-squares linear and quadratic terms from (temperature C, lag deg) pairs."""
    law = ReadingLaw(trim_lag_deg)
    rows = []
    for t_c, lag in points:
        offset = law.ideal_kelvin(lag) - T_TRIM
        rows.append((offset, offset ** 2, (t_c + KELVIN - T_TRIM) - offset))
    if len([r for r in rows if abs(r[0]) > 1.0]) < 2:
        raise ValueError("the fit needs at least two temperatures away from 27 C")
    s11 = sum(r[0] * r[0] for r in rows)
    s12 = sum(r[0] * r[1] for r in rows)
    s22 = sum(r[1] * r[1] for r in rows)
    b1 = sum(r[0] * r[2] for r in rows)
    b2 = sum(r[1] * r[2] for r in rows)
    det = s11 * s22 - s12 * s12
    return ((b1 * s22 - b2 * s12) / det, (s11 * b2 - s12 * b1) / det)
