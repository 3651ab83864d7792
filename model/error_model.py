"""Lag of the whole chain and the reading's error and noise, from the block runs' parameters."""

import math

import numpy as np

from model.reading_law import KELVIN, ReadingLaw, nf

BOLTZMANN_OVER_Q = 8.617333e-5
CLOCK_HZ = 64e6
CLOCK_RATIO = 354.618
F_REF = CLOCK_HZ / CLOCK_RATIO
SOURCE_PEAK_V = 0.1
# a 1 ms window of 180 periods, four chopping states of 45 with the first 4 of each blanked
WINDOW_PERIODS = 180
CHOP_STATES = 4
BLANK_PERIODS = 4
COUNTED_PERIODS = WINDOW_PERIODS - CHOP_STATES * BLANK_PERIODS
TRIM_WINDOWS = 16
TRIM_POINT = (27.0, 3.3)


# drive lag of the log-domain core

def drive_lag_deg(ratio, x, steps_per_period=512, periods=6):
    """Lag beyond 2 atan(ratio) at the normalised swing x.

    Path 1 obeys tau dw/dt = tanh(u) - tanh(w) with tanh(u) = x sin(wt), u and w being
    voltages over 2 nf VT, and the output voltage is 2 w - u. The lag is the mean over
    rising and falling zero crossings of the output in the last period.
    """
    if x <= 0:
        return 0.0
    if not 0 < x < 1:
        raise ValueError(f"swing x = {x} lies outside 0 to 1")
    step = 2 * math.pi / steps_per_period
    state = x * math.sin(-2 * math.atan(ratio)) / math.sqrt(1 + ratio * ratio)

    def slope(theta, w):
        return (x * math.sin(theta) - math.tanh(w)) / ratio

    theta = 0.0
    lags = []
    last_out = None
    for index in range(steps_per_period * periods):
        k1 = slope(theta, state)
        k2 = slope(theta + step / 2, state + step / 2 * k1)
        k3 = slope(theta + step / 2, state + step / 2 * k2)
        k4 = slope(theta + step, state + step * k3)
        state += step / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
        theta += step
        out = 2 * state - math.atanh(x * math.sin(theta))
        if last_out is not None and index >= steps_per_period * (periods - 1) and (last_out < 0) != (out < 0):
            crossing = theta - step * out / (out - last_out)
            # a rising output follows the input's rising crossing at 0, a falling one its crossing at pi
            input_crossing = 0.0 if out > 0 else math.pi
            lags.append((crossing - input_crossing) % (2 * math.pi))
        last_out = out
    if len(lags) != 2:
        raise ValueError(f"the drive integration found {len(lags)} crossings in its last period")
    return math.degrees(sum(lags) / 2) - math.degrees(2 * math.atan(ratio))


def diode_scale_v(t_c):
    t_kelvin = t_c + KELVIN
    return 2 * nf(t_kelvin) * BOLTZMANN_OVER_Q * t_kelvin


def swing_x(drive_gain, t_c):
    """Normalised current swing from the small-signal gain of the input stage into its diode loads."""
    return SOURCE_PEAK_V * drive_gain / diode_scale_v(t_c)


def swing_from_peak(peak_v, t_c):
    """Normalised current swing from the peak voltage across the diode loads, v = 2 nf VT atanh(x)."""
    if not peak_v > 0:
        raise ValueError(f"no drive swing: {peak_v}")
    return math.tanh(peak_v / diode_scale_v(t_c))


# harmonics

def harmonic_vector(drive, core, k):
    """Lag shift, in rad, of source harmonic k at unit level as a complex number c with shift Im(c e^(j psi)).

    drive[k] and core[k] are (gain, phase rad) at k fref, index 0 the fundamental. Odd harmonics
    move the rising and falling crossings of a channel together, even ones apart, so only odd
    ones reach the mean of the two edges.
    """
    if k % 2 == 0:
        return 0j
    ref_level = drive[k - 1][0] / drive[0][0]
    ref_phase = drive[k - 1][1] - k * drive[0][1]
    sig_level = ref_level * core[k - 1][0] / core[0][0]
    sig_phase = ref_phase + core[k - 1][1] - k * core[0][1]
    # a crossing moves by -r sin(theta) / w in time, so the lag moves by r_ref sin - r_sig sin
    return ref_level * np.exp(1j * ref_phase) - sig_level * np.exp(1j * sig_phase)


