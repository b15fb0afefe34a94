"""idac8 block simulations for the error model"""

import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from idac8 import measure, spice, stimulus
from idac8.spice import SimulationError
from idac8.measure import MeasureError

MISMATCH_SEEDS = range(1, 41)
SIGMA_RANGE_PCT = (0.2, 5.0)
UNIT_DRAIN = 0.55
BOLTZMANN = 1.380649e-23

STACK_CODE = 127
STACK_VOLTS = (0.15, 0.17)
STEP_EDGE = 10e-9
STEP_HOLD = 60e-9
WALK_HOLD = 200e-9
STEP_MAX_STEP = 0.1e-9
FORCED_EDGE = 10e-9
FORCED_HOLD = 30e-9
FORCED_MAX_STEP = 0.2e-9
FORCED_CASES = ((0.16, 0.16), (0.32, 0.0), (0.0, 0.32))
NOISE_CODE = 255
NOISE_BAND = (1e3, 1e9)
PERIOD = 20e-9

_MOS_SECTION = re.compile(r"^(\.lib\s+\S*cornerMOS(?:lv|hv)\.lib\s+)(mos_\w+?)(_mismatch)?[ \t]*$", re.I | re.M)
_SEED = re.compile(r"^(\.option\b.*?\bseed\s*=\s*)\d+", re.I | re.M)


@dataclass
class Characterisation:
    unit_currents_ua: np.ndarray
    nominal_unit_a: float
    unit_z_ohm: float
    stack_z_ohm: float
    gm_over_i: float
    pole_s: float
    delay_s: float
    charge_up: tuple
    charge_down: tuple
    walk_response: np.ndarray
    walk_peak_v: float
    noise_v2_per_hz: float
    noise_period_v2: float
    rppd_noise_ratio: float

    @property
    def unit_ua(self):
        return float(np.mean(self.unit_currents_ua))

    @property
    def sigma(self):
        return float(np.std(self.unit_currents_ua, ddof=1) / np.mean(self.unit_currents_ua))


# headers

def mismatch_header(text, seed):
    """The corner header with every MOS library section switched to its _mismatch variant and the given seed."""
    switched, count = _MOS_SECTION.subn(lambda match: f"{match[1]}{match[2]}_mismatch", text)
    if count == 0:
        raise SimulationError("the header names no MOS library section to switch to its mismatch variant")
    switched, seeds = _SEED.subn(lambda match: f"{match[1]}{seed}", switched)
    if seeds == 0:
        switched += f"\n.option seed={seed}\n"
    return switched


def check_sigma(currents):
    """Mean and sigma/mean of the unit currents; equal currents or a sigma outside 0.2 to 5 % fail."""
    currents = np.asarray(currents, dtype=float)
    if currents.size < 2 or not np.all(np.isfinite(currents)):
        raise MeasureError("the unit runs gave fewer than two finite currents")
    if np.ptp(currents) == 0:
        raise MeasureError(f"the {currents.size} unit currents are equal, so the runs drew no mismatch")
    mean = float(np.mean(currents))
    sigma_pct = float(np.std(currents, ddof=1) / mean * 100)
    low, high = SIGMA_RANGE_PCT
    if not low <= sigma_pct <= high:
        raise MeasureError(f"unit sigma/mean is {sigma_pct:.3g} %, outside {low:g} to {high:g} %")
    return mean, sigma_pct


# decks

def _unit_deck(header_path, netlist, body):
    lines = [f".include {header_path}", f".include {netlist}"]
    reference = [f"xref{k} vg vg vcas vdd idac8_unit" for k in range(64)]
    return "\n".join(["* idac8 unit", *lines, *reference, "iref vg 0 160u", "vdd vdd 0 {vdd}",
                      "vcas vcas 0 {vdd-0.71}", body, ".end", ""])


def unit_currents(folder):
    """Unit current in uA at each of the 40 mismatch seeds, one ngspice run each."""
    header = spice.environment_path("SIGNOFF_HEADER").read_text()
    netlist = spice.environment_path("SIGNOFF_NETLIST")
    body = "\n".join(["xdut d vg vcas vdd idac8_unit", f"vd d 0 {UNIT_DRAIN}",
                      spice.control(["op", "wrdata unit_SEED.txt i(vd)"])])
    currents = []
    for seed in MISMATCH_SEEDS:
        header_path = Path(folder, f"header_mismatch_{seed}.spice")
        header_path.write_text(mismatch_header(header, seed))
        name = f"unit_{seed}"
        spice.simulate(folder, name, _unit_deck(header_path, netlist, body.replace("SEED", str(seed))))
        names, table = measure.read_table(Path(folder, f"{name}.txt"), 2)
        currents.append(float(table[0, 1]) * 1e6)
    return np.array(currents)


