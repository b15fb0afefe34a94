"""Bench figures from synthetic simulator output"""

import math

import numpy as np
import pytest

from idac8 import analysis, stimulus
from idac8.measure import MeasureError

LSB_VOLTS = 2.5e-6 * 500


def write_table(path, names, columns):
    lines = [" ".join(names)]
    for row in np.column_stack(columns):
        lines.append(" ".join(f"{value:.12e}" for value in row))
    path.write_text("\n".join(lines) + "\n")


def figures(capsys):
    found = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        found[name] = float(value)
    return found


# top bench

def top_waves(codes, tau_p, tau_n, points=60):
    """Clock and outputs that settle exponentially after each clock edge."""
    times, clock, outp, outn = [], [], [], []
    level_p, level_n = 0.0, 255 * LSB_VOLTS
    start_p, start_n = level_p, level_n
    for period, code in enumerate(codes):
        edge = stimulus.edge_time(period)
        target_p, target_n = code * LSB_VOLTS, (255 - code) * LSB_VOLTS
        start_p, start_n = level_p, level_n
        stop = edge + stimulus.PERIOD
        for t in np.linspace(edge, stop, points, endpoint=False):
            age = t - edge
            times.append(t)
            clock.append(1.2 if age < stimulus.PERIOD / 2 else 0.0)
            outp.append(target_p + (start_p - target_p) * math.exp(-age / tau_p))
            outn.append(target_n + (start_n - target_n) * math.exp(-age / tau_n))
        level_p, level_n = outp[-1], outn[-1]

    # a clean clock edge just before each rising edge
    time = np.array(times)
    clock = np.array(clock)
    before = np.searchsorted(time, [stimulus.edge_time(k) for k in range(len(codes))])
    time = np.concatenate((time, time[before] - 1e-12))
    order = np.argsort(time, kind="stable")
    clock = np.concatenate((clock, np.zeros(len(before))))[order]
    time = time[order]
    outp = np.concatenate((outp, np.array(outp)[before - 1]))[order]
    outn = np.concatenate((outn, np.array(outn)[before - 1]))[order]
    start = np.array([stimulus.FIRST_EDGE - 1e-9])
    time = np.concatenate((np.array([0.0]), start, time, [time[-1] + 1e-9]))
    clock = np.concatenate(([0.0, 0.0], clock, [0.0]))
    outp = np.concatenate(([0.0, 0.0], outp, [outp[-1]]))
    outn = np.concatenate(([255 * LSB_VOLTS] * 2, outn, [outn[-1]]))
    return time, clock, outp, outn


def write_top_levels(folder, code, tap=0.5, drain=0.5, vg=0.65, scale=1.0):
    outp, outn = code * LSB_VOLTS * scale, (255 - code) * LSB_VOLTS * scale
    write_table(folder / f"top_op{code}.txt", ["index", *analysis.top_level_columns()[1:]],
                [np.zeros(1), [outp], [outn], [vg], [tap], [drain]])


def run_top(tmp_path, capsys, monkeypatch, tau_p, tau_n, vg_walk=0.0, offset=0.0):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    codes = stimulus.top_codes()
    time, clock, outp, outn = top_waves(codes, tau_p, tau_n)
    vg = np.full_like(time, 0.65)

    # a walk that starts with the first step and decays over 300 ns
    first_step = stimulus.edge_time(stimulus.START_PERIODS)
    later = time >= first_step
    vg[later] += vg_walk * np.exp(-(time[later] - first_step) / 300e-9)
    common = [np.full_like(time, 0.5)] * analysis.SEGMENTS
    write_table(tmp_path / "top.txt", analysis.top_columns(), [time, clock, outp + offset, outn, vg, *common])
    for code in (0, 255):
        write_top_levels(tmp_path, code)
    analysis.top(tmp_path)
    return figures(capsys)


