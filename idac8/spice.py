"""ngspice runs of the idac8 command benches"""

import os
import re
import subprocess
from pathlib import Path

from idac8 import measure, stimulus

LOAD_OHMS = 500
# the reference, trim-pin and load lines that the committed decks include too
BENCHES = Path(__file__).resolve().parent.parent / "benches"

# Guide: the nets of the analog part at each sign-off corner, given as nodesets to every
# deck of the analog part at the same temperature and supply. From the default start, gmin
# stepping takes about 1,200 Newton iterations on the extracted core; from the guide of its
# temperature and supply, about 10 to 80, at any process corner and trim code. From the guide
# of 27 C, the operating points at -40 C and 85 C still fell back to gmin stepping, so the
# guide holds one section for each temperature and supply, and a deck takes the nearest. The
# nets of a driver and its switch gates follow its input, and those of a trim bit follow the
# bit, so each section holds them as one template for each state, and a deck gets the
# template of each driver's and bit's own state: at the ss corners Newton's method does not
# converge with them left free. Nets that the extraction names by position are left out, so
# that the guide stays valid when the layout moves.
GUIDE = BENCHES / "guide.txt"
_GUIDE_NET = re.compile(r"^(xdut\.[^#\s]+|vg|bv)$")
_POSITIONAL_NET = re.compile(r"\.net_[\d_]+$|\.x\d+\.dt$")
# A drawn block's extracted netlist is flat, so there a driver's net xdrv3.hold_n is xdrv3_hold_n.
_DRIVER_NET = re.compile(r"^xdut\.xsteer\.(?:xdrv(?P<k>\d+)[._](?P<inner>\S+)|(?P<gate>g[pn])(?P<g>\d+))$")
_TRIM_NET = re.compile(r"^xdut\.xbias\.(?:xbit(?P<k>\d)[._](?P<inner>\S+)|g(?P<g>\d))$")
_PRINTED = re.compile(r"^\s*(\S+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)\s*$", re.I | re.M)

_ERRORS = re.compile(r"^\s*(Error|ERROR|Fatal)\b|error:|simulation\(s\) aborted|Timestep too small|no such vector|"
                     r"Unable to open|^Undefined parameter|Too (few|many) parameters|" + measure.FAILED_OPERATING_POINT, re.M)


class SimulationError(RuntimeError):
    """An ngspice run that failed or wrote nothing usable."""


def environment_path(name):
    value = os.environ.get(name)
    if not value or not Path(value).is_file():
        raise SimulationError(f"${name} does not name a file")
    return Path(value)


def analog_deck(title, body, vdd=None, codes=None, trim_code=None, temp=None):
    """A deck around the analog part of the macro with its loops closed.

    Inputs named in the body: trim0..5 and in0..18 nets, ioutp/ioutn loads. The
    header and netlist come from the sign-off run; the top level from the project.
    The supply is the corner's {vdd} unless vdd is given in volts. The deck starts from the
    guide of its temperature (the corner's unless given) and supply, with the drivers' nets
    for the codes that it runs and the trim bits' nets for its trim code, where they are given.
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
        f".include {BENCHES / 'reference.inc'}",
        *(guide_lines(codes, trim_code, temp=temp, vdd=vdd) or [
            "* Guide the operating point to the running loop, because at some corners and seeds gmin and",
            "* source stepping fail from the default start.",
            f".nodeset v(vg)={guide}"]),
        body,
        ".end",
        "",
    ])


def nodes_command(name):
    """Control line that prints every node of the last operating point to {name}_nodes.txt."""
    return f"print all > {name}_nodes.txt"


def _template(net):
    """(kind, index, pattern) of a net that follows a driver's input or a trim bit, else None."""
    for kind, found in (("driver", _DRIVER_NET.match(net)), ("trim", _TRIM_NET.match(net))):
        if found:
            group = "k" if found["k"] is not None else "g"
            return kind, int(found[group]), net[:found.start(group)] + "{}" + net[found.end(group):]
    return None


def condition(temp=None, vdd=None):
    """Temperature and supply of a run: the corner's ($SIGNOFF_TEMP, $SIGNOFF_VDD) unless given."""
    found = []
    for value, name in ((temp, "SIGNOFF_TEMP"), (vdd, "SIGNOFF_VDD")):
        if value is None:
            try:
                value = float(os.environ[name])
            except (KeyError, ValueError):
                raise SimulationError(f"${name} does not hold a number") from None
        found.append(float(value))
    return tuple(found)


