"""Matchline margin and decision error rate of nascam, from block parameters.

Voltages in V, currents in A, capacitances in F, times in s. Each function is one physical quantity; its docstring
gives the equation. The tables (line current against line and gate voltage, capacitance against line voltage,
gate waveforms against time) come from the block simulations of model/bench.py at the corner being modelled.
"""

import dataclasses
import math

import numpy as np

BOLTZMANN = 1.380649e-23
WORDS = 16
RATE_LIMIT = 1e-9          # search error rate that the guard must keep under
STEP = 1e-12               # integration step of the line equations


class ModelError(ValueError):
    """A parameter that the model cannot use: missing, not finite, or out of its table."""


# TABLES
@dataclasses.dataclass(frozen=True)
class CurrentTable:
    """Current out of a line, I(V_line, V_gate), on a grid: current[gate index, line index]."""
    line: np.ndarray
    gate: np.ndarray
    current: np.ndarray

    def __post_init__(self):
        if self.current.shape != (len(self.gate), len(self.line)):
            raise ModelError(f"a current table of {self.current.shape} does not fit {len(self.gate)} gate and {len(self.line)} line points")
        for name, axis in (("line", self.line), ("gate", self.gate)):
            if len(axis) < 2 or np.any(np.diff(axis) <= 0):
                raise ModelError(f"the {name} axis of a current table must rise through at least two points")
        if not np.all(np.isfinite(self.current)):
            raise ModelError("a current table holds a value that is not finite")

    def __call__(self, line, gate):
        """Bilinear interpolation; the line voltage is clamped to the table, the gate voltage too."""
        v = min(max(line, self.line[0]), self.line[-1])
        g = min(max(gate, self.gate[0]), self.gate[-1])
        j = min(int(np.searchsorted(self.gate, g, side="right")) - 1, len(self.gate) - 2)
        share = (g - self.gate[j]) / (self.gate[j + 1] - self.gate[j])
        low = np.interp(v, self.line, self.current[j])
        high = np.interp(v, self.line, self.current[j + 1])
        return float(low + share * (high - low))


@dataclasses.dataclass(frozen=True)
class Waveform:
    """A node voltage against time."""
    time: np.ndarray
    value: np.ndarray

    def __call__(self, at):
        return np.interp(at, self.time, self.value)


# PRECHARGE
def evaluation_level(v_precharge, feedthrough):
    """Line level once PRE has fallen: V_eval = V_pre + dV_PRE (dV_PRE < 0: PRE's fall less the dummy's rise)."""
    return v_precharge + feedthrough


def kt_over_c_noise(capacitance, temp_c):
    """Noise sampled on a line when its precharge device turns off: sigma = sqrt(k T / C)."""
    if capacitance <= 0:
        raise ModelError(f"a line capacitance of {capacitance:.3g} F is not positive")
    return math.sqrt(BOLTZMANN * (temp_c + 273.15) / capacitance)


# CAPACITANCE
def line_capacitance(current_rising, current_falling, slope):
    """Small-signal line capacitance from a ramp up and down at the same voltage: C = (I_up - I_down) / (2 dV/dt).

    I_up and I_down are the currents that the ramp source delivers into the line; the line's own DC current is
    the same in both and cancels.
    """
    if slope <= 0:
        raise ModelError("the ramp slope must be positive")
    capacitance = (np.asarray(current_rising) - np.asarray(current_falling)) / (2 * slope)
    if np.any(capacitance <= 0):
        raise ModelError("a line capacitance came out zero or negative: the ramp currents are swapped or garbled")
    return capacitance