def unit_small_signal(folder):
    """Current, output resistance at the drain and gm/I of one nominal unit, from two DC sweeps."""
    header = spice.environment_path("SIGNOFF_HEADER")
    netlist = spice.environment_path("SIGNOFF_NETLIST")
    step = 0.01
    body = "\n".join([
        "xdut d gate vcas vdd idac8_unit", f"vd d 0 {UNIT_DRAIN}", "vgate gate vg 0",
        spice.control([f"dc vd {UNIT_DRAIN - step:g} {UNIT_DRAIN + step:g} {step:g}",
                           "wrdata unit_drain.txt i(vd)",
                           "dc vgate -0.001 0.001 0.001", "wrdata unit_gate.txt i(vd)"])])
    spice.simulate(folder, "unit_small_signal", _unit_deck(header, netlist, body))
    names, drain = measure.read_table(Path(folder, "unit_drain.txt"), 2)
    names, gate = measure.read_table(Path(folder, "unit_gate.txt"), 2)
    if drain.shape[0] != 3 or gate.shape[0] != 3:
        raise MeasureError("the unit sweeps do not hold three points each")
    current = drain[1, 1]
    slope = (drain[2, 1] - drain[0, 1]) / (2 * step)
    if current <= 0 or slope >= 0:
        raise MeasureError("the unit current does not fall as its drain rises")
    gm_over_i = (gate[0, 1] - gate[2, 1]) / 0.002 / current
    if not gm_over_i > 0:
        raise MeasureError("the unit current does not fall as its gate rises")
    return float(current), -1 / slope, float(gm_over_i)


def _analog(title, body, code):
    """A deck of the analog part at trim code 32 whose operating point takes the code."""
    return spice.analog_deck(title, body, codes=code, trim_code=32)


def stack_resistance(folder):
    """Output resistance of one unit seen from the output, through its switch, with the loop closed.

    At code STACK_CODE the tapped segment feeds ioutn, which keeps its load, while ioutp is
    swept by a source: the loop holds the tap side, so the change of ioutp's current is the
    change of its units' currents, which the model needs for the side away from the tap.
    """
    low, high = STACK_VOLTS
    # two operating points, because a DC sweep would start without the guide
    points = []
    for index, volts in enumerate((low, high)):
        points += [f"alter vout dc={volts:g}", "op", f"wrdata stack{index}.txt i(vout)"]
    body = "\n".join([spice.code_inputs(STACK_CODE), spice.fixed_trim(32), spice.loads(forced=True),
                      spice.control(points)])
    spice.simulate(folder, "stack", _analog("Output resistance through the switches", body, STACK_CODE))
    rows = [measure.read_table(Path(folder, f"stack{index}.txt"), 2)[1] for index in range(2)]
    if any(row.shape[0] != 1 for row in rows):
        raise MeasureError("the stack points do not hold one value each")
    table = np.array([[volts, row[0, 1]] for volts, row in zip((low, high), rows)])
    fall = table[0, 1] - table[1, 1]
    if not table[0, 1] > 0 or not fall > 0:
        raise MeasureError("the output current does not fall as ioutp rises")
    return STACK_CODE * (high - low) / fall


def _pwl_inputs(events):
    """Driver inputs as PWL sources with 50 ps edges; events are (time, code) with the first at time 0."""
    lines = []
    for k in range(19):
        levels = ["{vdd}" if stimulus.driver_levels(code)[k] else "0" for _, code in events]
        points = [f"0 {levels[0]}"]
        for index in range(1, len(events)):
            time = events[index][0]
            points += [f"{time:.4g} {levels[index - 1]}", f"{time + 50e-12:.4g} {levels[index]}"]
        lines.append(f"vin{k} in{k} 0 pwl({' '.join(points)})")
    return "\n".join(lines)