def test_top_settling_of_known_output_poles(tmp_path, capsys, monkeypatch):
    tau = 1.15e-9
    found = run_top(tmp_path, capsys, monkeypatch, tau, tau)
    assert found["settle_ns"] == pytest.approx(tau * math.log(255 / 0.5) * 1e9, rel=0.05)
    assert found["code_error_lsb"] < 0.01
    assert found["full_scale_ua"] == pytest.approx(637.5, rel=1e-3)


def test_top_vg_walk_of_a_known_decay(tmp_path, capsys, monkeypatch):
    walk = 280e-6
    found = run_top(tmp_path, capsys, monkeypatch, 1e-9, 1e-9, vg_walk=walk)
    first = math.exp(-(1 - 0.1) * stimulus.PERIOD / 300e-9)
    assert found["vg_walk_uv"] == pytest.approx(walk * first * 1e6, rel=0.05)
    assert run_top(tmp_path, capsys, monkeypatch, 1e-9, 1e-9)["vg_walk_uv"] < 1


@pytest.mark.parametrize("slow", ["p", "n"])
def test_top_takes_the_slower_output(tmp_path, capsys, monkeypatch, slow):
    fast, lag = 1.0e-9, 1.6e-9
    tau_p, tau_n = (lag, fast) if slow == "p" else (fast, lag)
    found = run_top(tmp_path, capsys, monkeypatch, tau_p, tau_n)
    assert found["settle_ns"] == pytest.approx(lag * math.log(255 / 0.5) * 1e9, rel=0.05)


def test_top_start_on_the_operating_point(tmp_path, capsys, monkeypatch):
    assert run_top(tmp_path, capsys, monkeypatch, 1e-9, 1e-9)["start_error_lsb"] < 0.01


def test_top_start_away_from_the_operating_point_fails(tmp_path, capsys, monkeypatch):
    with pytest.raises(MeasureError, match="away from the operating point"):
        run_top(tmp_path, capsys, monkeypatch, 1e-9, 1e-9, offset=2 * 0.6 * LSB_VOLTS)


def test_top_start_just_within_half_an_lsb_passes(tmp_path, capsys, monkeypatch):
    found = run_top(tmp_path, capsys, monkeypatch, 1e-9, 1e-9, offset=2 * 0.4 * LSB_VOLTS)
    assert found["start_error_lsb"] == pytest.approx(0.4, rel=0.02)


@pytest.mark.parametrize("level", [{"tap": 0.1, "drain": 0.1}, {"tap": 0.5, "drain": 0.45}, {"scale": 0.9}])
def test_top_levels_of_a_loop_that_does_not_run_fail(tmp_path, level):
    write_top_levels(tmp_path, 255, **level)
    with pytest.raises(MeasureError, match="not a running loop"):
        analysis.top_levels(tmp_path, 255)


def test_top_levels_of_a_running_loop(tmp_path):
    write_top_levels(tmp_path, 255)
    levels = analysis.top_levels(tmp_path, 255)
    assert levels["d"] == pytest.approx(255 * LSB_VOLTS)
    assert levels["g"] == pytest.approx(0.65)


