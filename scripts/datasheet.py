#!/usr/bin/env python3
# idac8 datasheet tables and plots

import argparse
import csv
import datetime
import fnmatch
import json
import math
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np

from idac8 import analysis, measure, model, stimulus
from idac8.measure import MeasureError

CONFIGURATIONS = ("idac8", "idac8_core", "idac8_bias", "idac8_steering")
DATASHEET = Path("doc/datasheet.md")
PENDING = Path("signoff/pending")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
NETLISTS = ("layout", "schematic", "configured")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_LINE = re.compile(rf"^([a-z_]\w*) = ({NUMBER})\s*$", re.M)
BLOCKS = ("run", "rows", "integrator", "model", "plots")
EMPTY = "Not generated yet."
PLOT_DPI = 90
PLOT_LIMIT_BYTES = 100_000
RUN_FIRST = "; run signoff run on its configuration first"

MODEL = "model (parameters from block simulations at the same corner)"

# Blocks of the macro that a bench can simulate, each from its schematic or its extracted layout
MACRO_BLOCKS = ("idac8_bias", "idac8_core", "idac8_steering", "idac8_logic", "idac8_driver", "idac8_switch")
LAYOUT_LOGS = Path("build/layout")

# Rows of the integrator's table: the row, its label, and which value of the run is shown (min or
# max for the worst one, range for both ends, or the flow's Liberty corner of a one-corner row).
INTEGRATOR_ROWS = (
    ("en_vil", "en, highest level read as low (VIL)", "min"),
    ("en_vih", "en, lowest level read as high (VIH)", "max"),
    ("trim_vil", "trim0 to trim5, highest level read as low (VIL)", "min"),
    ("trim_vih", "trim0 to trim5, lowest level read as high (VIH)", "max"),
    ("run_vdd", "vdd current, codes stepping at 50 MS/s", "max"),
    ("run_vddd", "vddd current, codes stepping at 50 MS/s", "max"),
    ("enlow_vdd", "vdd current with en low, last 0.5 us of a 2 us stretch, not settled", "max"),
    ("enlow_vddd", "vddd current with en low, clock and codes running", "max"),
    ("d_setup_slow", "setup time of d0 to d7 against clk at the pins", "slow"),
    ("d_hold_slow", "hold time of d0 to d7 against clk at the pins", "slow"),
    ("d_setup_fast", "setup time of d0 to d7 against clk at the pins", "fast"),
    ("d_hold_fast", "hold time of d0 to d7 against clk at the pins", "fast"),
    ("fs_vref", "full scale against vref, percent for each percent of vref", "range"),
)

# The trim wait comes from a transient outside CI (`make trim-change`), recorded in the crossings
# document, so its row is given here with that run.
TRIM_WAIT = ("wait after a trim change, to within 0.1 % of the new full scale",
             "2 us (longest run 1.82 us)", "ss_hot (runs at tt and ss_hot)",
             "extracted idac8_core, other blocks schematic",
             "make trim-change on commit 5785798, steps 32 to 31, 15 and 47")

MODEL_PARAMETERS = (
    ("unit_ua", "unit current", "uA"),
    ("unit_sigma_pct", "unit sigma/mean, 40 mismatch runs", "%"),
    ("unit_z_mohm", "unit output resistance at its drain", "MOhm"),
    ("stack_z_mohm", "unit output resistance through its switch, loop closed", "MOhm"),
    ("gm_over_i", "unit gm/I", "1/V"),
    ("pole_ns", "output pole", "ns"),
    ("delay_ns", "switching delay", "ns"),
    ("charge_on_fc", "charge per unit switched to ioutp", "fC"),
    ("charge_on_fc_per_v", "its slope with ioutp - ioutn", "fC/V"),
    ("charge_off_fc", "charge per unit switched to ioutn", "fC"),
    ("charge_off_fc_per_v", "its slope with ioutn - ioutp", "fC/V"),
    ("vg_walk_uv", "peak of the vg walk response", "uV"),
    ("noise_nv_per_rthz", "output noise density (.noise estimate)", "nV/rtHz"),
    ("noise_period_uv", "noise of one period mean (.noise estimate)", "uV"),
    ("yield_pct", "arrays with INL and DNL within 0.5 LSB", "%"),
    ("monotonic_pct", "monotonic arrays", "%"),
    ("inl_median_lsb", "worst INL, median array", "LSB"),
    ("inl_p99_lsb", "worst INL, 99th percentile", "LSB"),
    ("dnl_median_lsb", "worst DNL, median array", "LSB"),
    ("dnl_p99_lsb", "worst DNL, 99th percentile", "LSB"),
    ("sfdr_db", "SFDR of the test sine, nominal array", "dB"),
    ("sfdr_long_db", "SFDR of a 4096-point sine with noise", "dB"),
    ("sfdr_mismatch_p1_db", "SFDR of the test sine, 1st percentile over arrays", "dB"),
)
TERMS = ("quantization", "output_resistance", "switched_charge", "loop_walk", "total")
SINE_FIGURES = (
    ("sfdr_db", "transistor SFDR", "dB"),
    ("model_sfdr_db", "model SFDR, same corner", "dB"),
    ("sfdr_gap_db", "absolute difference", "dB"),
    ("power_mw", "total power", "mW"),
)