# LINES
def line_voltage(start, stop, v_start, current, capacitance, gate, coupling=0.0, swing=None, excess=None, hold=1.0):
    """Line voltage from start to stop: C(V) dV/dt = -I(V, V_G(t)) - (V / V_hold) I_x(t) + C(V) dV_SL ds/dt.

    current is a CurrentTable (the stack, replica or leakage current out of the line), capacitance a function
    of V, gate a Waveform of the pull-down's gate. coupling is the line's step for a full swing of the
    searchlines (dV_SL), and swing their Waveform normalised from 0 to 1. excess is a Waveform of the current
    that the pull-down draws above its DC value while its inner nodes charge, measured with the line held at
    hold; it scales with the line's voltage. Integrated by Heun's method. Returns (times, volts).
    """
    if stop <= start:
        raise ModelError("the line runs from a start to a later stop")
    count = int(math.ceil((stop - start) / STEP))
    times = start + np.arange(count + 1) * (stop - start) / count
    dt = times[1] - times[0]
    gates = gate(times)
    swings = swing(times) if swing is not None else np.zeros_like(times)
    extras = excess(times) / hold if excess is not None else np.zeros_like(times)
    volts = np.empty_like(times)
    volts[0] = v_start

    def slope(index, v):
        return -(current(v, gates[index]) + v * extras[index]) / capacitance(v)

    for index in range(count):
        kick = coupling * (swings[index + 1] - swings[index])
        first = slope(index, volts[index])
        guess = volts[index] + dt * first + kick
        volts[index + 1] = volts[index] + dt * (first + slope(index + 1, guess)) / 2 + kick
    return times, volts


def level_at(times, volts, at):
    """A line's voltage at LAT's crossing."""
    if not times[0] <= at <= times[-1]:
        raise ModelError(f"LAT at {at * 1e9:.3f} ns falls outside the modelled {times[0] * 1e9:.3f} to {times[-1] * 1e9:.3f} ns")
    return float(np.interp(at, times, volts))


def margin(v_full, v_miss):
    """Matchline margin at LAT: V_full(t_LAT) - V_miss(t_LAT)."""
    return v_full - v_miss


def distances(v_full, v_miss, v_ref):
    """Distances of the two lines from REF at LAT: (V_full - V_REF, V_REF - V_miss)."""
    return v_full - v_ref, v_ref - v_miss


def current_sensitivity(v_scaled, v_nominal, scale):
    """Change of a line's level at LAT per unit relative change of its pull-down current: dV / (dI / I)."""
    return (v_scaled - v_nominal) / scale


# OFFSET AND NOISE
def sample_sigma(values):
    """Sample standard deviation of mismatch samples (n - 1 in the denominator)."""
    values = np.asarray(values, dtype=float)
    if len(values) < 2 or not np.all(np.isfinite(values)):
        raise ModelError("a sigma needs at least two finite samples")
    return float(np.std(values, ddof=1))


def relative_sigma(currents):
    """Relative spread of a current over mismatch samples: sigma(I) / mean(I)."""
    currents = np.asarray(currents, dtype=float)
    mean = float(np.mean(currents))
    if mean <= 0:
        raise ModelError("a pull-down current must flow out of its line")
    return sample_sigma(currents) / mean


def combined_sigma(*sigmas):
    """Independent offsets add in power: sigma = sqrt(sum sigma_i^2)."""
    return math.sqrt(sum(sigma * sigma for sigma in sigmas))


def integrated_noise(frequency, density, window):
    """Input noise of a latch that integrates its input over a window T: sigma^2 = int S(f) sinc^2(pi f T) df.

    density is the input-referred noise in V/sqrt(Hz) at each frequency (from .noise at the latch's
    integrating bias). The trapezoidal rule on the given points; the window's first null must lie inside.
    """
    frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0) or np.any(density < 0):
        raise ModelError("a noise spectrum needs rising frequencies and densities of at least zero")
    if window <= 0 or frequency[-1] * window < 2:
        raise ModelError("the noise spectrum must reach past twice the inverse of the integration window")
    x = np.pi * frequency * window
    weight = np.sinc(x / np.pi) ** 2
    power = density ** 2 * weight
    return math.sqrt(float(np.sum((power[1:] + power[:-1]) * np.diff(frequency)) / 2))


# ERROR RATE
def q_log10(x):
    """log10 of the Gaussian tail Q(x) = erfc(x / sqrt 2) / 2, asymptotic where erfc underflows."""
    if x < 30:
        return math.log10(math.erfc(x / math.sqrt(2)) / 2)
    # Q(x) = phi(x) / x (1 - 1/x^2 + 3/x^4)
    return (-x * x / 2 - math.log(x * math.sqrt(2 * math.pi)) + math.log1p(-1 / x**2 + 3 / x**4)) / math.log(10)


