"""idac8 command benches"""

import re
from pathlib import Path

import numpy as np

from idac8 import analysis, measure, trim
from idac8.measure import MeasureError
from idac8.spice import (SimulationError, analog_deck, code_inputs, control, environment_path, fixed_trim, loads,
                         simulate)

COMPLIANCE_VOLTS = 0.32
COMPLIANCE_STEP = 0.01
DRIFT_TEMPS = (-40.0, 85.0)
TRIM_TEMP = 27.0
TRIM_VDD = 1.2
SUPPLY_LEVELS = (1.08, 1.32)
SINE_TRIM = 32


def full_scale(folder, name, code, temp=None, vdd=None):
    """Full-scale current in uA at output code 255 and the given trim code, from one operating point.

    Temperature and supply are the corner's unless given.
    """
    setting = [] if temp is None else [f"option temp={temp:g}"]
    body = "\n".join([code_inputs(255), fixed_trim(code), loads(),
                      control([*setting, "op", f"wrdata {name}.txt i(vmeas)"])])
    simulate(folder, name, analog_deck(f"Full scale at trim code {code}", body, vdd))
    names, table = measure.read_table(Path(folder, f"{name}.txt"), 2)
    return float(table[0, 1]) * 1e6


def code_levels(folder, code, trim_code):
    """Operating point of the analog part with its driver inputs tied to a code, at the corner."""
    name = f"top_op{code}"
    body = "\n".join([code_inputs(code), fixed_trim(trim_code), loads(),
                      control(["op", f"wrdata {name}.txt v(ioutp) v(ioutn) v(vg) v(xdut.c7) v(xdut.xcore.dr)"])])
    simulate(folder, name, analog_deck(f"Analog part held at code {code}", body))


def tester(folder, prefix, temp=None, vdd=None):
    """The tester trim procedure run against the simulated part.

    Each measurement is a separate ngspice run of the same netlist and seed, so
    it draws the same mismatch sample.
    """
    applied = []

    def measure_part():
        code = applied[-1]
        return f"{full_scale(folder, f'{prefix}_{len(applied)}_code{code}', code, temp, vdd):.6f} uA"

    return trim.run(measure_part, applied.append)


def trim_bench(folder):
    result = tester(folder, "trim")
    print(f"trim_code = {result.code}")
    print(f"untrimmed_error_pct = {result.untrimmed_error_pct:.6g}")
    print(f"trimmed_error_pct = {abs(result.trimmed_error_pct):.6g}")


def compliance(folder):
    result = tester(folder, "trim", TRIM_TEMP, TRIM_VDD)
    steps = int(round(COMPLIANCE_VOLTS / COMPLIANCE_STEP))
    body = "\n".join([code_inputs(255), fixed_trim(result.code), loads(forced=True),
                      control([f"dc vout 0 {COMPLIANCE_VOLTS} {COMPLIANCE_STEP}", "wrdata compliance.txt i(vout)"])])
    simulate(folder, "compliance", analog_deck("Full scale against output voltage", body))
    names, table = measure.read_table(Path(folder, "compliance.txt"), 2)
    if table.shape[0] != steps + 1 or abs(table[-1, 0] - COMPLIANCE_VOLTS) > 1e-9:
        raise MeasureError("the compliance sweep does not reach 0.32 V")
    current = table[:, 1]
    if np.min(current) <= 0:
        raise MeasureError("the output current is not positive across the sweep")
    change = (current.max() - current.min()) / current.mean() * 100
    print(f"trim_code = {result.code}")
    print(f"full_scale_ua = {current[0] * 1e6:.6g}")
    print(f"fs_change_pct = {change:.6g}")


def drift(folder):
    """One trim at 27 C and 1.2 V, then full scale at the temperature ends and the supply ends."""
    temps = (TRIM_TEMP, *DRIFT_TEMPS)
    lines = []
    for index, temp in enumerate(temps):
        lines += [f"option temp={temp:g}",
                  f"dc vsupply {SUPPLY_LEVELS[0]:g} {SUPPLY_LEVELS[1]:g} {(SUPPLY_LEVELS[1] - SUPPLY_LEVELS[0]) / 2:g}",
                  f"wrdata drift{index}.txt i(vmeas)"]

    # trim at 27 C and 1.2 V, then keep the code
    result = tester(folder, "trim", TRIM_TEMP, TRIM_VDD)
    body = "\n".join([code_inputs(255), fixed_trim(result.code), loads(), control(lines)])
    simulate(folder, "drift", analog_deck("Trimmed full scale against temperature and supply", body))
    full = {}
    for index, temp in enumerate(temps):
        names, table = measure.read_table(Path(folder, f"drift{index}.txt"), 2)
        levels = (SUPPLY_LEVELS[0], TRIM_VDD, SUPPLY_LEVELS[1])
        if table.shape[0] != 3 or not np.allclose(table[:, 0], levels):
            raise MeasureError(f"drift{index}: the supply sweep does not hold {levels} V")
        for level, current in zip(levels, table[:, 1]):
            full[(temp, level)] = current * 1e6
    base = full[(TRIM_TEMP, TRIM_VDD)]
    drift_pct = max(abs(full[(temp, TRIM_VDD)] - base) / base * 100 for temp in DRIFT_TEMPS)
    supply_pct = max(abs(full[(temp, level)] - full[(temp, TRIM_VDD)]) / full[(temp, TRIM_VDD)] * 100
                     for temp in temps for level in SUPPLY_LEVELS)
    for (temp, level), value in sorted(full.items()):
        print(f"full scale {value:.3f} uA at {temp:g} C and {level:g} V")
    print(f"trim_code = {result.code}")
    print(f"fs_drift_pct = {drift_pct:.6g}")
    print(f"fs_supply_pct = {supply_pct:.6g}")


