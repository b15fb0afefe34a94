"""idac8 bench figures from simulation output"""

import os
from pathlib import Path

import numpy as np

from idac8 import measure, stimulus
from idac8.measure import MeasureError

LOAD_OHMS = 500.0
SEGMENTS = 19
START_CHECK_PERIODS = 3
SETTLE_PROBE = 10e-9
FULL_SCALE = 637.5e-6
LEVEL_TOLERANCE = 0.05
START_TOLERANCE_LSB = 0.5


def _report(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def _columns(path, expected):
    names, table = measure.read_table(path, len(expected))
    wanted = [name.lower() if name else None for name in expected]
    if any(want and want != name.lower() for want, name in zip(wanted, names)):
        raise MeasureError(f"{path} has columns {names}, expected {expected}")
    return table


def _vdd():
    text = os.environ.get("SIGNOFF_VDD", "")
    try:
        return float(text)
    except ValueError:
        raise MeasureError(f"SIGNOFF_VDD is {text!r}, not a voltage") from None


def clock_edges(time, clock, count, vdd):
    """Times of the first count rising clock crossings of vdd/2, checked against the stimulus."""
    above = clock > vdd / 2
    rising = np.nonzero(~above[:-1] & above[1:])[0]
    edges = []
    for k in rising:
        fraction = (vdd / 2 - clock[k]) / (clock[k + 1] - clock[k])
        edges.append(time[k] + fraction * (time[k + 1] - time[k]))
    if len(edges) < count:
        raise MeasureError(f"{len(edges)} rising clock edges found, {count} expected")
    edges = np.array(edges[:count])
    nominal = np.array([stimulus.edge_time(k) for k in range(count)])
    if np.max(np.abs(edges - nominal)) > 1e-9:
        raise MeasureError("the clock edges are more than 1 ns from the stimulus")
    return edges


# top bench

def top_columns():
    return (["time", "v(clk)", "v(ioutp)", "v(ioutn)", "v(xdut.vg)"]
            + [f"v(xdut.xanalog.c{k})" for k in range(SEGMENTS)])


def _check_running(name, full_scale, tap, drain, low=300e-6, high=1300e-6):
    """Fail unless an operating point holds a running loop: tap up, dr on the tap, full scale in range."""
    if not (tap > RUNNING_TAP and abs(tap - drain) < BALANCE and low < full_scale < high):
        raise MeasureError(f"{name} is not a running loop: {full_scale * 1e6:.1f} uA, tap {tap:.3f} V, dr {drain:.3f} V")


def top_level_columns():
    return [None, "v(ioutp)", "v(ioutn)", "v(vg)", "v(xdut.c7)", "v(xdut.xcore.dr)"]


def top_levels(folder, code):
    """Outputs and vg of the analog part held at a code, from its operating point, checked as a running loop."""
    row = _columns(Path(folder, f"top_op{code}.txt"), top_level_columns())[0]
    outp, outn, vg, tap, drain = row[1:]
    full_scale = (outp + outn) / LOAD_OHMS
    _check_running(f"the operating point at code {code}", full_scale, tap, drain,
                   FULL_SCALE * (1 - LEVEL_TOLERANCE), FULL_SCALE * (1 + LEVEL_TOLERANCE))
    return {"p": outp, "n": outn, "d": outp - outn, "g": vg}


def top(folder):
    codes = stimulus.top_codes()
    table = _columns(Path(folder, "top.txt"), top_columns())
    time, clock, outp, outn, vg = table[:, 0], table[:, 1], table[:, 2], table[:, 3], table[:, 4]
    common = table[:, 5:]
    edges = clock_edges(time, clock, len(codes), _vdd())
    ends = np.append(edges[1:], edges[-1] + stimulus.PERIOD)
    differential = outp - outn

    # static levels from the operating points at codes 0 and 255
    low, high = top_levels(folder, 0), top_levels(folder, 255)
    statics = {name: (low[name], high[name]) for name in low}
    lsb = (statics["d"][1] - statics["d"][0]) / 255

    # the transient must start on the operating point's code 0
    first = stimulus.START_PERIODS
    start_level = measure.window_mean(time, differential, edges[first - START_CHECK_PERIODS], ends[first - 1])
    start_error = abs(start_level - statics["d"][0]) / lsb
    _report("start_error_lsb", start_error)
    if start_error > START_TOLERANCE_LSB:
        raise MeasureError(f"the transient starts {start_error:.3f} LSB away from the operating point at code 0")

    # settled code error against the static line
    dynamic = range(first, len(codes))
    settled = [measure.window_mean(time, differential, ends[k] - 0.2 * stimulus.PERIOD, ends[k]) for k in dynamic]
    settled_vg = [measure.window_mean(time, vg, ends[k] - 0.2 * stimulus.PERIOD, ends[k]) for k in dynamic]
    worst_error, _ = measure.code_error_lsb(np.array(settled), np.array([codes[k] for k in dynamic]), *statics["d"])

    # full-scale steps on both outputs
    settle, excursion = [], []
    for k in dynamic:
        if codes[k] not in (0, 255) or abs(codes[k] - codes[k - 1]) != 255:
            continue
        index = 0 if codes[k] == 0 else 1
        for name, wave in (("p", outp), ("n", outn)):
            band = 0.5 * abs(statics[name][1] - statics[name][0]) / 255
            settle.append(measure.settle_time(time, wave, edges[k], ends[k], statics[name][index], band))
        probe = float(np.interp(edges[k] + SETTLE_PROBE, time, vg))
        excursion.append(abs(probe - statics["g"][index]))
    if not settle:
        raise MeasureError("the code sequence holds no full-scale step")

    start = np.searchsorted(time, edges[first])
    full_scale = (statics["p"][1] - statics["p"][0]) / LOAD_OHMS
    _report("code_error_lsb", worst_error)
    _report("settle_ns", max(settle) * 1e9)
    _report("c_peak_v", float(common[start:].max()))
    _report("vg_excursion_uv", max(excursion) * 1e6)
    _report("vg_walk_uv", max(abs(level - statics["g"][1]) for level in settled_vg) * 1e6)
    _report("full_scale_ua", full_scale * 1e6)


def _mean_drawn(path, column, start, stop):
    """Mean current in A that a supply source delivers over a window, which must be positive."""
    table = _columns(path, ["time", column])
    drawn = -measure.window_mean(table[:, 0], table[:, 1], start, stop)
    if drawn <= 0:
        raise MeasureError(f"{path.name}: {column} delivers {drawn:.4g} A on average, no current into the macro")
    return drawn


def top_supply(folder):
    """Mean current of vdd and vddd while the codes step, after the start periods to the last period's end."""
    start = stimulus.edge_time(stimulus.START_PERIODS)
    stop = stimulus.edge_time(len(stimulus.top_codes()))
    for name in ("vdd", "vddd"):
        _report(f"run_{name}_ua", _mean_drawn(Path(folder, f"top_{name}.txt"), f"i({name})", start, stop) * 1e6)


# sine bench

def sine_columns():
    return ["time", "v(clk)", "v(ioutp)", "v(ioutn)", "i(vdd)", "i(vddd)"]


def sine_record(folder, vdd):
    """Mean of ioutp - ioutn in V over each period of the record after warm-up, and the mean supply power in W."""
    codes = stimulus.sine_bench_codes()
    table = _columns(Path(folder, "sine.txt"), sine_columns())
    time, clock, outp, outn, analog, digital = (table[:, k] for k in range(6))
    edges = clock_edges(time, clock, len(codes), vdd)
    ends = np.append(edges[1:], edges[-1] + stimulus.PERIOD)
    record = range(stimulus.WARMUP_PERIODS, len(codes))
    samples = [measure.window_mean(time, outp - outn, edges[k], ends[k]) for k in record]
    power = measure.mean_power(time, [-analog, -digital], [vdd, vdd], edges[record[0]], ends[record[-1]])
    return np.array(samples), power


def sine(folder):
    samples, power = sine_record(folder, _vdd())
    sfdr = measure.spectrum_sfdr(samples)
    _report("sfdr_db", sfdr)
    _report("power_mw", power * 1e3)
    return sfdr


# static bench

STATIC_WINDOW = 10e-9


def static_levels(folder):
    """Levels of ioutp and ioutn for codes 0..255, each the mean of the last 10 ns of its hold."""
    table = _columns(Path(folder, "static.txt"), ["time", "v(ioutp)", "v(ioutn)"])
    time = table[:, 0]
    outputs = []
    for column in (1, 2):
        levels = [measure.window_mean(time, table[:, column], stimulus.static_end(code) - STATIC_WINDOW,
                                      stimulus.static_end(code)) for code in range(256)]
        outputs.append(np.array(levels))
    return outputs


def _report_linearity(outputs):
    """Worst endpoint INL and DNL over both outputs, and the full scale from ioutp."""
    worst, _ = measure.worst_inl(outputs)
    dnl = max(float(np.max(np.abs(measure.endpoint_inl(levels)[1]))) for levels in outputs)
    _report("inl_lsb", worst)
    _report("dnl_lsb", dnl)
    _report("full_scale_ua", (outputs[0][-1] - outputs[0][0]) / LOAD_OHMS * 1e6)


def static(folder):
    outputs = static_levels(folder)
    _report_linearity(outputs)


# loop gain

def loop_margin(folder, stem):
    """Phase margin and crossover from the voltage run (forward, back) and the current run."""
    voltage = _columns(Path(folder, f"{stem}_v.txt"), ["frequency", None, None, None, None])
    current = _columns(Path(folder, f"{stem}_i.txt"), ["frequency", None, None])
    if not np.array_equal(voltage[:, 0], current[:, 0]):
        raise MeasureError(f"{stem}: the two runs have different frequencies")
    forward = voltage[:, 1] + 1j * voltage[:, 2]
    back = voltage[:, 3] + 1j * voltage[:, 4]
    through = -(current[:, 1] + 1j * current[:, 2])
    gain = measure.tian_loop_gain(forward, back, through)
    return measure.phase_margin(voltage[:, 0], gain)


def loop(folder, stems):
    margins = []
    for stem in stems:
        margin, crossing = loop_margin(folder, stem)
        _report(f"pm_{stem}_deg", margin)
        _report(f"crossover_{stem}_mhz", crossing * 1e-6)
        margins.append(margin)
    _report("phase_margin_deg", min(margins))


# start-up

RUNNING_TAP = 0.3
BALANCE = 0.02
STARTUP_POINT = [None, "i(vmeas)", "v(xdut.c7)", "v(xdut.xcore.dr)", "v(xdut.xcore.kickb)", "v(vdd)", "i(vgmeter)"]
STARTUP_WAVES = ["time", "i(vmeas)", "v(xdut.xcore.kickb)", "v(vdd)", "i(vgmeter)"]

# ngspice logs of the command bench and of the plain deck
STARTUP_LOGS = ("startup.log", "run.log")

# Start-up triggers: vg preset to 0 V with en high at 0; en rising at 2 us; supply ramp ending at 10 us
stimulus_startup = {"enable_high": 0.0, "enable_low": 2e-6, "supply": 10e-6}


def startup_logs_converged(folder):
    """Fail unless every operating point in the bench's ngspice log converged."""
    logs = [Path(folder, name) for name in STARTUP_LOGS if Path(folder, name).is_file()]
    if not logs:
        raise MeasureError(f"{folder} holds no ngspice log ({' or '.join(STARTUP_LOGS)})")
    for path in logs:
        line = measure.failed_operating_point(path.read_text(errors="replace"))
        if line:
            raise MeasureError(f"{path}: an operating point did not converge ({line})")


def _running_point(path):
    point = _columns(path, STARTUP_POINT)
    if point.shape[0] != 1:
        raise MeasureError(f"{path} holds {point.shape[0]} rows, one operating point expected")
    _check_running(path.name, *point[0, 1:4])
    return point[0]


def startup(folder, cases=tuple(stimulus_startup)):
    startup_logs_converged(folder)
    reference = _running_point(Path(folder, "startup_ref.txt"))
    held = _running_point(Path(folder, "startup_held.txt"))
    final = reference[1]
    band = 0.5 * final / 255
    _report("reference_ua", final * 1e6)

    # release at the reference and at the end of each case
    # The pull-down is the only path from vg that kickb gates, so the loop amplifier's drive into vg,
    # less the drive with kickb held at vdd on the same netlist, is its current. At the end of a case
    # the figure also holds any current that still charges the vg mesh.
    drops, currents = {}, {}
    drops["ref"], currents["ref"] = measure.release(reference[4], reference[5], reference[6], held[6])
    times = []
    for name in cases:
        trigger = stimulus_startup[name]
        table = _columns(Path(folder, f"startup_{name}.txt"), STARTUP_WAVES)
        settle = measure.startup_time(table[:, 0], table[:, 1], trigger, final, band)
        _report(f"settle_{name}_us", settle * 1e6)
        times.append(settle)
        drops[name], currents[name] = measure.release(table[-1, 2], table[-1, 3], table[-1, 4], held[6])
    _report("settle_us", max(times) * 1e6)

    # worst release figures and the full scale with the pull-down held off
    for name, drop in drops.items():
        _report(f"kickb_drop_v_{name}", drop)
    for name, current in currents.items():
        _report(f"pull_na_{name}", current * 1e9)
    _report("kickb_drop_v", max(drops.values()))
    _report("pull_na", max(currents.values()) * 1e9)
    _report("fs_held_pct", abs(final - held[1]) / held[1] * 100)



# supply current with en low

ENABLE_RISE = 2e-6
ENABLE_LOW_WINDOW = 0.5e-6


def enable_low_supply(folder):
    """Mean vdd current over the last 0.5 us before en rises in the start-up bench's en-low case.

    The case starts with vg held at 0 V by the deck's .ic, and the current then falls for
    microseconds while en pulls the vg mesh up to vdd, so the stretch's start is left out. The fall
    between the window's two halves is printed too: the figure is an upper bound while it is positive.
    """
    path = Path(folder, "startup_enable_low_supply.txt")
    start, middle = ENABLE_RISE - ENABLE_LOW_WINDOW, ENABLE_RISE - ENABLE_LOW_WINDOW / 2
    mean = _mean_drawn(path, "i(vsupply)", start, ENABLE_RISE)
    first, second = (_mean_drawn(path, "i(vsupply)", *window) for window in ((start, middle), (middle, ENABLE_RISE)))
    _report("enlow_vdd_na", mean * 1e9)
    _report("enlow_vdd_fall_pct", (first - second) / mean * 100)


STANDBY_PERIODS = 10


def standby(folder):
    """Mean vddd current of the logic with en low, over the top bench's full-scale steps and major carries."""
    path = Path(folder, "standby.txt")
    start = stimulus.edge_time(stimulus.START_PERIODS)
    stop = stimulus.edge_time(stimulus.START_PERIODS + STANDBY_PERIODS)
    _report("enlow_vddd_ua", _mean_drawn(path, "i(vddd)", start, stop) * 1e6)


# input levels

INPUT_STAGES = {"en": ("en_inverter", "en_reset"), "trim": ("trim_tb", "trim_tl")}
STAGE_HIGH, STAGE_LOW = 0.9, 0.1


def stage_levels(pin, output, vdd):
    """Pin voltages at which an inverting stage's output leaves 90 %, crosses 50 % and last reaches 10 % of vdd."""
    share = output / vdd
    if share[0] < STAGE_HIGH or share[-1] > STAGE_LOW:
        raise MeasureError(f"the stage goes from {share[0]:.2f} to {share[-1]:.2f} of vdd, not from high to low")

    def crossing(level, last=False):
        above = share > level
        falls = np.nonzero(above[:-1] & ~above[1:])[0]
        k = falls[-1] if last else falls[0]
        return float(pin[k] + (share[k] - level) / (share[k] - share[k + 1]) * (pin[k + 1] - pin[k]))

    return crossing(STAGE_HIGH), crossing(0.5), crossing(STAGE_LOW, last=True)


def inputs(folder):
    """VIL and VIH of each input: below VIL every first stage of the pin reads 0, above VIH every one reads 1."""
    names = ["v-sweep", "v(pin)", "v(vdd)"] + [f"v({stage})" for stages in INPUT_STAGES.values() for stage in stages]
    table = _columns(Path(folder, "inputs.txt"), names)
    pin, vdd = table[:, 1], table[:, 2]
    column = 3
    for name, stages in INPUT_STAGES.items():
        lows, highs = [], []
        for stage in stages:
            low, middle, high = stage_levels(pin, table[:, column], vdd)
            column += 1
            _report(f"{stage}_switch_v", middle)
            lows.append(low)
            highs.append(high)
        _report(f"{name}_vil_v", min(lows))
        _report(f"{name}_vih_v", max(highs))


# drawn core alone, one DC sweep over the codes

def core(folder):
    table = _columns(Path(folder, "core.txt"), ["v-sweep", "v(ioutp)", "v(ioutn)"])
    settled = table[np.abs(table[:, 0] - np.round(table[:, 0])) < 1e-6]
    if settled.shape[0] != 256 or not np.allclose(settled[:, 0], np.arange(256)):
        raise MeasureError(f"core.txt holds {settled.shape[0]} settled codes, not 0 to 255")
    outputs = [settled[:, 1], settled[:, 2]]
    _report_linearity(outputs)


# steering column, full-scale steps from operating points at codes 0 and 255

STEERING_STEPS = (20e-9, 80e-9)
STEERING_END = 140e-9
BINARY = range(15, SEGMENTS)


def steering_columns():
    gates = [f"v(xdut.xsteer.{side}{k})" for k in range(SEGMENTS) for side in ("gp", "gn")]
    return ["time", "v(launch)", "v(in0)", "v(ioutp)", "v(ioutn)", "v(xdut.vsw)"] + gates


def steering(folder):
    levels = {}
    for code in (0, 255):
        row = _columns(Path(folder, f"steering_op{code}.txt"), top_level_columns())[0]
        outp, outn, _, tap, drain = row[1:]
        levels[code] = {"p": outp, "n": outn}
        _check_running(f"the operating point at code {code}", (outp + outn) / LOAD_OHMS, tap, drain)
    table = _columns(Path(folder, "steering.txt"), steering_columns())
    time, inputs, vsw = table[:, 0], table[:, 2], table[:, 5]
    outputs = {"p": table[:, 3], "n": table[:, 4]}
    gates = table[:, 6:].reshape(len(time), SEGMENTS, 2)
    vdd = _vdd()

    # the transient must start on the operating point at code 0
    lsb = {name: abs(levels[255][name] - levels[0][name]) / 255 for name in outputs}
    start = max(abs(measure.window_mean(time, outputs[name], 10e-9, STEERING_STEPS[0]) - levels[0][name]) / lsb[name]
                for name in outputs)
    _report("start_error_lsb", start)
    if start > START_TOLERANCE_LSB:
        raise MeasureError(f"the transient starts {start:.3f} LSB away from the operating point at code 0")

    # settling of both outputs, from the 50 % point of the driver input
    settle, skew, spread = [], [], []
    stops = STEERING_STEPS[1:] + (STEERING_END,)
    for step, (launch, stop) in enumerate(zip(STEERING_STEPS, stops)):
        rising = step == 0
        edge = measure.first_crossing(time, inputs, vdd / 2, launch - 1e-9, rising)
        final_code = 255 if rising else 0
        for name, wave in outputs.items():
            settle.append(measure.settle_time(time, wave, edge, stop, levels[final_code][name], 0.5 * lsb[name]))

        # gate edges of each slice at half of vsw: gp falls and gn rises when the slice turns to ioutp
        for side, falls in ((0, rising), (1, not rising)):
            crossings = np.array([measure.first_crossing(time, gates[:, k, side] - vsw / 2, 0.0, edge, not falls)
                                  for k in range(SEGMENTS)])
            segments = crossings[:15]
            spread.append(segments.max() - segments.min())
            skew.append(np.max(np.abs(crossings[list(BINARY)] - segments.mean())))
    _report("settle_ns", max(settle) * 1e9)
    _report("edge_skew_ps", max(skew) * 1e12)
    _report("segment_spread_ps", max(spread) * 1e12)


# full scale after a trim change

TRIM_BAND = 1e-3
trim_steps = {"to31": 31, "to15": 15, "to47": 47}


def running_reference(path):
    """Full scale of an operating point that must hold a running loop."""
    reference = _columns(path, [None, "i(vmeas)", "v(xdut.c7)", "v(xdut.xcore.dr)"])
    _check_running(path.name, *reference[0, 1:4])
    return reference[0, 1]


def rising_edge(time, pin):
    """Time at which a pin first crosses half of its final level on the way up."""
    level = pin[-1] / 2
    above = np.nonzero(pin > level)[0]
    if pin[-1] <= 0 or above.size == 0 or above[0] == 0:
        raise MeasureError("trim0 does not rise during the run")
    k = above[0]
    return time[k - 1] + (level - pin[k - 1]) / (pin[k] - pin[k - 1]) * (time[k] - time[k - 1])


def trim_change(folder, cases=("to31", "to15", "to47", "to31_slow")):
    times = []
    for name in cases:
        final = running_reference(Path(folder, f"trim_change_ref_{name}.txt"))
        table = _columns(Path(folder, f"trim_change_{name}.txt"),
                         ["time", "i(vmeas)", "v(trim0)", "v(xdut.xbias.btrim)"])
        time, current, btrim = table[:, 0], table[:, 1], table[:, 3]
        edge = rising_edge(time, table[:, 2])
        settle = measure.startup_time(time, current, edge, final, TRIM_BAND * final)
        _report(f"final_{name}_ua", final * 1e6)
        _report(f"settle_{name}_us", settle * 1e6)
        _report(f"btrim_{name}_mv", np.max(np.abs(btrim - btrim[0])) * 1e3)
        if name in trim_steps:
            times.append(settle)
    _report("settle_us", max(times) * 1e6)