class DatasheetError(RuntimeError):
    """An input of the datasheet that is missing or cannot be read."""


# table model

@dataclass
class Cell:
    """Literal text around numbers, so that a printed cell can be read back and compared."""
    parts: tuple
    numbers: tuple = ()

    def text(self):
        pieces = [self.parts[0]]
        for value, part in zip(self.numbers, self.parts[1:]):
            pieces += [number_text(value), part]
        return "".join(pieces)

    def pattern(self):
        return re.compile(f"({NUMBER})".join(re.escape(part) for part in self.parts))


@dataclass
class Table:
    header: list
    rows: list


def literal(text):
    return Cell((text.replace("|", r"\|"),))


def numeric(template, *values):
    return Cell(tuple(template.split("{}")), values)


def number_text(value):
    return f"{value:.4g}"


def close_enough(printed, exact):
    """Within 1 % of the run's value, or within one unit of the last printed digit."""
    mantissa, _, exponent = printed.lower().partition("e")
    decimals = len(mantissa.partition(".")[2])
    digit = 10.0 ** ((int(exponent) if exponent else 0) - decimals)
    return abs(float(printed) - exact) <= max(0.01 * abs(exact), digit * 1.0000001)


def render_table(table):
    lines = ["| " + " | ".join(table.header) + " |", "|---" * len(table.header) + "|"]
    lines += ["| " + " | ".join(cell.text() for cell in row) + " |" for row in table.rows]
    return "\n".join(lines)


# run inputs

@dataclass
class Row:
    configuration: str
    name: str
    figure: str
    unit: str
    about: str
    minimum: float = None
    maximum: float = None
    stretch: bool = False

    @property
    def bench(self):
        return self.figure.split(".")[0]

    @property
    def bounded(self):
        return self.minimum is not None or self.maximum is not None

    def margin(self, value):
        sides = []
        if self.minimum is not None:
            sides.append(value - self.minimum)
        if self.maximum is not None:
            sides.append(self.maximum - value)
        return min(sides)

    def limit_text(self):
        unit = f" {self.unit}" if self.unit else ""
        if self.minimum is not None and self.maximum is not None:
            return f"{self.minimum:g} to {self.maximum:g}{unit}"
        if self.minimum is not None:
            return f"at least {self.minimum:g}{unit}"
        if self.maximum is not None:
            return f"at most {self.maximum:g}{unit}"
        return "none"


@dataclass
class Value:
    where: str
    value: float
    netlist: str


def readable(path, hint=""):
    """The file's text, or an error that names the missing file."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing" + hint)
    return path.read_text(errors="replace")


def read_toml(path):
    text = readable(path)
    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path} is garbled: {error}") from None


def configuration(root, name):
    """The configuration's settings, with the files that it includes ahead of its own."""
    merged = {"spec": [], "corner": [], "bench": [], "cell": []}

    def add(path):
        data = read_toml(root / path)
        included = data.get("include", [])
        for other in [included] if isinstance(included, str) else included:
            add(Path(other))
        for key in merged:
            merged[key] += data.get(key, [])

    add(Path("signoff") / f"{name}.toml")
    return merged


