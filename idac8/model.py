"""idac8 error model"""

import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy import signal, stats

from idac8 import characterise, commands, measure
from idac8.measure import MeasureError

CODES = 256
GROUP_UNITS = np.array([16] * 15 + [8, 4, 2, 1])
LOAD_OHMS = 500.0
PERIOD = 20e-9
STEPS_PER_PERIOD = 100
TAP_SEGMENT = 7
LIMIT_LSB = 0.5
ARRAYS = 10_000
SFDR_ARRAYS = 1_000
SEED = 1
LONG_POINTS = 4096
LONG_CYCLES = 415
BINS = (39, 63)
MECHANISMS = ("output_resistance", "switched_charge", "loop_walk")
RPPD_NOISE_RANGE = (0.8, 1.25)


@dataclass
class Parameters:
    """The model's inputs; the defaults are an ideal array with a pole and no other mechanism."""
    unit_amps: float = 2.5e-6
    sigma: float = 0.0
    stack_z_ohm: float = math.inf
    gm_over_i: float = 0.0
    pole_s: float = 1e-9
    delay_s: float = 0.0
    charge_on: tuple = (0.0, 0.0)
    charge_off: tuple = (0.0, 0.0)
    walk_response: np.ndarray = field(default_factory=lambda: np.zeros(1))
    noise_period_v2: float = 0.0

    @classmethod
    def from_characterisation(cls, found):
        return cls(unit_amps=found.nominal_unit_a, sigma=found.sigma if found.unit_currents_ua.size else 0.0,
                   stack_z_ohm=found.stack_z_ohm, gm_over_i=found.gm_over_i, pole_s=found.pole_s,
                   delay_s=found.delay_s, charge_on=found.charge_up, charge_off=found.charge_down,
                   walk_response=found.walk_response, noise_period_v2=found.noise_period_v2)


# codes and groups

def groups_on(codes):
    """1 where a group steers to ioutp: segments 0 to 14 (thermometer of d[7:4]), then b3 to b0."""
    codes = np.asarray(codes, dtype=int)
    segments = ((codes[..., None] >> 4) > np.arange(15)).astype(float)
    binary = ((codes[..., None] >> np.array([3, 2, 1, 0])) & 1).astype(float)
    return np.concatenate([segments, binary], axis=-1)


def draw_units(sigma, arrays, count, seed=SEED):
    """Unit currents in units, shape (arrays, count), each drawn with relative sigma."""
    rng = np.random.default_rng(seed)
    return 1 + sigma * rng.standard_normal((arrays, count))


def draw_groups(sigma, arrays, seed=SEED):
    """Group currents in units, shape (arrays, 19), the sums of 255 drawn units."""
    units = draw_units(sigma, arrays, int(GROUP_UNITS.sum()), seed)
    edges = np.concatenate([[0], np.cumsum(GROUP_UNITS)])
    return np.stack([units[:, start:stop].sum(axis=1) for start, stop in zip(edges[:-1], edges[1:])], axis=1)


def tap_on_ioutp(codes):
    """The tapped segment (segment 7) feeds ioutp from code 128 up."""
    return (np.asarray(codes) >> 4) > TAP_SEGMENT


# static levels

def static_currents(groups, codes, parameters, output_resistance=True):
    """ioutp and ioutn in A for each code, shape (..., codes), groups in units of shape (..., 19).

    I_p = I_u sum_k on_k G_k and I_n = I_u sum_k G_k - I_p. The loop holds the replica, whose
    drain sits on the tap, so only the side away from the tap moves: each of its units sees
    dV = V_side - V_tap more across its stack than the replica, and I_side <- I_side (1 - dV / (I_u Z)).
    """
    on = groups_on(codes)
    groups = np.asarray(groups, dtype=float)[..., None, :]
    positive = (on * groups).sum(axis=-1) * parameters.unit_amps
    negative = groups.sum(axis=-1) * parameters.unit_amps - positive
    if not output_resistance or math.isinf(parameters.stack_z_ohm):
        return positive, negative
    unit_volts = parameters.unit_amps * parameters.stack_z_ohm
    tap_p = tap_on_ioutp(codes)
    current_p, current_n = positive, negative
    for _ in range(4):
        volts_p, volts_n = current_p * LOAD_OHMS, current_n * LOAD_OHMS
        tap = np.where(tap_p, volts_p, volts_n)
        current_p = positive * (1 - (volts_p - tap) / unit_volts)
        current_n = negative * (1 - (volts_n - tap) / unit_volts)
    return current_p, current_n