def output_step(folder):
    """Output pole and delay from a full-scale step into the loads, and the vg walk after a tap step.

    Code 0 to 255 at STEP_EDGE, then 255 to 128 after STEP_HOLD, which moves the tap (on
    ioutp at both codes) by about -0.16 V; vg is then followed for WALK_HOLD.
    """
    tap_edge = STEP_EDGE + STEP_HOLD
    stop = tap_edge + WALK_HOLD
    events = [(0, 0), (STEP_EDGE, 255), (tap_edge, 128)]
    body = "\n".join([_pwl_inputs(events), spice.fixed_trim(32), spice.loads(),
                      spice.control(["save v(loadp) v(vg)", f"tran 0.02n {stop:.4g} 0 {STEP_MAX_STEP:.4g}",
                                         "wrdata step.txt v(loadp) v(vg)"])])
    spice.simulate(folder, "step", _analog("Full-scale step and tap step", body, 0))
    table = measure.read_table(Path(folder, "step.txt"), 3)[1]
    time, outp, gate = (table[:, k] for k in range(3))

    # final vg at code 128
    body = "\n".join([spice.code_inputs(128), spice.fixed_trim(32), spice.loads(),
                      spice.control(["op", "wrdata hold.txt v(vg)"])])
    spice.simulate(folder, "hold", _analog("Code 128 held", body, 128))
    final_gate = float(measure.read_table(Path(folder, "hold.txt"), 2)[1][0, 1])

    # pole and delay from the 10, 50 and 90 % crossings of ioutp
    window = (time >= STEP_EDGE) & (time <= tap_edge)
    low, high = outp[time <= STEP_EDGE][-1], outp[window][-1]
    crossings = []
    for fraction in (0.1, 0.5, 0.9):
        level = low + fraction * (high - low)
        above = np.nonzero(window & (outp >= level))[0]
        if above.size == 0 or above[0] == 0:
            raise MeasureError(f"ioutp never crosses {fraction:.0%} of its step")
        k = above[0]
        crossings.append(time[k - 1] + (level - outp[k - 1]) / (outp[k] - outp[k - 1]) * (time[k] - time[k - 1]))
    pole = (crossings[2] - crossings[0]) / math.log(9)
    delay = crossings[1] - STEP_EDGE - pole * math.log(2)
    if not pole > 0:
        raise MeasureError("the output step gives no positive time constant")

    # vg walk per volt of tap step, as period means after the edge
    tap_step = outp[-1] - high
    if abs(tap_step) < 0.05:
        raise MeasureError("the tap step moves the tap by less than 50 mV")
    periods = int(round(WALK_HOLD / PERIOD))
    response = np.array([measure.window_mean(time, gate - final_gate, tap_edge + k * PERIOD,
                                             tap_edge + (k + 1) * PERIOD) for k in range(periods)]) / tap_step
    peak = float(np.interp(tap_edge + 10e-9, time, gate) - final_gate)
    return pole, delay, response, peak


def switched_charge(folder, delay):
    """Differential charge error of one switched unit, against an ideal step delay after the input edge.

    Segment 0 is switched on and off with both outputs held by sources at each case of
    FORCED_CASES. Returns (offset, slope) fits in C and C/V, against the voltage that the
    unit's common node crosses, for turning on (to ioutp) and off (to ioutn).
    """
    on, off = [], []
    for index, (high_side, low_side) in enumerate(FORCED_CASES):
        events = [(0, 0), (FORCED_EDGE, 16), (FORCED_EDGE + FORCED_HOLD, 0)]
        stop = FORCED_EDGE + 2 * FORCED_HOLD
        body = "\n".join([_pwl_inputs(events), spice.fixed_trim(32),
                          f"vforcep ioutp 0 {high_side:g}", f"vforcen ioutn 0 {low_side:g}",
                          spice.control(["save i(vforcep) i(vforcen)",
                                             f"tran 0.01n {stop:.4g} 0 {FORCED_MAX_STEP:.4g}",
                                             f"wrdata forced{index}.txt i(vforcep) i(vforcen)"])])
        spice.simulate(folder, f"forced{index}", _analog("Segment 0 into forced outputs", body, 0))
        table = measure.read_table(Path(folder, f"forced{index}.txt"), 3)[1]
        time = table[:, 0]
        difference = table[:, 1] - table[:, 2]
        edges = (FORCED_EDGE, FORCED_EDGE + FORCED_HOLD)
        levels = [measure.window_mean(time, difference, edge - 5e-9, edge) for edge in edges]
        levels.append(measure.window_mean(time, difference, stop - 5e-9, stop))
        bounds = (edges[0] - 5e-9, edges[1] - 5e-9, stop)
        for number, (edge, before, after) in enumerate(zip(edges, levels, levels[1:])):
            # the ideal step's integral is taken exactly, so that the charge does not hang on where
            # the time steps fall about its edge
            start, end, step = bounds[number], bounds[number + 1], edge + delay
            total = measure.window_mean(time, difference, start, end) * (end - start)
            charge = (total - before * (step - start) - after * (end - step)) / 16
            crossed = (high_side - low_side) if number == 0 else (low_side - high_side)
            (on if number == 0 else off).append((crossed, charge))
    fits = []
    for points in (on, off):
        volts, charges = np.array(points).T
        slope, offset = np.polyfit(volts, charges, 1)
        fits.append((float(offset), float(slope)))
    return fits[0], fits[1]