# quantisation and jitter of the count

def count_lag_deg(lag_deg, jitter_ref_s, jitter_sig_s, clock_ratio=CLOCK_RATIO, periods=COUNTED_PERIODS,
                  windows=2000, both_edges=True, seed=1):
    """Lag read by phase_acc in each of a number of windows, counting edges of a 64 MHz clock.

    Every comparator edge gets its own Gaussian jitter, and each window starts at a random clock
    phase. The exclusive-or is high from each reference edge to the next signal edge.
    """
    generator = np.random.default_rng(seed)
    period = clock_ratio / CLOCK_HZ
    tick = (0.5 if both_edges else 1.0) / CLOCK_HZ
    edges = 2 * periods
    nominal = np.arange(edges + 1) * period / 2
    start = generator.uniform(0, tick, size=(windows, 1))
    ref = nominal + start + generator.normal(0, jitter_ref_s, size=(windows, edges + 1))
    sig = nominal[:-1] + start + lag_deg / 360 * period + generator.normal(0, jitter_sig_s, size=(windows, edges))
    high = np.floor(sig / tick) - np.floor(ref[:, :-1] / tick)
    total = np.floor(ref[:, -1] / tick) - np.floor(ref[:, 0] / tick)
    return 180 * high.sum(axis=1) / total


def window_noise_deg(spectrum_freq, spectrum_density, window_s):
    """Rms of a window's mean of a noise with the given one-sided density."""
    weight = np.sinc(spectrum_freq * window_s) ** 2
    return math.sqrt(np.trapezoid(spectrum_density ** 2 * weight, spectrum_freq))


def resampled(freq, density, fine):
    """Power density on a finer grid, interpolated on logarithmic axes."""
    power = np.asarray(density, dtype=float) ** 2
    if np.any(np.diff(freq) <= 0) or not np.all(np.isfinite(power)):
        raise ValueError("the noise spectrum is not ordered or not finite")
    return np.exp(np.interp(np.log(fine), np.log(freq), np.log(np.maximum(power, 1e-60))))


def resampled_transfer(freq, gain, phase, fine):
    """Complex transfer on a finer grid: gain interpolated on logarithmic axes, phase on a
    logarithmic frequency axis."""
    gain = np.asarray(gain, dtype=float)
    phase = np.asarray(phase, dtype=float)
    if np.any(gain <= 0) or not np.all(np.isfinite(gain)) or not np.all(np.isfinite(phase)):
        raise ValueError("the transfer has no gain or is not finite")
    magnitude = np.exp(np.interp(np.log(fine), np.log(freq), np.log(gain)))
    return magnitude * np.exp(1j * np.interp(np.log(fine), np.log(freq), phase))


def lag_jitter_s(freq, common, transfer, chain_ref, chain_sig, own_ref, own_sig, gain_ref, gain_sig,
                 drive_peak_v, f_ref=F_REF):
    """Rms time noise of the signal edge against its reference edge, as if new at every edge.

    common is the noise at the core's input, which reaches the reference comparator through
    transfer ref and the signal comparator through transfer sig, each (gain, phase rad) against
    frequency. The signal edge comes a lag later, so this noise enters as
    |h_sig(f) exp(j 2 pi f lag) - h_ref(f)|^2, with each transfer over its gain at fref, and
    cancels near fref. What each comparator input carries beyond it (the core and the couplers'
    and the chopper's own noise on that channel) and each comparator's own noise enter alone.
    Each is carried to its comparator's decision node by that comparator's first stage, over its
    gain at fref. The mean of a period's rising and falling edges weights a noise at f by
    2 sin^2(pi f / (2 fref)), so offsets and slow noise cancel and a white noise keeps its power.
    """
    if not drive_peak_v > 0:
        raise ValueError(f"no drive at the core's input: {drive_peak_v}")
    fine = np.arange(freq[0], freq[-1], f_ref / 50)
    at_ref = np.array([f_ref])
    ref_gain, ref_phase, sig_gain, sig_phase = transfer
    to_ref = resampled_transfer(freq, ref_gain, ref_phase, fine)
    to_sig = resampled_transfer(freq, sig_gain, sig_phase, fine)
    ref_at_fref = resampled_transfer(freq, ref_gain, ref_phase, at_ref)[0]
    sig_at_fref = resampled_transfer(freq, sig_gain, sig_phase, at_ref)[0]
    lag_s = (np.angle(ref_at_fref) - np.angle(sig_at_fref)) % (2 * math.pi) / (2 * math.pi * f_ref)

    def response(gain):
        gain = np.asarray(gain, dtype=float)
        return resampled(freq, gain, fine) / resampled(freq, gain, at_ref)[0]

    response_ref = response(gain_ref)
    response_sig = response(gain_sig)
    peak_ref = drive_peak_v * abs(ref_at_fref)
    peak_sig = drive_peak_v * abs(sig_at_fref)

    common_power = resampled(freq, common, fine)
    ref_alone = np.maximum(resampled(freq, chain_ref, fine) - common_power * np.abs(to_ref) ** 2, 0)
    sig_alone = np.maximum(resampled(freq, chain_sig, fine) - common_power * np.abs(to_sig) ** 2, 0)

    # time shift per volt at each decision node, the signal edge taken a lag later
    ref_edge = np.sqrt(response_ref) * to_ref / peak_ref
    sig_edge = np.sqrt(response_sig) * to_sig * np.exp(2j * np.pi * fine * lag_s) / peak_sig
    difference = common_power * np.abs(sig_edge - ref_edge) ** 2
    difference += (ref_alone + resampled(freq, own_ref, fine)) * response_ref / peak_ref ** 2
    difference += (sig_alone + resampled(freq, own_sig, fine)) * response_sig / peak_sig ** 2

    weight = 2 * np.sin(np.pi * fine / (2 * f_ref)) ** 2
    return math.sqrt(np.trapezoid(difference * weight, fine)) / (2 * math.pi * f_ref)