def decision_error_log10(distance, offset, sigma):
    """log10 of one decision's error: P(offset + noise > distance) = Q((distance - mean offset) / sigma)."""
    if sigma <= 0:
        raise ModelError("the decision sigma must be positive")
    return q_log10((distance - offset) / sigma)


def search_error_log10(full_log10, miss_log10, words=WORDS):
    """log10 of a search's error rate with one full match and words - 1 single misses:
    SER = 1 - (1 - p_full) (1 - p_miss)^(words - 1)."""
    p_full, p_miss = 10.0 ** full_log10, 10.0 ** miss_log10
    if max(p_full, p_miss) < 1e-6:
        # 1 - (1 - p)^n = n p for p << 1, and this keeps rates far below double precision's epsilon
        top = max(full_log10, miss_log10 + math.log10(words - 1))
        return top + math.log10(10.0 ** (full_log10 - top) + (words - 1) * 10.0 ** (miss_log10 - top))
    return math.log10(1 - (1 - p_full) * (1 - p_miss) ** (words - 1))


def worse(*searches):
    """Per code, the worse of several searches' predictions: the highest search error rates (offsets and noise
    together and apart), and the least distance from REF in sigmas, with that search's S3 sigma.

    Each search is {code: figures} as predict returns it, over the same codes.
    """
    if not searches or any(set(search) != set(searches[0]) for search in searches):
        raise ModelError("the searches to compare must give figures for the same codes")
    figures = {}
    for code in sorted(searches[0]):
        nearest = min(searches, key=lambda search: search[code]["distance_sigmas"])
        figures[code] = {name: max(search[code][name] for search in searches)
                         for name in ("ser_log10", "offset_log10", "noise_log10")}
        figures[code] |= {"distance_sigmas": nearest[code]["distance_sigmas"], "sigma_s3": nearest[code]["sigma_s3"]}
    return figures


def guard(smallest, rates_log10, limit=RATE_LIMIT):
    """The guard G: the fewest codes above the smallest deciding code whose search error rate is under limit.

    rates_log10 maps code to log10 SER. Returns None where no code at or above the smallest one gets there.
    """
    if smallest not in rates_log10:
        raise ModelError(f"no rate for the smallest deciding code {smallest}")
    for code in sorted(c for c in rates_log10 if c >= smallest):
        if rates_log10[code] < math.log10(limit):
            return code - smallest
    return None


# THE WHOLE MODEL
@dataclasses.dataclass
class Parameters:
    """Block parameters of one corner."""
    temp_c: float
    v_pre_ml: float              # ML with PRE high (DC: precharge device against the bleed)
    v_pre_ref: float
    feedthrough_ml: float        # ML step when PRE falls
    feedthrough_ref: float
    coupling_ml: float           # full-match ML step for the searchlines' rise
    capacitance_ml: object       # C_ML(V), a function
    capacitance_ref: object
    full: CurrentTable           # full-match word's current out of ML (leakage), gate axis: the searchline
    miss: CurrentTable           # single-miss word's current, gate: the missing bit's searchline
    replica: CurrentTable        # REF pull-down, gate: the replica's switched gate
    searchline: Waveform         # the missing bit's searchline at its cells
    replica_gate: Waveform
    replica_excess: Waveform     # replica current above its DC value while its chain charges, REF held
    replica_hold: float          # at this level
    start: float                 # PRE has fallen: the lines start at their evaluation levels
    lat: dict                    # code: LAT's half-supply crossing
    sigma_precharge: float = 0.0      # ML minus REF precharge level, mismatch
    sigma_latch: float = 0.0          # input-referred latch offset
    offset_latch: float = 0.0         # its mean
    spread_stack: float = 0.0         # sigma(I) / I of a compare stack
    spread_replica: float = 0.0       # sigma(I) / I of the REF replica
    noise_latch: float = 0.0          # integrated input noise of the latch