def endpoint_errors(levels):
    """INL and DNL in LSB against the endpoint line of each record of levels on the last axis."""
    count = levels.shape[-1]
    lsb = (levels[..., -1:] - levels[..., :1]) / (count - 1)
    line = levels[..., :1] + lsb * np.arange(count)
    return (levels - line) / lsb, np.diff(levels, axis=-1) / lsb - 1


def judge(outputs, limit=LIMIT_LSB):
    """For each array: INL and DNL of every output within the limit, every output monotonic,
    and the worst |INL| and |DNL| over the outputs. outputs holds level records (arrays, codes)."""
    worst_inl = worst_dnl = 0
    monotonic = True
    for levels in outputs:
        inl, dnl = endpoint_errors(levels)
        worst_inl = np.maximum(worst_inl, np.abs(inl).max(axis=-1))
        worst_dnl = np.maximum(worst_dnl, np.abs(dnl).max(axis=-1))
        monotonic = monotonic & (dnl > -1).all(axis=-1)
    return (worst_inl <= limit) & (worst_dnl <= limit), monotonic, worst_inl, worst_dnl


def linearity(parameters, arrays=ARRAYS, seed=SEED, limit=LIMIT_LSB):
    """Shares in % of arrays with INL and DNL within the limit and of monotonic arrays, with
    each array's worst |INL| and |DNL| over both outputs."""
    groups = draw_groups(parameters.sigma, arrays, seed)
    passed, monotonic, worst_inl, worst_dnl = judge(static_currents(groups, np.arange(CODES), parameters), limit)
    return 100 * passed.mean(), 100 * monotonic.mean(), worst_inl, worst_dnl


def yield_interval(share_pct, arrays=ARRAYS, confidence=0.95):
    """Clopper-Pearson interval in % of a share drawn from the given number of arrays."""
    passed = int(round(share_pct / 100 * arrays))
    interval = stats.binomtest(passed, arrays).proportion_ci(confidence_level=confidence)
    return 100 * interval.low, 100 * interval.high


# dynamic output

