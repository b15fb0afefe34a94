"""ngspice runs of the idac8 command benches"""

import os
import re
import subprocess
from pathlib import Path

from idac8 import measure, stimulus

LOAD_OHMS = 500

_ERRORS = re.compile(r"^\s*(Error|ERROR|Fatal)\b|error:|simulation\(s\) aborted|Timestep too small|no such vector|"
                     r"Unable to open|^Undefined parameter|Too (few|many) parameters|" + measure.FAILED_OPERATING_POINT, re.M)


class SimulationError(RuntimeError):
    """An ngspice run that failed or wrote nothing usable."""


def environment_path(name):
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
    supply = "{vdd}" if vdd is None else f"{vdd:g}"
    guide = "{vdd-0.62}" if vdd is None else f"{vdd - 0.62:g}"
    header = environment_path("SIGNOFF_HEADER")
    netlist = environment_path("SIGNOFF_NETLIST")
    top = Path.cwd() / "cells" / "idac8.spice"
    inputs = " ".join(f"in{k}" for k in range(19))
    return "\n".join([
        f"* {title}",
        f".include {header}",
        f".include {netlist}",
        f".include {top}",
        f"xdut vdd 0 en vref trim0 trim1 trim2 trim3 trim4 trim5 {inputs} ioutp ioutn vg vg bv bv idac8_analog",
        f"vsupply vdd 0 {supply}",
        "ven en vdd 0",
        "vref vref_src 0 0.6",
        "rref vref_src vref 1k",
        "* Guide the operating point to the running loop, because at some corners and seeds gmin and",
        "* source stepping fail from the default start.",
        f".nodeset v(vg)={guide}",
        body,
        ".end",
        "",
    ])


def code_inputs(code):
    """Driver inputs for a code, tied to vdd or ground: thermometer in0..14, binary in15..18 = b3..b0."""
    return "\n".join(f"vin{k} in{k} {'vdd' if level else '0'} 0" for k, level in enumerate(stimulus.driver_levels(code)))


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


def control(lines):
    return "\n".join([".control", "set wr_singlescale", "set wr_vecnames", *lines, ".endc"])