# Shipped part: committed deck at the tester's code

TRIM_PARAMETER = re.compile(r"^\.param\s+trim\s*=\s*\S+[ \t]*$", re.I | re.M)
INCLUDE = re.compile(r"^(\.include\s+)(\S+)[ \t]*$", re.I | re.M)
FIGURE = re.compile(r"^([a-z_]\w*) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)$", re.I | re.M)

SHIPPED_OUTPUTS = {
    "top": ["top_op0.txt", "top_op255.txt", "top.txt"],
    "loop": ["loop255_v.txt", "loop255_i.txt", "loop127_v.txt", "loop127_i.txt"],
    "startup": ["startup_ref.txt", "startup_enable_high.txt", "startup_enable_low.txt", "startup_supply.txt"],
}


def shipped_deck(text, code, header, netlist, source):
    """A committed deck set to trim code, with the sign-off's header and netlist after its title.

    The deck's relative includes are made absolute from its own folder, source.
    """
    title, _, body = text.partition("\n")
    if not title.startswith("*"):
        raise SimulationError("the deck does not begin with a title line")
    found = len(TRIM_PARAMETER.findall(body))
    if not 0 <= code <= trim.HIGHEST_CODE:
        raise SimulationError(f"trim code {code} lies outside 0 to {trim.HIGHEST_CODE}")
    if found != 1:
        raise SimulationError(f"the deck holds {found} '.param trim' lines, exactly one expected")
    body = TRIM_PARAMETER.sub(f".param trim={code}", body)

    def absolute(match):
        path = Path(match[2])
        return match[0] if path.is_absolute() else f"{match[1]}{(Path(source) / path).resolve()}"

    body = INCLUDE.sub(absolute, body)
    return "\n".join([title, f".include {header}", f".include {netlist}", body])


def deck_figures(log):
    """The "name = number" lines that a deck prints itself."""
    return [f"{match[1]} = {float(match[2]):.6g}" for match in FIGURE.finditer(log)]


def sine(folder):
    """benches/sine.sp at the corner and trim code 32; returns the transistor SFDR in dB."""
    header = environment_path("SIGNOFF_HEADER")
    netlist = environment_path("SIGNOFF_NETLIST")
    source = Path.cwd() / "benches" / "sine.sp"
    simulate(folder, "sine", shipped_deck(source.read_text(), SINE_TRIM, header, netlist, source.parent))
    if not Path(folder, "sine.txt").is_file():
        raise SimulationError("ngspice run sine did not write sine.txt")
    return analysis.sine(folder)


def shipped(folder, bench):
    """Trim at 27 C and 1.2 V, then run benches/BENCH.sp at the corner with that code."""
    result = tester(folder, "trim", TRIM_TEMP, TRIM_VDD)
    header = environment_path("SIGNOFF_HEADER")
    netlist = environment_path("SIGNOFF_NETLIST")
    source = Path.cwd() / "benches" / f"{bench}.sp"
    deck = shipped_deck(source.read_text(), result.code, header, netlist, source.parent)

    # static levels of the top bench from the analog part alone, whose operating point is unique
    if bench == "top":
        for code in (0, 255):
            code_levels(folder, code, result.code)
    simulate(folder, bench, deck)

    # check every output before the figures are made
    missing = [name for name in SHIPPED_OUTPUTS[bench] if not Path(folder, name).is_file()]
    if missing:
        raise SimulationError(f"ngspice run {bench} did not write {', '.join(missing)}")
    for line in deck_figures(Path(folder, f"{bench}.log").read_text()):
        print(line)
    if bench == "loop":
        analysis.loop(folder, ["loop255", "loop127"])
    else:
        getattr(analysis, bench)(folder)
    print(f"trim_code = {result.code}")