def rows_of(root, name, settings):
    rows = []
    for entry in settings["spec"]:
        try:
            rows.append(Row(name, entry["name"], entry["figure"], entry.get("unit", ""), entry.get("about", ""),
                            entry.get("min"), entry.get("max"), entry.get("stretch", False)))
        except KeyError as error:
            raise DatasheetError(f"a [[spec]] row of signoff/{name}.toml lacks {error}") from None
    return rows


def read_values(path):
    """The run's values by row, each line checked."""
    lines = list(csv.reader(readable(path, RUN_FIRST).splitlines()))
    found = {}
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path} does not start with the header {','.join(VALUES_HEADER)}")
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(VALUES_HEADER):
            raise DatasheetError(f"{path} line {number} is garbled: {len(fields)} fields, {len(VALUES_HEADER)} expected")
        row, where, text, _, netlist = fields
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{path} line {number} is garbled: value {text!r} is not a number") from None
        if not math.isfinite(value) or not row or not where or netlist not in NETLISTS:
            raise DatasheetError(f"{path} line {number} is garbled: {','.join(fields)}")
        found.setdefault(row, []).append(Value(where, value, netlist))
    return found


def read_pending(path):
    """Open keys of the form NAME:CHECK or NAME:CHECK:ITEM and their reasons."""
    pending = {}
    for line in readable(path).splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        if ":" in key:
            pending[key] = reason.strip()
    return pending


def open_reason(row, pending):
    for key, reason in pending.items():
        if fnmatch.fnmatch(f"{row.configuration}:spec:{row.name}", key) or fnmatch.fnmatch(f"{row.configuration}:spec", key):
            return shorten(reason)
    return None


def shorten(reason, length=70):
    reason = reason.split(";")[0].strip()
    if len(reason) <= length:
        return reason
    return reason[:length].rsplit(" ", 1)[0] + " ..."


def read_figures(path):
    """The name = value lines that a command bench printed."""
    found = {}
    for match in FIGURE_LINE.finditer(readable(path)):
        value = float(match[2])
        if math.isfinite(value):
            found.setdefault(match[1], value)
    return found


def read_verdict(path):
    text = readable(path, RUN_FIRST)
    try:
        verdict = json.loads(text)["verdict"]
    except (json.JSONDecodeError, KeyError, TypeError):
        verdict = None
    if not isinstance(verdict, str):
        raise DatasheetError(f"{path} is garbled or holds no verdict")
    return verdict


# row table

def worst(row, values):
    return min(values, key=lambda found: row.margin(found.value))


def status(row, values, pending):
    reason = open_reason(row, pending)
    if not values:
        return f"open: {reason}" if reason else "not measured"
    if not row.bounded:
        return "reported"
    met = all(row.margin(found.value) >= 0 for found in values)
    word = "met" if met else f"open: {reason}" if reason else "missed"
    return f"{word} (stretch)" if row.stretch else word


def drawn_blocks(settings):
    """Cells that the configuration simulates from their extracted layout: those whose layout key names a file."""
    return sorted(cell["name"] for cell in settings["cell"] if cell.get("layout"))


def bench_blocks(root, settings, bench):
    """The macro's blocks that a bench simulates, from its cell list or from its deck and what the deck includes."""
    entry = next((entry for entry in settings["bench"] if entry.get("name") == bench), None)
    if entry is None:
        return set()
    if "cell" in entry:
        return {name for name in entry["cell"] if name in MACRO_BLOCKS}
    if "deck" not in entry:
        return set()

    # follow the deck's includes, since a deck may reach the blocks through cells/idac8.spice
    text, queue, seen = "", [root / entry["deck"]], set()
    while queue:
        path = queue.pop().resolve()
        if path in seen or not path.is_file():
            continue
        seen.add(path)
        body = "\n".join(line for line in path.read_text(errors="replace").splitlines()
                         if not line.lstrip().startswith("*"))
        text += body + "\n"
        queue += [path.parent / name for name in re.findall(r"(?im)^\.include\s+['\"]?([^'\"\s]+)", body)]
    return {name for name in MACRO_BLOCKS if re.search(rf"\b{name}\b", text)}