def write_guide(path, sections):
    """Write the guide: sections of (temperature, supply, operating points), each operating point
    (nodes file printed by ngspice, code, trim code).

    In each section the loop's nets come from the first operating point; each state of the
    drivers and the trim bits takes its template from the first driver or bit in that state.
    """
    lines = ["# Generated by `make guide` (idac8.spice.write_guide) from the operating points of the analog part",
             "# that the top bench prints at each sign-off corner: condition TEMP VDD, then net volts, or",
             "# driver|trim STATE PATTERN volts for the nets that follow an input or a trim bit"]
    for temp, vdd, operating_points in sections:
        nets, templates, sources = {}, {}, []
        for source, code, trim_code in operating_points:
            text = Path(source).read_text()
            levels = [(net, value) for net, value in _PRINTED.findall(text)
                      if _GUIDE_NET.match(net) and not _POSITIONAL_NET.search(net)]
            if not any(net.startswith("xdut.") for net, _ in levels):
                raise SimulationError(f"{source} holds no net of the analog part")
            states = {"driver": stimulus.driver_levels(code), "trim": [(trim_code >> bit) & 1 for bit in range(6)]}
            for net, value in levels:
                found = _template(net)
                if found is None:
                    nets.setdefault(net, value)
                    continue
                kind, index, pattern = found
                state = int(states[kind][index])
                if index == states[kind].index(state):
                    templates.setdefault((kind, state, pattern), value)
            sources.append(f"{Path(source).parent.name}/{Path(source).name} at code {code} and trim code {trim_code}")
        lines += [f"# from {', '.join(sources)}", f"condition {temp:g} {vdd:g}"]
        lines += [f"{net} {float(value):.6e}" for net, value in nets.items()]
        lines += [f"{kind} {state} {pattern} {float(value):.6e}" for (kind, state, pattern), value in templates.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def _guide_sections(path):
    """The guide's sections as {(temp, vdd): rows}."""
    sections, rows = {}, None
    for row in path.read_text().splitlines():
        if row.startswith("#") or not row.strip():
            continue
        fields = row.split()
        if fields[0] == "condition" and len(fields) == 3:
            rows = sections.setdefault((float(fields[1]), float(fields[2])), [])
        elif rows is not None and (len(fields) == 2 or (len(fields) == 4 and fields[0] in ("driver", "trim"))):
            rows.append(fields)
        else:
            raise SimulationError(f"{path.name}: unreadable line '{row}'")
    return sections


def guide_lines(codes=None, trim_code=None, path=None, temp=None, vdd=None):
    """Nodesets from the guide's section nearest the temperature and supply (the corner's unless
    given); none without a guide.

    codes is the code, or the codes in turn, that the deck's operating points take: a driver
    whose input differs between them is left free, as are all drivers without codes and all
    trim bits without a trim code.
    """
    path = Path(GUIDE if path is None else path)
    if not path.is_file():
        return []
    sections = _guide_sections(path)
    if not sections:
        raise SimulationError(f"{path.name} holds no section")
    temp, vdd = condition(temp, vdd)
    nearest = min(sections, key=lambda key: (abs(key[0] - temp) / 125 + abs(key[1] - vdd) / 0.24, key))
    if isinstance(codes, int):
        codes = (codes,)
    drivers = [None] * 19
    if codes:
        levels = [stimulus.driver_levels(code) for code in codes]
        drivers = [int(levels[0][k]) if all(level[k] == levels[0][k] for level in levels) else None
                   for k in range(19)]
    bits = [None] * 6 if trim_code is None else [(trim_code >> bit) & 1 for bit in range(6)]
    lines = [f"* start from the guide's nets at {nearest[0]:g} C and {nearest[1]:g} V (benches/guide.txt)"]
    for fields in sections[nearest]:
        if len(fields) == 2:
            lines.append(f".nodeset v({fields[0]})={fields[1]}")
            continue
        kind, state, pattern, value = fields
        for index, wanted in enumerate(drivers if kind == "driver" else bits):
            if wanted is not None and wanted == int(state):
                lines.append(f".nodeset v({pattern.format(index)})={value}")
    return lines


def code_inputs(code):
    """Driver inputs for a code, tied to vdd or ground: thermometer in0..14, binary in15..18 = b3..b0."""
    return "\n".join(f"vin{k} in{k} {'vdd' if level else '0'} 0" for k, level in enumerate(stimulus.driver_levels(code)))


def fixed_trim(code):
    """Trim pins at a code, following the supply, from benches/trim_pins.inc."""
    return "\n".join([f".param trim={code}", f".include {BENCHES / 'trim_pins.inc'}"])


def loads(forced=False):
    """Output loads from benches/loads.inc: ioutp into 500 ohm through the meter vmeas, or forced by vout."""
    if forced:
        return "\n".join([f"rloadn ioutn 0 {LOAD_OHMS}", "cloadn ioutn 0 2p", "vout ioutp 0 0"])
    return f".include {BENCHES / 'loads.inc'}"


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
