"""idac8 command benches"""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

from idac8 import analysis, measure, trim
from idac8.measure import MeasureError

LOAD_OHMS = 500
COMPLIANCE_VOLTS = 0.32
COMPLIANCE_STEP = 0.01
DRIFT_TEMPS = (-40.0, 85.0)
TRIM_TEMP = 27.0
TRIM_VDD = 1.2
SUPPLY_LEVELS = (1.08, 1.32)

_ERRORS = re.compile(r"^\s*(Error|ERROR|Fatal)\b|error:|simulation\(s\) aborted|Timestep too small|no such vector|"
                     r"Unable to open|^Undefined parameter|Too (few|many) parameters|" + measure.FAILED_OPERATING_POINT, re.M)


class SimulationError(RuntimeError):
    """An ngspice run that failed or wrote nothing usable."""


def _environment_path(name):
    value = os.environ.get(name)
    if not value or not Path(value).is_file():
        raise SimulationError(f"${name} does not name a file")
    return Path(value)


def analog_deck(title, body, vdd=None):
    """A deck around the analog part of the macro with its loops closed.

    Inputs named in the body: trim0..5 and in0..18 nets, ioutp/ioutn loads. The
    header and netlist come from the sign-off run; the top level from the project.
    The supply is the corner's {vdd} unless vdd is given in volts.
    """
    header = _environment_path("SIGNOFF_HEADER")
    netlist = _environment_path("SIGNOFF_NETLIST")
    top = Path.cwd() / "cells" / "idac8.spice"
    inputs = " ".join(f"in{k}" for k in range(19))
    return "\n".join([
        f"* {title}",
        f".include {header}",
        f".include {netlist}",
        f".include {top}",
        f"xdut vdd 0 en vref trim0 trim1 trim2 trim3 trim4 trim5 {inputs} ioutp ioutn vg vg bv bv idac8_analog",
        f"vsupply vdd 0 {'{vdd}' if vdd is None else f'{vdd:g}'}",
        "ven en vdd 0",
        "vref vref_src 0 0.6",
        "rref vref_src vref 1k",
        body,
        ".end",
        "",
    ])


def code_inputs(code):
    """Driver inputs for a code, tied to vdd or ground: thermometer in0..14, binary in15..18 = b3..b0."""
    lines = []
    for k in range(15):
        lines.append(f"vin{k} in{k} {'vdd' if (code >> 4) > k else '0'} 0")
    for k, bit in enumerate((3, 2, 1, 0)):
        lines.append(f"vin{15 + k} in{15 + k} {'vdd' if (code >> bit) & 1 else '0'} 0")
    return "\n".join(lines)


def fixed_trim(code):
    return "\n".join(f"vtrim{bit} trim{bit} {'vdd' if (code >> bit) & 1 else '0'} 0" for bit in range(6))


def loads(forced=False):
    """Output loads: ioutp into 500 ohm through the meter vmeas, or forced by vout."""
    lines = [f"rloadn ioutn 0 {LOAD_OHMS}", "cloadn ioutn 0 2p"]
    if forced:
        lines.append("vout ioutp 0 0")
    else:
        lines += ["vmeas ioutp loadp 0", f"rloadp loadp 0 {LOAD_OHMS}", "cloadp loadp 0 2p"]
    return "\n".join(lines)


def simulate(folder, name, deck):
    """Run one deck in the folder; any ngspice error raises SimulationError."""
    path = Path(folder, f"{name}.sp")
    path.write_text(deck)
    print(f"running {name}", flush=True)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    Path(folder, f"{name}.log").write_text(log)
    found = _ERRORS.search(log)
    if done.returncode != 0 or found:
        reason = found[0] if found else f"exit code {done.returncode}"
        raise SimulationError(f"ngspice run {name} failed ({reason}); see {path.with_suffix('.log')}")


def _control(lines):
    return "\n".join([".control", "set wr_singlescale", "set wr_vecnames", *lines, ".endc"])


def full_scale(folder, name, code, temp=None, vdd=None):
    """Full-scale current in uA at output code 255 and the given trim code, from one operating point.

    Temperature and supply are the corner's unless given.
    """
    setting = [] if temp is None else [f"option temp={temp:g}"]
    body = "\n".join([code_inputs(255), fixed_trim(code), loads(),
                      _control([*setting, "op", f"wrdata {name}.txt i(vmeas)"])])
    simulate(folder, name, analog_deck(f"Full scale at trim code {code}", body, vdd))
    names, table = measure.read_table(Path(folder, f"{name}.txt"), 2)
    return float(table[0, 1]) * 1e6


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
                      _control([f"dc vout 0 {COMPLIANCE_VOLTS} {COMPLIANCE_STEP}", "wrdata compliance.txt i(vout)"])])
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
    body = "\n".join([code_inputs(255), fixed_trim(result.code), loads(), _control(lines)])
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
    "top": ["top.txt"],
    "loop": ["loop255_v.txt", "loop255_i.txt", "loop127_v.txt", "loop127_i.txt"],
    "startup": ["startup_ref.txt", "startup_enable_high.txt", "startup_enable_low.txt", "startup_supply.txt"],
}


def shipped_deck(text, code, header, netlist, source):
    """A committed deck set to trim code, with the sign-off's header and netlist after its title.

    The deck's relative includes are made absolute from its own folder, source. With code
    None the deck keeps the trim that it sets itself and must hold no '.param trim' line.
    """
    title, _, body = text.partition("\n")
    if not title.startswith("*"):
        raise SimulationError("the deck does not begin with a title line")
    found = len(TRIM_PARAMETER.findall(body))
    if code is None:
        if found:
            raise SimulationError("the deck holds a '.param trim' line but no trim code was given")
    else:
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
    """benches/sine.sp at the corner with its own trim code 32; returns the transistor SFDR in dB."""
    header = _environment_path("SIGNOFF_HEADER")
    netlist = _environment_path("SIGNOFF_NETLIST")
    source = Path.cwd() / "benches" / "sine.sp"
    simulate(folder, "sine", shipped_deck(source.read_text(), None, header, netlist, source.parent))
    if not Path(folder, "sine.txt").is_file():
        raise SimulationError("ngspice run sine did not write sine.txt")
    return analysis.sine(folder)


def shipped(folder, bench):
    """Trim at 27 C and 1.2 V, then run benches/BENCH.sp at the corner with that code."""
    result = tester(folder, "trim", TRIM_TEMP, TRIM_VDD)
    header = _environment_path("SIGNOFF_HEADER")
    netlist = _environment_path("SIGNOFF_NETLIST")
    source = Path.cwd() / "benches" / f"{bench}.sp"
    deck = shipped_deck(source.read_text(), result.code, header, netlist, source.parent)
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