def simulated(root, settings, bench, netlists=()):
    """Which of a bench's blocks were simulated from their extracted layout, as the source column gives it."""
    used = bench_blocks(root, settings, bench)
    drawn = [name for name in drawn_blocks(settings) if name in used]
    if drawn:
        rest = ", other blocks schematic" if used - set(drawn) else ""
        return f"extracted {', '.join(drawn)}{rest}"
    if "layout" in netlists:
        raise DatasheetError(f"bench {bench} ran on a layout, but simulates no block that its configuration draws")
    return "schematic"


def source(row, blocks):
    """The source column: the kind of run, or for a circuit simulation the blocks' netlists."""
    if row.figure.startswith("model."):
        return MODEL
    if row.figure == "sine.sfdr_gap_db":
        return "model against transistors"
    if row.bench == "logic":
        return "RTL and gate netlist"
    if row.bench == "flow":
        return "routed logic"
    return blocks


def row_cells(row, values, pending, blocks):
    unit = f" {row.unit}" if row.unit else ""
    if not values:
        value, where = literal("not measured"), literal("")
    elif row.bounded:
        found = worst(row, values)
        value, where = numeric("{}" + unit, found.value), literal(found.where)
    else:
        low = min(values, key=lambda found: found.value)
        high = max(values, key=lambda found: found.value)
        if low.value == high.value:
            value, where = numeric("{}" + unit, low.value), literal(low.where)
        else:
            value, where = numeric("{} to {}" + unit, low.value, high.value), literal(f"{low.where} to {high.where}")
    return [literal(row.name), literal(row.about), literal(row.limit_text()), value, where,
            literal(source(row, blocks)), literal(status(row, values, pending))]


@dataclass
class Run:
    """One configuration's settings, rows and the values of its sign-off run."""
    name: str
    settings: dict
    rows: list
    values: dict


def read_runs(root, runs):
    found = {}
    for name in CONFIGURATIONS:
        settings = configuration(root, name)
        path = runs / name / "spec" / "values.csv"
        values = read_values(path)
        print(f"datasheet: read {path} ({sum(map(len, values.values()))} values)")
        rows = rows_of(root, name, settings)
        unknown = sorted(set(values) - {row.name for row in rows})
        if unknown:
            raise DatasheetError(f"{path} holds rows that signoff/{name}.toml does not define: {', '.join(unknown)}")
        found[name] = Run(name, settings, rows, values)
    return found


def row_blocks(root, run, row):
    netlists = {found.netlist for found in run.values.get(row.name, [])}
    return simulated(root, run.settings, row.bench, netlists)


def rows_table(root, runs, read):
    pending = read_pending(root / PENDING)
    shown_apart = {name for name, _, _ in INTEGRATOR_ROWS}
    table = Table(["Row", "What it is", "Limit", "Value", "Worst corner", "Source", "Status"], [])
    for run in read.values():
        for row in run.rows:
            if run.name == "idac8" and row.name in shown_apart:
                continue
            table.rows.append(row_cells(row, run.values.get(row.name, []), pending, row_blocks(root, run, row)))
    return table


# integrator table

def block_size(root, name, layout):
    """Width and height of a drawn block in um, from `make layout`'s line or else from its GDS, and where from."""
    log = root / LAYOUT_LOGS / f"{name}.log"
    if log.is_file():
        found = re.findall(rf"^{re.escape(name)}: ({NUMBER}) x ({NUMBER}) um\s*$", log.read_text(errors="replace"), re.M)
        if len(found) == 1:
            return float(found[0][0]), float(found[0][1]), f"make layout, {LAYOUT_LOGS / (name + '.log')}"
    gds = root / layout
    if not gds.is_file():
        raise DatasheetError(f"the size of {name} cannot be read: {log} gives no line '{name}: W x H um' "
                             f"and {gds} is missing")
    try:
        import klayout.db
    except ImportError:
        raise DatasheetError(f"the size of {name} cannot be read: no size line in {log}, and no klayout module "
                             f"to read {gds}") from None
    drawing = klayout.db.Layout()
    try:
        drawing.read(str(gds))
    except RuntimeError as error:
        raise DatasheetError(f"{gds} cannot be read: {error}") from None
    cell = drawing.cell(name)
    if cell is None:
        raise DatasheetError(f"{gds} holds no cell {name}")
    box = cell.dbbox()
    if box.empty():
        raise DatasheetError(f"{gds}: cell {name} is empty")
    return box.width(), box.height(), f"bounding box of {layout}"