def period_means(codes, parameters, groups=None, mechanisms=MECHANISMS, noise_seed=None):
    """Mean of V_p - V_n over each clock period of a periodic code record, shape (..., len(codes)).

    The static target is scaled by 1 - (gm/I) sum_m h(m) dV_tap(k - m), the vg walk h after
    each step of the tap. Each unit that changes side adds its charge q(V_p - V_n) at the
    edge. V_p - V_n follows the target through one pole tau from a delay d after the edge,
    and a charge q jumps it by q R_L / tau. Thermal noise adds a seeded Gaussian term with
    the period variance from .noise. The record is played twice and the second pass kept,
    so that it starts in steady state.
    """
    if groups is None:
        groups = GROUP_UNITS.astype(float)
    count = len(codes)
    record = np.tile(np.asarray(codes, dtype=int), 2)
    current_p, current_n = static_currents(groups, record, parameters, "output_resistance" in mechanisms)
    volts_p, volts_n = current_p * LOAD_OHMS, current_n * LOAD_OHMS
    target = volts_p - volts_n

    if "loop_walk" in mechanisms:
        tap = np.where(tap_on_ioutp(record), volts_p, volts_n)
        steps = np.diff(tap, axis=-1, prepend=tap[..., -1:])
        walk = signal.lfilter(parameters.walk_response, [1.0], steps, axis=-1)
        target = target * (1 - parameters.gm_over_i * walk)

    kick = np.zeros_like(target)
    if "switched_charge" in mechanisms:
        on = groups_on(record)
        moved = (on - np.roll(on, 1, axis=0)) * np.asarray(groups, dtype=float)[..., None, :]
        across = np.roll(target, 1, axis=-1)
        to_p = np.clip(moved, 0, None).sum(axis=-1)
        to_n = np.clip(-moved, 0, None).sum(axis=-1)
        charge = (to_p * (parameters.charge_on[0] + parameters.charge_on[1] * across)
                  + to_n * (parameters.charge_off[0] + parameters.charge_off[1] * -across))
        kick = charge * LOAD_OHMS / parameters.pole_s

    # one pole on a fine grid: the target changes and the charge lands a delay after each edge
    steps = STEPS_PER_PERIOD
    shift = min(max(int(round(parameters.delay_s / PERIOD * steps)), 0), steps - 1)
    fine_target = np.roll(np.repeat(target, steps, axis=-1), shift, axis=-1)
    fine_kick = np.zeros_like(fine_target)
    fine_kick[..., shift::steps] = kick
    decay = math.exp(-PERIOD / steps / parameters.pole_s)
    # v[n] = decay v[n-1] + (1 - decay) u[n-1] + kick[n]: the value at the start of sub-step n
    start = signal.lfilter([0.0, 1 - decay], [1.0, -decay], fine_target, axis=-1)
    start = start + signal.lfilter([1.0], [1.0, -decay], fine_kick, axis=-1)
    # mean over a sub-step of an exponential from start towards the target
    share = parameters.pole_s * steps / PERIOD * (1 - decay)
    fine_mean = fine_target + (start - fine_target) * share
    means = fine_mean.reshape(*fine_mean.shape[:-1], 2 * count, steps).mean(axis=-1)[..., count:]

    if noise_seed is not None and parameters.noise_period_v2 > 0:
        rng = np.random.default_rng(noise_seed)
        means = means + math.sqrt(parameters.noise_period_v2) * rng.standard_normal(means.shape)
    return means


def spectrum(samples):
    return np.fft.rfft(samples - np.mean(samples, axis=-1, keepdims=True), axis=-1)


def sfdr_db(samples, signal_bin):
    """The signal bin against the largest other bin from 1 to N/2, in dB."""
    power = np.abs(spectrum(samples)) ** 2
    spurs = np.delete(power[..., 1:], signal_bin - 1, axis=-1)
    return 10 * np.log10(power[..., signal_bin] / np.maximum(spurs.max(axis=-1), power[..., signal_bin] * 1e-30))


def mechanism_terms(parameters, bins=BINS):
    """Complex term in each bin, against the signal bin, of quantization (through the pole and
    delay) and of each mechanism alone added to it; and the whole model's term."""
    codes = measure.sine_codes()
    base = spectrum(period_means(codes, parameters, mechanisms=()))
    signal_bin = measure.SINE_CYCLES
    terms = {"quantization": base[list(bins)] / base[signal_bin]}
    for name in MECHANISMS:
        alone = spectrum(period_means(codes, parameters, mechanisms=(name,)))
        terms[name] = (alone[list(bins)] - base[list(bins)]) / base[signal_bin]
    whole = spectrum(period_means(codes, parameters))
    terms["total"] = whole[list(bins)] / whole[signal_bin]
    return terms


def sine_sfdr(parameters):
    """SFDR of the test sine through the nominal array and every mechanism, without noise."""
    return float(sfdr_db(period_means(measure.sine_codes(), parameters), measure.SINE_CYCLES))


def long_sfdr(parameters):
    """SFDR of a 4096-point sine of 415 cycles with the thermal noise added, nominal array."""
    codes = measure.sine_codes(LONG_POINTS, LONG_CYCLES)
    return float(sfdr_db(period_means(codes, parameters, noise_seed=SEED), LONG_CYCLES))


def mismatch_sfdr(parameters, arrays=SFDR_ARRAYS, seed=SEED + 1, chunk=100):
    """SFDR of the test sine over mismatch arrays, every mechanism, no noise."""
    figures = []
    for first in range(0, arrays, chunk):
        groups = draw_groups(parameters.sigma, min(chunk, arrays - first), seed + first)
        figures.append(sfdr_db(period_means(measure.sine_codes(), parameters, groups), measure.SINE_CYCLES))
    return np.concatenate(figures)


