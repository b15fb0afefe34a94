"""idac8 logic bench"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

RTL = Path("rtl/idac8_logic.sv")
NETLIST = Path("build/logic/idac8_logic.v")
BENCH = Path("benches/logic/idac8_logic_tb.sv")
RESET_BENCH = Path("benches/logic/idac8_logic_reset_tb.sv")
CELL_MODELS = ("sg13g2_stdcell.v", "sg13g2_udp.v")
TOOLS = ("verilator", "iverilog", "vvp")
TIMEOUT_SECONDS = 900

BENCH_SUMMARY = re.compile(r"logic_tb: summary checks=(\d+) mismatches=(\d+) stimulus=([0-9a-f]{8})")
BENCH_END = "logic_tb: end of test"
RESET_SUMMARY = re.compile(r"logic_reset_tb: summary samples=(\d+) unknown_outputs=(\d+)")
RESET_END = "logic_reset_tb: end of test"


class LogicBenchError(RuntimeError):
    """A logic simulation that did not build, run or report its counts."""


def _summary(log, prefix, pattern, end_marker):
    lines = [line.strip() for line in log.splitlines()]
    found = [index for index, line in enumerate(lines) if line.startswith(prefix)]
    if not found:
        raise LogicBenchError(f"no '{prefix}' line in the simulation output")
    if len(found) > 1:
        raise LogicBenchError(f"{len(found)} '{prefix}' lines in the simulation output")
    match = pattern.fullmatch(lines[found[0]])
    if not match:
        raise LogicBenchError(f"cannot read the summary line: {lines[found[0]]!r}")
    if end_marker not in lines[found[0] + 1:]:
        raise LogicBenchError(f"the simulation did not reach '{end_marker}'")
    return match


def bench_counts(log):
    """Checks, mismatches and stimulus signature from a logic testbench run."""
    match = _summary(log, "logic_tb: summary", BENCH_SUMMARY, BENCH_END)
    checks, mismatches = int(match[1]), int(match[2])
    if checks == 0:
        raise LogicBenchError("the logic testbench made no checks")
    return checks, mismatches, match[3]


def reset_counts(log):
    """Samples and unknown output bits from a reset test run."""
    match = _summary(log, "logic_reset_tb: summary", RESET_SUMMARY, RESET_END)
    samples, unknown = int(match[1]), int(match[2])
    if samples == 0:
        raise LogicBenchError("the reset test took no samples")
    return samples, unknown


def _run(command, log_path, cwd):
    """Run a tool, keep its output in log_path and return its standard output."""
    try:
        result = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=TIMEOUT_SECONDS)
    except subprocess.TimeoutExpired as error:
        raise LogicBenchError(f"{command[0]} timed out after {TIMEOUT_SECONDS} s") from error
    except OSError as error:
        raise LogicBenchError(f"cannot run {command[0]}: {error}") from error
    log_path.write_text(f"$ {' '.join(map(str, command))}\n{result.stdout}\n--- stderr\n{result.stderr}")
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-15:])
        raise LogicBenchError(f"{Path(command[0]).name} exited with {result.returncode}, log in {log_path}\n{tail}")
    return result.stdout


def check_tools():
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise LogicBenchError(f"not installed: {', '.join(missing)}")


def work_folder():
    value = os.environ.get("SIGNOFF_DIR")
    if not value:
        raise LogicBenchError("$SIGNOFF_DIR is not set")
    folder = Path(value).resolve() / "logic"
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def gate_sources(root):
    """The gate netlist and the kit's cell models, all required."""
    netlist = root / NETLIST
    if not netlist.is_file():
        raise LogicBenchError(f"{NETLIST} is missing (run make logic)")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise LogicBenchError("$PDK_ROOT is not set")
    models = Path(pdk_root) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
    sources = [netlist] + [models / name for name in CELL_MODELS]
    for source in sources[1:]:
        if not source.is_file():
            raise LogicBenchError(f"cell model {source} is missing")
    return sources


def verilator_run(bench, sources, folder, name):
    build = folder / f"{name}_obj"
    shutil.rmtree(build, ignore_errors=True)
    _run(["verilator", "--binary", "-j", "1", "--top-module", bench.stem, "--Mdir", str(build),
          "-o", name, str(bench), *map(str, sources)], folder / f"{name}_build.log", folder)
    return _run([str(build / name)], folder / f"{name}.log", folder)


def icarus_run(bench, sources, folder, name):
    # The kit's models print an 'ifnone' notice for each edge-sensitive path; it only drops the path delay.
    image = folder / f"{name}.vvp"
    image.unlink(missing_ok=True)
    _run(["iverilog", "-g2012", "-s", bench.stem, "-o", str(image), str(bench), *map(str, sources)],
         folder / f"{name}_build.log", folder)
    return _run(["vvp", "-n", str(image)], folder / f"{name}.log", folder)


def run_benches(root, folder):
    """Both halves of the logic bench and the reset test; returns failures and unknown outputs."""
    rtl = [root / RTL]
    gate = gate_sources(root)
    bench = root / BENCH
    reset_bench = root / RESET_BENCH

    # Run the logic testbench on the RTL and the gate netlist
    print("logic: RTL testbench in Verilator", flush=True)
    rtl_checks, rtl_mismatches, rtl_stimulus = bench_counts(verilator_run(bench, rtl, folder, "rtl_tb"))
    print(f"logic: RTL {rtl_checks} checks, {rtl_mismatches} mismatches, stimulus {rtl_stimulus}", flush=True)

    print("logic: gate-level testbench in Icarus", flush=True)
    gate_checks, gate_mismatches, gate_stimulus = bench_counts(icarus_run(bench, gate, folder, "gate_tb"))
    print(f"logic: gate level {gate_checks} checks, {gate_mismatches} mismatches, stimulus {gate_stimulus}",
          flush=True)

    # Compare the stimulus that each simulator applied
    if (rtl_checks, rtl_stimulus) != (gate_checks, gate_stimulus):
        raise LogicBenchError("the RTL and gate-level runs applied different stimulus")

    # Run the reset test on the gate netlist and the RTL
    print("logic: gate-level reset test in Icarus", flush=True)
    gate_samples, gate_unknown = reset_counts(icarus_run(reset_bench, gate, folder, "gate_reset"))
    print(f"logic: gate level {gate_samples} samples, {gate_unknown} unknown output bits", flush=True)

    print("logic: RTL reset test in Icarus", flush=True)
    rtl_samples, rtl_unknown = reset_counts(icarus_run(reset_bench, rtl, folder, "rtl_reset"))
    print(f"logic: RTL {rtl_samples} samples, {rtl_unknown} unknown output bits", flush=True)

    return rtl_mismatches + gate_mismatches, gate_unknown + rtl_unknown


def main():
    try:
        folder = work_folder()
        check_tools()
        failures, unknown = run_benches(Path.cwd(), folder)
    except LogicBenchError as error:
        print(f"logic: error: {error}", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