def integrator_table(root, read):
    table = Table(["Figure", "Value", "Corner", "Source", "Run"], [])
    run = read["idac8"]
    rows = {row.name: row for row in run.rows}
    for name, label, pick in INTEGRATOR_ROWS:
        if name not in rows:
            raise DatasheetError(f"signoff/idac8.toml defines no row {name}")
        row, values = rows[name], run.values.get(name, [])
        unit = f" {row.unit}" if row.unit else ""
        if not values:
            value, where = literal("not measured"), literal("")
        elif pick == "range" and len({found.value for found in values}) > 1:
            low = min(values, key=lambda found: found.value)
            high = max(values, key=lambda found: found.value)
            value, where = numeric("{} to {}" + unit, low.value, high.value), literal(f"{low.where} to {high.where}")
        else:
            chosen = (min if pick == "min" else max)(values, key=lambda found: found.value)
            shown = f"{pick} Liberty corner" if pick in ("slow", "fast") else chosen.where
            value, where = numeric("{}" + unit, chosen.value), literal(shown)
        count = len(values)
        table.rows.append([literal(label + (f", {pick} corner" if pick in ("slow", "fast") else "")), value, where,
                           literal(source(row, row_blocks(root, run, row))),
                           literal(f"{row.bench} bench of the idac8 run, {count} run{'' if count == 1 else 's'}")])
    table.rows.append([literal(text) for text in TRIM_WAIT])

    # size of every drawn block, from any configuration
    layouts = {}
    for each in read.values():
        for cell in each.settings["cell"]:
            if cell.get("layout"):
                layouts.setdefault(cell["name"], cell["layout"])
    for name, layout in sorted(layouts.items()):
        width, height, origin = block_size(root, name, layout)
        table.rows.append([literal(f"size of {name}"), numeric("{} x {} um", width, height), literal(""),
                           literal("drawn layout"), literal(origin)])
    return table


# model tables

def corners(root):
    return [corner["name"] for corner in configuration(root, "idac8")["corner"]]


def figure_cell(found, name):
    return numeric("{}", found[name]) if name in found else literal("not measured")


def model_tables(root, runs):
    bench = runs / "idac8" / "spec"
    names = corners(root)
    logs = {}
    for corner in names:
        path = bench / "model" / corner / "command.log"
        logs[corner] = read_figures(path)
        print(f"datasheet: read {path} ({len(logs[corner])} figures)")

    parameters = Table(["Parameter", "Unit", *names], [])
    for key, label, unit in MODEL_PARAMETERS:
        parameters.rows.append([literal(label), literal(unit), *(figure_cell(logs[corner], key) for corner in names)])

    terms = Table(["Bin and term", *names], [])
    for number in model.BINS:
        for term in TERMS:
            cells = []
            for corner in names:
                magnitude, phase = f"bin{number}_{term}_dbc", f"bin{number}_{term}_deg"
                if magnitude in logs[corner] and phase in logs[corner]:
                    cells.append(numeric("{} dBc at {} deg", logs[corner][magnitude], logs[corner][phase]))
                else:
                    cells.append(literal("not measured"))
            terms.rows.append([literal(f"bin {number}, {term.replace('_', ' ')}"), *cells])

    path = bench / "sine" / "tt" / "command.log"
    sine = read_figures(path)
    print(f"datasheet: read {path} ({len(sine)} figures)")
    against = Table(["Figure at tt", "Unit", "Value"], [])
    for key, label, unit in SINE_FIGURES:
        against.rows.append([literal(label), literal(unit), figure_cell(sine, key)])
    return [parameters, terms, against]


# run identity

def run_table(runs):
    table = Table(["Configuration", "Verdict", "Report written"], [])
    for name in CONFIGURATIONS:
        path = runs / name / "report.json"
        verdict = read_verdict(path)
        written = datetime.datetime.fromtimestamp(path.stat().st_mtime, datetime.timezone.utc)
        table.rows.append([literal(name), literal(f"SIGNOFF {verdict}"),
                           literal(written.strftime("%Y-%m-%d %H:%M UTC"))])
    return table