def test_top_needs_its_operating_points(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    codes = stimulus.top_codes()
    time, clock, outp, outn = top_waves(codes, 1e-9, 1e-9)
    vg = np.full_like(time, 0.65)
    common = [np.full_like(time, 0.5)] * analysis.SEGMENTS
    write_table(tmp_path / "top.txt", analysis.top_columns(), [time, clock, outp, outn, vg, *common])
    write_top_levels(tmp_path, 0)
    with pytest.raises(MeasureError):
        analysis.top(tmp_path)


def test_top_needs_its_columns(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    write_table(tmp_path / "top.txt", ["time", "v(clk)"], [np.arange(3.0), np.zeros(3)])
    with pytest.raises(MeasureError):
        analysis.top(tmp_path)


# static bench

def static_waves(bow):
    time = np.linspace(0, stimulus.static_end(255), 40000)
    changes = [stimulus.static_start(code) + 5e-9 for code in range(1, 256)]
    codes = np.searchsorted(changes, time)
    outp = codes * LSB_VOLTS + bow * LSB_VOLTS * np.sin(np.pi * codes / 255)
    outn = (255 - codes) * LSB_VOLTS
    return time, outp, outn


def test_static_inl_of_a_known_bow(tmp_path, capsys):
    time, outp, outn = static_waves(0.2)
    write_table(tmp_path / "static.txt", ["time", "v(ioutp)", "v(ioutn)"], [time, outp, outn])
    analysis.static(tmp_path)
    found = figures(capsys)
    assert found["inl_lsb"] == pytest.approx(0.2, rel=0.02)
    assert found["full_scale_ua"] == pytest.approx(637.5, rel=1e-3)


def test_static_takes_the_worse_output_in_either_order(tmp_path, capsys):
    time, outp, outn = static_waves(0.3)
    write_table(tmp_path / "static.txt", ["time", "v(ioutp)", "v(ioutn)"], [time, outn, outp])
    analysis.static(tmp_path)
    assert figures(capsys)["inl_lsb"] == pytest.approx(0.3, rel=0.02)


# loop benches

def write_loop(folder, stem, pole, gain=1e3, second=20e6):
    """The two injection runs of a loop with a known gain, for a driver of 50 MOhm into a load."""
    frequency = np.logspace(2, 10, 161)
    s = 2j * np.pi * frequency
    loop = gain / ((1 + s / (2 * np.pi * pole)) * (1 + s / (2 * np.pi * second)))
    driver = 50e6

    # a transconductance gm into driver || load reproduces the loop exactly
    load_z = 1 / (s * 20e-12)
    parallel = driver * load_z / (driver + load_z)
    gm = loop / parallel
    admittance = gm + 1 / driver + 1 / load_z
    back = (1 / driver) / admittance
    forward = back - 1
    node = 1 / admittance
    through = node / load_z
    write_table(folder / f"{stem}_v.txt", ["frequency", "v(a)", "v(a)", "v(b)", "v(b)"],
                [frequency, forward.real, forward.imag, back.real, back.imag])
    write_table(folder / f"{stem}_i.txt", ["frequency", "i(vi)", "i(vi)"], [frequency, -through.real, -through.imag])


@pytest.mark.parametrize("order", [("wide", "narrow"), ("narrow", "wide")])
def test_loop_reports_the_smaller_margin(tmp_path, capsys, order):
    poles = {"wide": 100.0, "narrow": 1e3}
    for stem, name in zip(("loop255", "loop127"), order):
        write_loop(tmp_path, stem, poles[name])
    analysis.loop(tmp_path, ["loop255", "loop127"])
    found = figures(capsys)
    assert found["phase_margin_deg"] == pytest.approx(min(found["pm_loop255_deg"], found["pm_loop127_deg"]))
    assert found["pm_loop255_deg"] != pytest.approx(found["pm_loop127_deg"], abs=1)
    narrow = found["pm_loop255_deg"] if order[0] == "narrow" else found["pm_loop127_deg"]
    assert found["phase_margin_deg"] == pytest.approx(narrow)


def test_loop_margin_of_a_known_two_pole_loop(tmp_path, capsys):
    write_loop(tmp_path, "bias", 100.0, gain=1e3, second=20e6)
    analysis.loop(tmp_path, ["bias"])
    found = figures(capsys)
    unity = 1e5
    expected = 180 - 90 - math.degrees(math.atan(unity / 20e6))
    assert found["crossover_bias_mhz"] == pytest.approx(0.1, rel=0.02)
    assert found["phase_margin_deg"] == pytest.approx(expected, abs=0.5)


# start-up bench

STARTUP_LIMITS = {"kickb_drop_v": 0.1, "pull_na": 1.0, "fs_held_pct": 0.01}
CONVERGED_LOG = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
FAILED_LOG = ("Warning: Dynamic gmin stepping failed\nNote: Starting source stepping\n"
              "Warning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\n")


def startup_point(path, current, kickb=1.2, drive=-3e-9):
    write_table(path, ["vmeas#branch", "i(vmeas)", "v(xdut.c7)", "v(xdut.xcore.dr)", "v(xdut.xcore.kickb)", "v(vdd)", "i(vgmeter)"],
                [np.array([current]), np.array([current]), np.array([0.5]), np.array([0.5]),
                 np.array([kickb]), np.array([1.2]), np.array([drive])])


def write_startup(folder, taus, final=645e-6, reference=None, held=None, kickb=None, drive=None):
    """Start-up output: each case rises with its time constant, kickb and the drive into vg end as given."""
    startup_point(folder / "startup_ref.txt", final if reference is None else reference,
                  **({} if kickb is None else {"kickb": kickb["ref"]}), **({} if drive is None else {"drive": drive["ref"]}))
    startup_point(folder / "startup_held.txt", final if held is None else held)
    for name, tau in taus.items():
        trigger = analysis.stimulus_startup[name]
        time = np.linspace(0, trigger + 21e-6, 4001)
        current = np.where(time < trigger, 0.0, final * (1 - np.exp(-(time - trigger) / tau)))
        gate = np.full_like(time, 1.2 if kickb is None else kickb.get(name, 1.2))
        into_vg = np.full_like(time, -3e-9 if drive is None else drive.get(name, -3e-9))
        write_table(folder / f"startup_{name}.txt", ["time", "i(vmeas)", "v(xdut.xcore.kickb)", "v(vdd)", "i(vgmeter)"],
                    [time, current, gate, np.full_like(time, 1.2), into_vg])
    (folder / "startup.log").write_text(CONVERGED_LOG)


ALL_CASES = {"enable_high": 0.3e-6, "enable_low": 0.3e-6, "supply": 0.3e-6}


@pytest.mark.parametrize("slow", ["enable_high", "enable_low", "supply"])
def test_startup_reports_the_slowest_run(tmp_path, capsys, slow):
    taus = dict(ALL_CASES)
    taus[slow] = 1e-6
    write_startup(tmp_path, taus)
    analysis.startup(tmp_path)
    found = figures(capsys)
    assert found["settle_us"] == pytest.approx(math.log(510), rel=0.02)
    assert found[f"settle_{slow}_us"] == pytest.approx(found["settle_us"])


def test_startup_against_a_dead_reference_fails(tmp_path):
    write_startup(tmp_path, {"enable_high": 1e-6, "enable_low": 1e-6, "supply": 1e-6}, reference=1e-9)
    with pytest.raises(MeasureError):
        analysis.startup(tmp_path)


def test_startup_of_a_dead_loop_reads_the_whole_window(tmp_path, capsys):
    write_startup(tmp_path, {"enable_high": 0.3e-6, "enable_low": 1e3, "supply": 0.3e-6})
    analysis.startup(tmp_path)
    assert figures(capsys)["settle_us"] == pytest.approx(21.0, rel=1e-3)


def test_startup_known_release(tmp_path, capsys):
    kickb = {"ref": 1.2 - 2e-3, "enable_high": 1.2 - 1e-3, "enable_low": 1.2 - 5e-3, "supply": 1.2}
    drive = {"ref": -3e-9 + 0.2e-9, "enable_high": -3e-9 - 0.4e-9, "enable_low": -3e-9 + 0.1e-9, "supply": -3e-9}
    write_startup(tmp_path, ALL_CASES, final=645e-6, held=645e-6 * (1 - 2e-5), kickb=kickb, drive=drive)
    analysis.startup(tmp_path)
    found = figures(capsys)
    assert found["kickb_drop_v_ref"] == pytest.approx(2e-3)
    assert found["kickb_drop_v_enable_low"] == pytest.approx(5e-3)
    assert found["kickb_drop_v"] == pytest.approx(5e-3)
    assert found["pull_na_ref"] == pytest.approx(0.2)
    assert found["pull_na_enable_high"] == pytest.approx(0.4)
    assert found["pull_na_supply"] == pytest.approx(0.0, abs=1e-9)
    assert found["pull_na"] == pytest.approx(0.4)
    assert found["fs_held_pct"] == pytest.approx(2e-3, rel=1e-3)
    assert all(found[name] <= limit for name, limit in STARTUP_LIMITS.items())


def test_startup_stuck_pull_down_fails_its_rows(tmp_path, capsys):
    kickb = {"ref": 0.45, "enable_low": 0.45}
    drive = {"ref": 600e-9, "enable_low": 600e-9}
    write_startup(tmp_path, ALL_CASES, final=620e-6, held=645e-6, kickb=kickb, drive=drive)
    analysis.startup(tmp_path)
    found = figures(capsys)
    assert found["kickb_drop_v"] == pytest.approx(0.75)
    assert found["pull_na"] == pytest.approx(603.0)
    assert found["fs_held_pct"] == pytest.approx(25 / 645 * 100)
    assert all(found[name] > limit for name, limit in STARTUP_LIMITS.items())


@pytest.mark.parametrize("name", ["startup_held.txt", "startup_enable_low.txt"])
def test_startup_missing_output_fails(tmp_path, name):
    write_startup(tmp_path, ALL_CASES)
    (tmp_path / name).unlink()
    with pytest.raises(MeasureError, match="was not written"):
        analysis.startup(tmp_path)


def test_startup_garbled_held_point_fails(tmp_path):
    write_startup(tmp_path, ALL_CASES)
    path = tmp_path / "startup_held.txt"
    header, values = path.read_text().splitlines()
    path.write_text(header + "\n" + values.replace("1.200000000000e+00", "1.2V", 1) + "\n")
    with pytest.raises(MeasureError, match="not numeric"):
        analysis.startup(tmp_path)


def test_startup_old_columns_fail(tmp_path):
    write_startup(tmp_path, ALL_CASES)
    write_table(tmp_path / "startup_supply.txt", ["time", "i(vmeas)"], [np.linspace(0, 31e-6, 10), np.full(10, 645e-6)])
    with pytest.raises(MeasureError, match="columns"):
        analysis.startup(tmp_path)


def test_startup_failed_operating_point_fails(tmp_path):
    write_startup(tmp_path, ALL_CASES)
    (tmp_path / "startup.log").write_text(CONVERGED_LOG + FAILED_LOG)
    with pytest.raises(MeasureError, match="source stepping failed"):
        analysis.startup(tmp_path)


def test_startup_rescued_by_source_stepping_passes(tmp_path, capsys):
    write_startup(tmp_path, ALL_CASES)
    (tmp_path / "startup.log").write_text("Warning: Dynamic gmin stepping failed\nWarning: True gmin stepping failed\n"
                                          "Note: Starting source stepping\nNote: Source stepping completed\n")
    analysis.startup(tmp_path)
    assert figures(capsys)["settle_us"] == pytest.approx(math.log(510) * 0.3, rel=0.02)


def test_startup_without_a_log_fails(tmp_path):
    write_startup(tmp_path, ALL_CASES)
    (tmp_path / "startup.log").unlink()
    with pytest.raises(MeasureError, match="no ngspice log"):
        analysis.startup(tmp_path)


# core bench

def core_sweep(bow, step=0.25, last=255):
    codes = np.arange(0, last + step / 2, step)
    outp = codes * LSB_VOLTS + bow * LSB_VOLTS * np.sin(np.pi * codes / 255)
    outn = (255 - codes) * LSB_VOLTS
    return codes, outp, outn


def test_core_inl_of_a_known_bow(tmp_path, capsys):
    write_table(tmp_path / "core.txt", ["v-sweep", "v(ioutp)", "v(ioutn)"], core_sweep(0.3))
    analysis.core(tmp_path)
    found = figures(capsys)
    assert found["inl_lsb"] == pytest.approx(0.3, rel=0.02)
    assert found["full_scale_ua"] == pytest.approx(637.5, rel=1e-3)


@pytest.mark.parametrize("column", [1, 2])
def test_core_dnl_of_one_wide_step_on_either_output(tmp_path, capsys, column):
    columns = list(core_sweep(0.0))
    sweep = columns[0]
    wide = sweep >= 100 - 1e-9
    shift = 0.4 * LSB_VOLTS * (1 if column == 1 else -1)
    columns[column] = np.where(wide, columns[column] + shift, columns[column])
    write_table(tmp_path / "core.txt", ["v-sweep", "v(ioutp)", "v(ioutn)"], columns)
    analysis.core(tmp_path)
    found = figures(capsys)
    assert found["dnl_lsb"] == pytest.approx(0.4, abs=0.01)


def test_core_needs_every_code(tmp_path):
    write_table(tmp_path / "core.txt", ["v-sweep", "v(ioutp)", "v(ioutn)"], core_sweep(0.0, last=254))
    with pytest.raises(MeasureError):
        analysis.core(tmp_path)


# steering bench

def steering_waves(tmp_path, tau, binary_lag=0.0, scale=1.0):
    """Full-scale steps at 20 and 80 ns with a known output pole, and gate ramps with a known binary lag."""
    vdd, vsw = 1.2, 0.7
    time = np.linspace(0.0, 140e-9, 28001)
    rising_in, falling_in = 20.05e-9, 80.05e-9
    launch = np.where((time > 20e-9) & (time < 80e-9), vdd, 0.0)
    inputs = vdd * np.clip((time - rising_in) / 0.1e-9 + 0.5, 0, 1) * (time < falling_in - 0.05e-9) \
        + vdd * np.clip(0.5 - (time - falling_in) / 0.1e-9, 0, 1) * (time >= falling_in - 0.05e-9)
    on = time >= rising_in
    off = time >= falling_in
    full = 255 * LSB_VOLTS
    outp = np.where(on, full * (1 - np.exp(-(time - rising_in) / tau)), 0.0)
    outp = np.where(off, full * np.exp(-(time - falling_in) / tau), outp)
    outn = full - outp
    columns = [time, launch, inputs, outp, outn, np.full_like(time, vsw)]
    for k in range(analysis.SEGMENTS):
        lag = 0.2e-9 + (binary_lag if k >= 15 else 0.0)

        def ramp(edge, rise):
            level = np.clip((time - edge - lag) / 0.1e-9 + 0.5, 0, 1)
            return vsw * (level if rise else 1 - level)
        gate_p = np.where(time < falling_in, ramp(rising_in, False), ramp(falling_in, True))
        gate_n = np.where(time < falling_in, ramp(rising_in, True), ramp(falling_in, False))
        columns += [gate_p, gate_n]
    write_table(tmp_path / "steering.txt", analysis.steering_columns(), columns)
    for code in (0, 255):
        outp_level, outn_level = code * LSB_VOLTS * scale, (255 - code) * LSB_VOLTS * scale
        write_table(tmp_path / f"steering_op{code}.txt", ["index", *analysis.top_level_columns()[1:]],
                    [np.zeros(1), [outp_level], [outn_level], [0.65], [0.5], [0.5]])


def test_steering_settling_and_skew_of_known_waves(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    tau = 1.2e-9
    steering_waves(tmp_path, tau, binary_lag=30e-12)
    analysis.steering(tmp_path)
    found = figures(capsys)
    assert found["settle_ns"] == pytest.approx(tau * math.log(255 / 0.5) * 1e9, rel=0.02)
    assert found["edge_skew_ps"] == pytest.approx(30, abs=1)
    assert found["segment_spread_ps"] < 1


def test_steering_without_a_running_loop_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    steering_waves(tmp_path, 1e-9, scale=0.3)
    with pytest.raises(MeasureError, match="not a running loop"):
        analysis.steering(tmp_path)


# supply currents

def test_top_supply_is_the_mean_over_the_stepping_periods(tmp_path, capsys):
    time = np.linspace(0, 660e-9, 13201)
    stepping = time >= stimulus.edge_time(stimulus.START_PERIODS)
    write_table(tmp_path / "top_vdd.txt", ["time", "i(vdd)"], [time, np.where(stepping, -900e-6, -5e-3)])
    write_table(tmp_path / "top_vddd.txt", ["time", "i(vddd)"], [time, -60e-6 + 0 * time])
    analysis.top_supply(tmp_path)
    found = figures(capsys)
    assert found["run_vdd_ua"] == pytest.approx(900, rel=1e-3)
    assert found["run_vddd_ua"] == pytest.approx(60)


def test_a_supply_that_delivers_no_current_fails(tmp_path):
    time = np.linspace(0, 660e-9, 661)
    write_table(tmp_path / "top_vdd.txt", ["time", "i(vdd)"], [time, 1e-6 + 0 * time])
    write_table(tmp_path / "top_vddd.txt", ["time", "i(vddd)"], [time, -60e-6 + 0 * time])
    with pytest.raises(MeasureError, match="no current into the macro"):
        analysis.top_supply(tmp_path)


def test_enable_low_current_leaves_out_the_start_of_the_stretch(tmp_path, capsys):
    time = np.linspace(0, 23e-6, 2301)
    current = -(100e-9 + 200e-6 * np.exp(-time / 50e-9))
    current[time > 2e-6] = -600e-6
    write_table(tmp_path / "startup_enable_low_supply.txt", ["time", "i(vsupply)"], [time, current])
    analysis.enable_low_supply(tmp_path)
    found = figures(capsys)
    assert found["enlow_vdd_na"] == pytest.approx(100, rel=1e-3)
    assert found["enlow_vdd_fall_pct"] == pytest.approx(0, abs=0.01)


def test_standby_current_of_the_logic(tmp_path, capsys):
    time = np.linspace(0, 340e-9, 3401)
    write_table(tmp_path / "standby.txt", ["time", "i(vddd)"], [time, -20e-6 + 0 * time])
    analysis.standby(tmp_path)
    assert figures(capsys)["enlow_vddd_ua"] == pytest.approx(20)


# input levels

def inverter(pin, vdd, threshold, width=0.05):
    return vdd / (1 + np.exp((pin - threshold) / width * 4))


def test_input_levels_take_the_outermost_stage_of_each_pin(tmp_path, capsys):
    share = np.linspace(0, 1, 1001)
    vdd = 1.2
    pin = share * vdd
    stages = [inverter(pin, vdd, 0.58), inverter(pin, vdd, 0.6), inverter(pin, vdd, 0.69), inverter(pin, vdd, 0.43)]
    names = ["v-sweep", "v(pin)", "v(vdd)", "v(en_inverter)", "v(en_reset)", "v(trim_tb)", "v(trim_tl)"]
    write_table(tmp_path / "inputs.txt", names, [share, pin, vdd + 0 * pin, *stages])
    analysis.inputs(tmp_path)
    found = figures(capsys)
    assert found["en_inverter_switch_v"] == pytest.approx(0.58, abs=1e-3)
    assert found["trim_tl_switch_v"] == pytest.approx(0.43, abs=1e-3)
    spread = 0.05 / 4 * math.log(9)
    assert found["en_vil_v"] == pytest.approx(0.58 - spread, abs=1e-3)
    assert found["en_vih_v"] == pytest.approx(0.6 + spread, abs=1e-3)
    assert found["trim_vil_v"] == pytest.approx(0.43 - spread, abs=1e-3)
    assert found["trim_vih_v"] == pytest.approx(0.69 + spread, abs=1e-3)


def test_a_stage_that_does_not_switch_fails():
    pin = np.linspace(0, 1.2, 101)
    with pytest.raises(MeasureError, match="not from high to low"):
        analysis.stage_levels(pin, 1.2 - pin / 2, 1.2 + 0 * pin)