# lag and error over temperature and supply

class ChainModel:
    """Lag of the chain at each (temperature, supply) point of the block runs.

    point[(t_c, vdd)] holds drive and core, lists of (gain, phase rad) at k fref for k = 1 to 9,
    with phase as ngspice's cph. delay[(t_c, vdd)] holds the mean of the rising and falling
    delays of each comparator in seconds, ref and sig.
    """

    def __init__(self, point, delay, drive, harmonic_level_db=-50.0):
        if TRIM_POINT not in point:
            raise ValueError("the block runs lack the trim point, 27 C and 3.3 V")
        self.point = point
        self.delay = delay
        self.amplitude_scale = 1.0
        self.compression = self.swing_compression({key: run["drive_peak"] for key, run in drive.items()})
        self.drive_scale = self.drive_lag_scale({key: run["core_lag"] for key, run in drive.items()})
        self.harmonic_level = 10 ** (harmonic_level_db / 20)
        self.worst_phase = self.worst_harmonic_phases()

    def core_lag_deg(self, key):
        return -math.degrees(self.point[key]["core"][0][1])

    def swing_compression(self, drive_peak):
        """Large-signal swing over the small-signal one at each temperature of the drive run, as
        a fit in temperature: the pair compresses more where x is larger."""
        ratios = []
        for (t_c, vdd), peak in drive_peak.items():
            if (t_c, vdd) not in self.point:
                raise ValueError(f"the drive run at {t_c:g} C and {vdd:g} V has no small-signal point")
            ratios.append((t_c, swing_from_peak(peak, t_c) / swing_x(self.point[(t_c, vdd)]["drive"][0][0], t_c)))
        if len(ratios) < 3:
            raise ValueError("the drive run needs three temperatures")
        temps, values = zip(*sorted(ratios))
        return np.polyfit(temps, values, 2)

    def drive_lag_scale(self, core_lag):
        """Drive lag of the core's transient over the integrated one, as a fit in temperature.

        The first-order integration over-states the transistors' drive lag by up to a tenth at
        the cold end, so its size at every point is scaled to the input stage and core's own
        transient at three temperatures of the corner's supply.
        """
        scales = []
        for key, lag in core_lag.items():
            integrated = self.drive_term_deg(key, scaled=False)
            if integrated <= 0:
                raise ValueError(f"no drive lag at {key}")
            scales.append((key[0], (lag - self.core_lag_deg(key)) / integrated))
        if len(scales) < 3:
            raise ValueError("the drive run needs three temperatures")
        temps, values = zip(*sorted(scales))
        return np.polyfit(temps, values, 2)

    def swing(self, key):
        x = swing_x(self.point[key]["drive"][0][0], key[0]) * float(np.polyval(self.compression, key[0]))
        return x * self.amplitude_scale

    def drive_term_deg(self, key, scaled=True):
        ratio = math.tan(math.radians(self.core_lag_deg(key)) / 2)
        scale = float(np.polyval(self.drive_scale, key[0])) if scaled else 1.0
        return scale * drive_lag_deg(ratio, self.swing(key))

    def comparator_term_deg(self, key):
        return 360 * F_REF * delay_at(self.delay, key)

    def harmonic_shift(self, key, k):
        return harmonic_vector(self.point[key]["drive"], self.point[key]["core"], k)

    def worst_harmonic_phases(self):
        """Phase of each harmonic that moves the reading most at the hot end after the trim."""
        hot = max(self.point, key=lambda key: (key[0], -abs(key[1] - TRIM_POINT[1])))
        phases = {}
        for k in range(2, 10):
            change = self.harmonic_shift(hot, k) - self.harmonic_shift(TRIM_POINT, k)
            # lag moves by Im(change e^(j psi)), largest at psi = 90 deg - arg(change)
            phases[k] = math.pi / 2 - np.angle(change) if abs(change) > 0 else 0.0
        return phases

    def harmonic_term_deg(self, key):
        total = 0.0
        for k, psi in self.worst_phase.items():
            total += self.harmonic_level * (self.harmonic_shift(key, k) * np.exp(1j * psi)).imag
        return math.degrees(total)

    def terms(self, key):
        return {
            "core": self.core_lag_deg(key),
            "drive": self.drive_term_deg(key),
            "comparator": self.comparator_term_deg(key),
            "harmonics": self.harmonic_term_deg(key),
        }

    def lag_deg(self, key):
        return sum(self.terms(key).values())

    def readings(self, correction):
        law = ReadingLaw(self.lag_deg(TRIM_POINT), correction)
        return {key: law.reading_c(self.lag_deg(key)) for key in sorted(self.point)}

    def errors(self, correction):
        return {key: reading - key[0] for key, reading in self.readings(correction).items()}

    def amplitude_cost_c(self, correction, change=0.01):
        """Largest reading shift when the reference amplitude moves by the given fraction after the trim."""
        law = ReadingLaw(self.lag_deg(TRIM_POINT), correction)
        nominal = {key: law.reading_c(self.lag_deg(key)) for key in self.point}
        self.amplitude_scale = 1.0 + change
        try:
            shifted = {key: law.reading_c(self.lag_deg(key)) for key in self.point}
        finally:
            self.amplitude_scale = 1.0
        return max(abs(shifted[key] - nominal[key]) for key in self.point)

    def slope_deg_per_k(self, t_c, vdd):
        """Local slope of the lag from the neighbouring temperatures at one supply."""
        temps = sorted(key[0] for key in self.point if key[1] == vdd)
        index = temps.index(t_c)
        low = temps[max(index - 1, 0)]
        high = temps[min(index + 1, len(temps) - 1)]
        return (self.lag_deg((high, vdd)) - self.lag_deg((low, vdd))) / (high - low)

    def harmonic_amplitudes_c(self, t_c, vdd):
        """A_k of each harmonic after the trim at one point, in C."""
        slope = self.slope_deg_per_k(t_c, vdd)
        amplitudes = {}
        for k in range(2, 10):
            change = self.harmonic_shift((t_c, vdd), k) - self.harmonic_shift(TRIM_POINT, k)
            amplitudes[k] = math.degrees(self.harmonic_level * abs(change)) / abs(slope)
        return amplitudes


def delay_at(delay, key):
    """Comparator term at a point: the measured one, else the temperature fit at the corner's supply.

    The comparator runs are made at the corner's supply only. With chopping the term moved by at
    most 0.025 ns (0.002 deg) between 3.0 V, 3.3 V and 3.6 V at 27 C at any corner, so it is taken
    as the same at every supply.
    """
    if key in delay:
        return delay[key]
    t_c, _ = key
    by_temp = sorted((k[0], value) for k, value in delay.items() if k[1] == corner_supply(delay))
    if len(by_temp) < 3:
        raise ValueError("the comparator runs need three temperatures at one supply")
    temps, values = zip(*by_temp)
    return float(np.polyval(np.polyfit(temps, values, 2), t_c))


def corner_supply(delay):
    counts = {}
    for _, vdd in delay:
        counts[vdd] = counts.get(vdd, 0) + 1
    return max(counts, key=lambda vdd: (counts[vdd], -abs(vdd - 3.3)))