# bench

def _report(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def decibels(value):
    return 20 * math.log10(max(abs(value), 1e-15))


def characterised(folder, mismatch=True):
    """Run the block simulations and check that the noise figure can be trusted."""
    found = characterise.run(folder, mismatch)
    low, high = RPPD_NOISE_RANGE
    if not low <= found.rppd_noise_ratio <= high:
        raise MeasureError(f"rppd gives {found.rppd_noise_ratio:.3g} of 4kTR in .noise, so the noise figure "
                           "cannot be trusted")
    return found


def print_parameters(found):
    _report("unit_ua", found.nominal_unit_a * 1e6)
    if found.unit_currents_ua.size:
        _report("unit_sigma_pct", found.sigma * 100)
        _report("unit_mean_ua", found.unit_ua)
    _report("unit_z_mohm", found.unit_z_ohm / 1e6)
    _report("stack_z_mohm", found.stack_z_ohm / 1e6)
    _report("gm_over_i", found.gm_over_i)
    _report("pole_ns", found.pole_s * 1e9)
    _report("delay_ns", found.delay_s * 1e9)
    _report("charge_on_fc", found.charge_up[0] * 1e15)
    _report("charge_on_fc_per_v", found.charge_up[1] * 1e15)
    _report("charge_off_fc", found.charge_down[0] * 1e15)
    _report("charge_off_fc_per_v", found.charge_down[1] * 1e15)
    _report("vg_walk_uv", found.walk_peak_v * 1e6)
    _report("rppd_noise_ratio", found.rppd_noise_ratio)
    print("the noise figures below are estimates from .noise at one held code", flush=True)
    _report("noise_nv_per_rthz", math.sqrt(found.noise_v2_per_hz) * 1e9)
    _report("noise_period_uv", math.sqrt(found.noise_period_v2) * 1e6)


def bench(folder):
    """The model bench: block simulations at the corner, then yield, spectra and R7's terms."""
    found = characterised(folder)
    print_parameters(found)
    parameters = Parameters.from_characterisation(found)

    share, monotonic, worst_inl, worst_dnl = linearity(parameters)
    low, high = yield_interval(share)
    _report("yield_pct", share)
    print(f"yield 95 % interval {low:.2f} to {high:.2f} % over {ARRAYS} arrays", flush=True)
    _report("monotonic_pct", monotonic)
    _report("inl_median_lsb", float(np.median(worst_inl)))
    _report("inl_p99_lsb", float(np.percentile(worst_inl, 99)))
    _report("dnl_median_lsb", float(np.median(worst_dnl)))
    _report("dnl_p99_lsb", float(np.percentile(worst_dnl, 99)))
    np.savetxt(Path(folder, "model_arrays.txt"), np.column_stack([worst_inl, worst_dnl]),
               header="worst |INL| and |DNL| in LSB of each drawn array")

    _report("sfdr_db", sine_sfdr(parameters))
    _report("sfdr_long_db", long_sfdr(parameters))
    _report("sfdr_mismatch_p1_db", float(np.percentile(mismatch_sfdr(parameters), 1)))
    for name, values in mechanism_terms(parameters).items():
        for number, value in zip(BINS, values):
            _report(f"bin{number}_{name}_dbc", decibels(value))
            _report(f"bin{number}_{name}_deg", math.degrees(np.angle(value)))


def sine_bench(folder):
    """The transistor sine, then the model's SFDR of the same sine at the same corner beside it."""
    transistor = commands.sine(folder)
    found = characterised(folder, mismatch=False)
    print_parameters(found)
    parameters = Parameters.from_characterisation(found)
    means = period_means(measure.sine_codes(), parameters)
    np.savetxt(Path(folder, "model_sine.txt"), means, header="model V_p - V_n in V, mean of each period")
    modelled = float(sfdr_db(means, measure.SINE_CYCLES))
    _report("model_sfdr_db", modelled)
    _report("sfdr_gap_db", abs(modelled - transistor))
