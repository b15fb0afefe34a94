"""idac8 command benches: trim, compliance and drift"""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

from idac8 import measure, trim
from idac8.measure import MeasureError

LOAD_OHMS = 500
COMPLIANCE_VOLTS = 0.32
COMPLIANCE_STEP = 0.01
DRIFT_TEMPS = (-40.0, 85.0)
TRIM_TEMP = 27.0
TRIM_VDD = 1.2
SUPPLY_LEVELS = (1.08, 1.32)

_ERRORS = re.compile(r"^\s*(Error|ERROR|Fatal)\b|error:|simulation\(s\) aborted|Timestep too small|no such vector|"
                     r"Unable to open|^Undefined parameter|Too (few|many) parameters", re.M)


class SimulationError(RuntimeError):
    """An ngspice run that failed or wrote nothing usable."""


def _environment_path(name):
    value = os.environ.get(name)
    if not value or not Path(value).is_file():
        raise SimulationError(f"${name} does not name a file")
    return Path(value)


def analog_deck(title, body):
    """A deck around the analog part of the macro with its loops closed.

    Inputs named in the body: trim0..5 and in0..18 nets, ioutp/ioutn loads. The
    header and netlist come from the sign-off run; the top level from the project.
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
        "vsupply vdd 0 {vdd}",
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


def swept_trim():
    """Trim pins decoded from the voltage of node trimcode, swept 0..63."""
    lines = ["vtrim trimcode 0 0"]
    for bit in range(6):
        lines.append(f"btrim{bit} trim{bit} 0 v = v(vdd)*(floor(v(trimcode)/{2 ** bit}) - 2*floor(v(trimcode)/{2 ** (bit + 1)}) > 0.5)")
    return "\n".join(lines)


def fixed_trim(code):
    return "\n".join(f"vtrim{bit} trim{bit} {'vdd' if (code >> bit) & 1 else '0'} 0" for bit in range(6))


def loads(forced=False):
    """Output loads: ioutp into 500 ohm through the meter vmeas, or forced by vout."""
    lines = ["rloadn ioutn 0 500", "cloadn ioutn 0 2p"]
    if forced:
        lines.append("vout ioutp 0 0")
    else:
        lines += ["vmeas ioutp loadp 0", "rloadp loadp 0 500", "cloadp loadp 0 2p"]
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


def trim_table(folder, name="trim_sweep"):
    """Full-scale current in uA at code 255 for trim codes 0..63, at the header's corner."""
    body = "\n".join([code_inputs(255), swept_trim(), loads(),
                      _control(["dc vtrim 0 63 1", f"wrdata {name}.txt i(vmeas)"])])
    simulate(folder, name, analog_deck("Full scale against trim code", body))
    names, table = measure.read_table(Path(folder, f"{name}.txt"), 2)
    if not np.array_equal(table[:, 0], np.arange(64)):
        raise MeasureError(f"{name}: the sweep does not hold trim codes 0 to 63")
    return table[:, 1] * 1e6


def tester(table):
    """The tester trim procedure run against a simulated part."""
    applied = []
    result = trim.run(lambda: f"{table[applied[-1]]:.6f} uA", applied.append)
    return result


def trim_bench(folder):
    result = tester(trim_table(folder))
    print(f"trim_code = {result.code}")
    print(f"untrimmed_error_pct = {result.untrimmed_error_pct:.6g}")
    print(f"trimmed_error_pct = {abs(result.trimmed_error_pct):.6g}")


def compliance(folder):
    result = tester(trim_table(folder))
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
    points = [(TRIM_TEMP, TRIM_VDD)] + [(temp, TRIM_VDD) for temp in DRIFT_TEMPS]
    points += [(temp, level) for temp in (TRIM_TEMP, *DRIFT_TEMPS) for level in SUPPLY_LEVELS]

    # trim at 27 C, 1.2 V
    sweep = ["option temp=27", "alter vsupply dc=1.2", "dc vtrim 0 63 1", "wrdata drift_trim.txt i(vmeas)"]
    body = "\n".join([code_inputs(255), swept_trim(), loads(), _control(sweep)])
    simulate(folder, "drift_trim", analog_deck("Full scale against trim code at 27 C", body))
    names, table = measure.read_table(Path(folder, "drift_trim.txt"), 2)
    result = tester(table[:, 1] * 1e6)

    # keep the code, move temperature and supply
    lines = []
    for index, (temp, level) in enumerate(points):
        lines += [f"option temp={temp:g}", f"alter vsupply dc={level:g}", "op", f"let fs{index} = i(vmeas)"]
    lines.append("wrdata drift.txt " + " ".join(f"fs{index}" for index in range(len(points))))
    body = "\n".join([code_inputs(255), fixed_trim(result.code), loads(), _control(lines)])
    simulate(folder, "drift", analog_deck("Trimmed full scale against temperature and supply", body))
    names, table = measure.read_table(Path(folder, "drift.txt"), len(points) + 1)
    full = dict(zip(points, table[0, 1:] * 1e6))
    base = full[(TRIM_TEMP, TRIM_VDD)]
    drift_pct = max(abs(full[(temp, TRIM_VDD)] - base) / base * 100 for temp in DRIFT_TEMPS)
    supply_pct = max(abs(full[(temp, level)] - full[(temp, TRIM_VDD)]) / full[(temp, TRIM_VDD)] * 100
                     for temp in (TRIM_TEMP, *DRIFT_TEMPS) for level in SUPPLY_LEVELS)
    for (temp, level), value in full.items():
        print(f"full scale {value:.3f} uA at {temp:g} C, {level:g} V")
    print(f"trim_code = {result.code}")
    print(f"fs_drift_pct = {drift_pct:.6g}")
    print(f"fs_supply_pct = {supply_pct:.6g}")