def lines(params, scale_miss=1.0, scale_replica=1.0):
    """The three lines against time up to the slowest code's LAT: full match, single miss and REF."""
    stop = max(params.lat.values()) + 10e-12
    swing = Waveform(params.searchline.time, (params.searchline.value - params.searchline.value[0])
                     / (params.searchline.value.max() - params.searchline.value[0]))

    def scaled(table, scale):
        return table if scale == 1.0 else CurrentTable(table.line, table.gate, table.current * scale)

    v_ml = evaluation_level(params.v_pre_ml, params.feedthrough_ml)
    v_ref = evaluation_level(params.v_pre_ref, params.feedthrough_ref)
    full = line_voltage(params.start, stop, v_ml, params.full, params.capacitance_ml, params.searchline,
                        params.coupling_ml, swing)
    miss = line_voltage(params.start, stop, v_ml, scaled(params.miss, scale_miss), params.capacitance_ml,
                        params.searchline, params.coupling_ml, swing)
    excess = Waveform(params.replica_excess.time, params.replica_excess.value * scale_replica)
    ref = line_voltage(params.start, stop, v_ref, scaled(params.replica, scale_replica), params.capacitance_ref,
                       params.replica_gate, excess=excess, hold=params.replica_hold)
    return full, miss, ref


def levels(params, traces=None):
    """Every code's full-match, single-miss and REF levels at LAT, margin and distances, from the lines of
    params (or from traces, lines(params) already run). Returns {code: figures}."""
    full, miss, ref = traces or lines(params)
    figures = {}
    for code, at in sorted(params.lat.items()):
        v_full, v_miss, v_ref = (level_at(*line, at) for line in (full, miss, ref))
        d_full, d_miss = distances(v_full, v_miss, v_ref)
        figures[code] = {"full": v_full, "miss": v_miss, "ref": v_ref, "margin": margin(v_full, v_miss),
                         "dist_full": d_full, "dist_miss": d_miss}
    return figures


def predict(params, scale=0.01):
    """levels, and every code's sigmas and error rates. Returns {code: figures}."""
    full, miss, ref = lines(params)
    figures = levels(params, (full, miss, ref))
    _, miss_fast, _ = lines(params, scale_miss=1 + scale)
    _, _, ref_fast = lines(params, scale_replica=1 + scale)
    noise = combined_sigma(params.noise_latch, kt_over_c_noise(params.capacitance_ml(full[1][0]), params.temp_c),
                           kt_over_c_noise(params.capacitance_ref(ref[1][0]), params.temp_c))
    for code, at in sorted(params.lat.items()):
        level = figures[code]
        sigma_stack = abs(current_sensitivity(level_at(*miss_fast, at), level["miss"], scale)) * params.spread_stack
        sigma_replica = abs(current_sensitivity(level_at(*ref_fast, at), level["ref"], scale)) * params.spread_replica
        offset_full = combined_sigma(params.sigma_precharge, params.sigma_latch, sigma_replica)
        offset_miss = combined_sigma(offset_full, sigma_stack)
        # a latch offset V_os decides "match" when V_ML - V_REF > V_os
        p_full = decision_error_log10(level["dist_full"], params.offset_latch, combined_sigma(offset_full, noise))
        p_miss = decision_error_log10(level["dist_miss"], -params.offset_latch, combined_sigma(offset_miss, noise))
        # apart: offsets alone (a part's yield, the same in every search) and noise alone (each search afresh)
        offset_only = search_error_log10(decision_error_log10(level["dist_full"], params.offset_latch, offset_full),
                                         decision_error_log10(level["dist_miss"], -params.offset_latch, offset_miss))
        noise_only = search_error_log10(decision_error_log10(level["dist_full"], 0.0, noise),
                                        decision_error_log10(level["dist_miss"], 0.0, noise))
        s3 = combined_sigma(params.sigma_precharge, params.sigma_latch, sigma_stack, sigma_replica)
        if s3 <= 0:
            raise ModelError("the offsets of the precharge pair, latch, stack and replica are all zero")
        level |= {"sigma_stack": sigma_stack, "sigma_replica": sigma_replica, "sigma_s3": s3, "noise": noise,
                  "distance_sigmas": min(level["dist_full"] - params.offset_latch,
                                         level["dist_miss"] + params.offset_latch) / s3,
                  "full_log10": p_full, "miss_log10": p_miss, "ser_log10": search_error_log10(p_full, p_miss),
                  "offset_log10": offset_only, "noise_log10": noise_only}
    return figures