def output_noise(folder):
    """Differential output noise at code NOISE_CODE from .noise: the density at 1 MHz in V^2/Hz and
    the variance in V^2 of a mean over one clock period, the density weighted by sinc^2(f T).

    The loads are made noiseless so that only the macro's own devices count. This is an
    estimate: ngspice has no periodic noise analysis, its devices are silent in transient,
    and the code that switches units from one output to the other is held at one value.
    """
    low, high = NOISE_BAND
    body = "\n".join([spice.code_inputs(NOISE_CODE), spice.fixed_trim(32),
                      "rloadp ioutp 0 500 noisy=0", "cloadp ioutp 0 2p",
                      "rloadn ioutn 0 500 noisy=0", "cloadn ioutn 0 2p",
                      "vprobe probe 0 0 ac 1", "rprobe probe 0 1k noisy=0", ".options klu=0",
                      spice.control([f"noise v(ioutp,ioutn) vprobe dec 20 {low:g} {high:g}", "setplot noise1",
                                         "wrdata noise.txt onoise_spectrum"])])
    spice.simulate(folder, "noise", _analog("Output noise", body, NOISE_CODE))
    table = measure.read_table(Path(folder, "noise.txt"), 2)[1]
    frequency, density = table[:, 0], table[:, 1] ** 2
    if frequency.size < 10 or not np.all(density > 0):
        raise MeasureError("the output noise spectrum is short or not positive")
    weight = np.sinc(frequency * PERIOD) ** 2
    return float(np.interp(1e6, frequency, density)), float(np.trapezoid(density * weight, frequency))


def rppd_noise(folder):
    """Ratio of an rppd resistor's .noise density to 4kTR; a silent model gives near zero."""
    header = spice.environment_path("SIGNOFF_HEADER")
    netlist = spice.environment_path("SIGNOFF_NETLIST")
    deck = "\n".join(["* rppd noise", f".include {header}", f".include {netlist}",
                      "xr node 0 0 rppd w=0.5u l=29u b=3", "ibias 0 node 1u ac 1", ".options klu=0",
                      spice.control(["op", "wrdata rppd_op.txt v(node)",
                                         "noise v(node) ibias dec 5 1meg 1meg", "setplot noise1",
                                         "wrdata rppd_noise.txt onoise_spectrum"]), ".end", ""])
    spice.simulate(folder, "rppd", deck)
    resistance = float(measure.read_table(Path(folder, "rppd_op.txt"), 2)[1][0, 1]) / 1e-6
    density = float(measure.read_table(Path(folder, "rppd_noise.txt"), 2)[1][0, 1]) ** 2
    kelvin = float(os.environ.get("SIGNOFF_TEMP", "27")) + 273.15
    return density / (4 * BOLTZMANN * kelvin * resistance), resistance


def run(folder, mismatch=True):
    """Every block simulation of the model at the run's corner."""
    currents = unit_currents(folder) if mismatch else np.array([])
    if mismatch:
        check_sigma(currents)
    current, unit_z, gm_over_i = unit_small_signal(folder)
    stack_z = stack_resistance(folder)
    pole, delay, walk, peak = output_step(folder)
    charge_on, charge_off = switched_charge(folder, delay)
    ratio, _ = rppd_noise(folder)
    density, period_variance = output_noise(folder)
    return Characterisation(currents, current, unit_z, stack_z, gm_over_i, pole, delay, charge_on, charge_off, walk, peak,
                            density, period_variance, ratio)