def source_tree(root):
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True,
                                text=True, check=True).stdout.strip()
        changes = subprocess.run(["git", "status", "--porcelain"], cwd=root, capture_output=True,
                                 text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise DatasheetError(f"cannot read the source tree's commit: {error}") from None
    return commit + " with local changes" * bool(changes)


# plots

def pyplot():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    return plt


def save(figure, out):
    figure.tight_layout()
    figure.savefig(out, dpi=PLOT_DPI)
    pyplot().close(figure)
    size = Path(out).stat().st_size
    if size > PLOT_LIMIT_BYTES:
        raise DatasheetError(f"{out} is {size} bytes, more than {PLOT_LIMIT_BYTES}")
    print(f"datasheet: wrote {out} ({size // 1000} kB)")


def read_columns(path, columns):
    """A numpy.savetxt file with a header comment, checked for shape and finite values."""
    readable(path)
    try:
        table = np.loadtxt(path, comments="#", ndmin=2)
    except ValueError as error:
        raise DatasheetError(f"{path} is garbled: {error}") from None
    if table.shape[0] == 0 or table.shape[1] != columns or not np.all(np.isfinite(table)):
        raise DatasheetError(f"{path} is garbled: {table.shape[1] if table.ndim == 2 else 0} columns, {columns} expected")
    return table


def static_inl(folder, out, label):
    plt = pyplot()
    figure, (transfer, error) = plt.subplots(2, 1, figsize=(6, 4.8), sharex=True)
    codes = np.arange(measure.CODES)
    for levels, name in zip(analysis.static_levels(folder), ("ioutp", "ioutn")):
        inl, _ = measure.endpoint_inl(levels)
        transfer.plot(codes, levels / analysis.LOAD_OHMS * 1e6, label=name)
        error.plot(codes, inl, label=name)
    transfer.set_ylabel("output current (uA)")
    error.set_ylabel("INL (LSB)")
    error.set_xlabel("code")
    for axis in (transfer, error):
        axis.grid(alpha=0.3)
        axis.legend()
    figure.suptitle(f"Transfer curve and INL, {label}")
    save(figure, out)


def model_linearity(path, out, label):
    table = read_columns(path, 2)
    plt = pyplot()
    figure, axes = plt.subplots(1, 2, figsize=(7, 3))
    for axis, column, name in zip(axes, table.T, ("INL", "DNL")):
        axis.hist(column, bins=50, color="tab:blue")
        axis.axvline(model.LIMIT_LSB, color="tab:red", label=f"{model.LIMIT_LSB} LSB limit")
        axis.set_xlabel(f"worst |{name}| of an array (LSB)")
        axis.set_xlim(0, 1.2 * max(model.LIMIT_LSB, float(column.max())))
        axis.grid(alpha=0.3)
        axis.legend()
    axes[0].set_ylabel("arrays")
    figure.suptitle(f"{len(table)} model arrays, {label}")
    save(figure, out)


def decibels_against_signal(samples):
    spectrum = np.abs(model.spectrum(np.asarray(samples, dtype=float)))
    return 20 * np.log10(np.maximum(spectrum, 1e-30) / spectrum[measure.SINE_CYCLES])


def sine_spectra(folder, model_path, vdd, out, label):
    try:
        transistor, _ = analysis.sine_record(folder, vdd)
    except MeasureError as error:
        raise DatasheetError(f"{folder}: {error}") from None
    modelled = read_columns(model_path, 1)[:, 0]
    if modelled.size != measure.SINE_POINTS or transistor.size != measure.SINE_POINTS:
        raise DatasheetError(f"{model_path} and sine.txt need {measure.SINE_POINTS} period means each")
    bins = np.arange(1, measure.SINE_POINTS // 2 + 1)
    plt = pyplot()
    figure, axis = plt.subplots(figsize=(6.5, 3.2))
    axis.plot(bins, decibels_against_signal(transistor)[bins], "o", markersize=3.5, label="transistors")
    axis.plot(bins, decibels_against_signal(modelled)[bins], "x", markersize=4, label="model")
    axis.set_xlabel("bin (50 MS/s / 128 each)")
    axis.set_ylabel("dBc")
    axis.set_ylim(-110, 5)
    axis.grid(alpha=0.3)
    axis.legend()
    axis.set_title(f"Test sine, 13 cycles in 128 samples, {label}")
    save(figure, out)


def top_steps(folder, out, label):
    table = analysis._columns(Path(folder, "top.txt"), analysis.top_columns())
    time, outp, outn, vg = table[:, 0], table[:, 2], table[:, 3], table[:, 4]
    start = stimulus.edge_time(stimulus.START_PERIODS) - 5e-9
    keep = (time >= start) & (time <= start + 120e-9)
    plt = pyplot()
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    upper.plot((time[keep] - start) * 1e9, (outp[keep] - outn[keep]) * 1e3, color="tab:blue")
    upper.set_ylabel("ioutp - ioutn (mV)")
    lower.plot((time[keep] - start) * 1e9, vg[keep] * 1e3, color="tab:red")
    lower.set_ylabel("vg (mV)")
    lower.set_xlabel("time (ns)")
    for axis in (upper, lower):
        axis.grid(alpha=0.3)
    figure.suptitle(f"Full-scale steps at 50 MS/s, {label}")
    save(figure, out)


# captions, each with the netlists of the bench that it names
PLOTS = (
    ("static_inl.png", "static", "Transfer curve and INL of both outputs, static bench at tt, {}, no mismatch"),
    ("model_linearity.png", "model", "Worst INL and DNL of the model's 10,000 mismatch arrays at ss_cold, with the "
                                     "0.5 LSB limit"),
    ("sine_spectra.png", "sine", "Spectrum of the test sine at tt, transistors ({}) and the model beside them"),
    ("top_steps.png", "top", "Full-scale steps of the whole circuit at tt, {}"),
)


def make_plots(root, runs):
    bench = runs / "idac8" / "spec"
    settings = configuration(root, "idac8")
    tt_vdd = next(corner["vdd"] for corner in settings["corner"] if corner["name"] == "tt")
    doc = root / "doc"
    try:
        static_inl(bench / "static" / "tt", doc / PLOTS[0][0], f"tt, {simulated(root, settings, 'static')}")
        model_linearity(bench / "model" / "ss_cold" / "model_arrays.txt", doc / PLOTS[1][0], "ss_cold")
        sine_spectra(bench / "sine" / "tt", bench / "sine" / "tt" / "model_sine.txt", tt_vdd, doc / PLOTS[2][0],
                     "tt")
        top_steps(bench / "top" / "tt", doc / PLOTS[3][0], f"tt, {simulated(root, settings, 'top')}")
    except MeasureError as error:
        raise DatasheetError(str(error)) from None


def plots_text(root, tree):
    settings = configuration(root, "idac8")
    lines = [f"The plots were drawn from the same run, in a source tree at commit {tree}."]
    for name, bench, caption in PLOTS:
        caption = caption.format(simulated(root, settings, bench))
        lines += ["", f"![{caption}]({name})", "", f"*{caption}.*"]
    return "\n".join(lines)


# generated blocks

def begin_marker(block):
    return (f"<!-- begin generated {block}: written by scripts/datasheet.py from a sign-off run, "
            "do not edit by hand -->")


def end_marker(block):
    return f"<!-- end generated {block} -->"


def blocks_of(text, path):
    """The text between each pair of markers."""
    found = {}
    for block in BLOCKS:
        begin, end = begin_marker(block), end_marker(block)
        if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
            raise DatasheetError(f"{path} lacks one pair of markers for the generated {block} block")
        found[block] = text[text.index(begin) + len(begin):text.index(end)].strip()
    return found


def replace_blocks(text, contents):
    for block, body in contents.items():
        begin, end = begin_marker(block), end_marker(block)
        head, tail = text[:text.index(begin)], text[text.index(end):]
        text = f"{head}{begin}\n{body}\n{tail}"
    return text


def expected(root, runs):
    read = read_runs(root, runs)
    return {"run": [run_table(runs)], "rows": [rows_table(root, runs, read)],
            "integrator": [integrator_table(root, read)], "model": model_tables(root, runs)}


def contents(root, runs, tree):
    """The text of every generated block."""
    tables = expected(root, runs)
    shown = runs.relative_to(root) if runs.is_relative_to(root) else runs
    return {
        "run": (f"Generated by scripts/datasheet.py from the sign-off runs in {shown}, in a source tree at "
                f"commit {tree}.\n\n" + render_table(tables["run"][0])),
        "rows": render_table(tables["rows"][0]),
        "integrator": render_table(tables["integrator"][0]),
        "model": "\n\n".join(render_table(table) for table in tables["model"]),
        "plots": plots_text(root, tree),
    }


def generate(root, runs):
    path = root / DATASHEET
    blocks_of(readable(path), path)

    # read every table's input before the first plot is written
    tree = source_tree(root)
    texts = contents(root, runs, tree)
    make_plots(root, runs)
    path.write_text(replace_blocks(path.read_text(), texts))
    print(f"datasheet: wrote {path}")


# check

def parse_tables(body):
    """Tables of a block as lists of rows of cell texts, header and rule left out."""
    tables, current = [], None
    for line in body.splitlines():
        line = line.strip()
        if not line.startswith("|"):
            current = None
            continue
        cells = [cell.strip() for cell in re.split(r"(?<!\\)\|", line)[1:-1]]
        if current is None:
            current = []
            tables.append(current)
            continue
        if all(re.fullmatch(r":?-+:?", cell) for cell in cells):
            continue
        current.append(cells)
    return tables


def compare_row(key, printed, wanted, header):
    differences = []
    if len(printed) != len(wanted):
        return [f"{key}: {len(printed)} columns in the datasheet, {len(wanted)} expected"]
    for column, text, cell in zip(header, printed, wanted):
        match = cell.pattern().fullmatch(text)
        if not match:
            differences.append(f"{key}, {column}: the datasheet says {text!r}, the run gives {cell.text()!r}")
            continue
        for found, exact in zip(match.groups(), cell.numbers):
            if not close_enough(found, exact):
                differences.append(f"{key}, {column}: the datasheet says {found}, the run gives {exact:.6g}")
    return differences


def check(root, runs):
    path = root / DATASHEET
    blocks = blocks_of(readable(path), path)
    checked, differing = 0, 0
    for block, tables in expected(root, runs).items():
        # The run block names the run that wrote the datasheet, so a later run is held to its figures only
        if block == "run":
            continue
        print(f"datasheet: checking the {block} block")
        if blocks[block] == EMPTY:
            print(f"differs: the {block} block is not generated yet")
            differing += 1
            continue
        printed = parse_tables(blocks[block])
        if len(printed) != len(tables):
            print(f"differs: the {block} block holds {len(printed)} tables, {len(tables)} expected")
            differing += 1
            continue
        for found, table in zip(printed, tables):
            rows = {}
            for cells in found:
                rows.setdefault(cells[0], cells)
            wanted_keys = [row[0].text() for row in table.rows]
            for key in rows.keys() - set(wanted_keys):
                print(f"differs: {key} is in the datasheet but not in the run")
                differing += 1
            for key, row in zip(wanted_keys, table.rows):
                checked += 1
                if key not in rows:
                    print(f"differs: {key} is missing from the datasheet")
                    differing += 1
                    continue
                differences = compare_row(key, rows[key], row, table.header)
                for line in differences:
                    print(f"differs: {line}")
                differing += bool(differences)
    if blocks["plots"] == EMPTY:
        print("differs: the plots block is not generated yet")
        differing += 1
    print(f"datasheet: {checked} rows checked, {differing} differ")
    return differing


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write or check the generated parts of doc/datasheet.md.")
    parser.add_argument("--runs", default="build/signoff", help="folder that holds the sign-off runs")
    parser.add_argument("--check", action="store_true", help="compare the datasheet with the run, write nothing")
    parser.add_argument("--root", default=str(ROOT), help=argparse.SUPPRESS)
    arguments = parser.parse_args(argv)
    root = Path(arguments.root)
    runs = Path(arguments.runs)
    if not runs.is_absolute():
        runs = root / runs
    try:
        if arguments.check:
            return 1 if check(root, runs) else 0
        generate(root, runs)
    except DatasheetError as error:
        print(f"datasheet: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
