#!/usr/bin/env python3
# ============================================================================
# logic.py -- sequencer testbenches and reset test in Icarus
# ============================================================================

import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
WORK = os.path.join("build", "seq", "logic")
RTL = "rtl/apuchop_seq.sv"
BENCH = "tb/apuchop_seq_tb.sv"
RESET = "tb/apuchop_seq_reset_tb.sv"
MODEL = "model/apuchop_model.sv"
WAKE = "tb/apuchop_wake_tb.sv"
ARGS = "model/tt.args"

sys.path.insert(0, os.path.join(ROOT, "scripts", "model"))
import params  # noqa: E402


class LogicError(Exception):
    pass


def read_figure(log, name):
    """Return the integer printed as 'name = N' once in a simulation log."""
    values = re.findall(rf"^{re.escape(name)} = (\d+)\s*$", log, re.MULTILINE)
    if len(values) != 1:
        raise LogicError(f"expected one '{name} = N' line, found {len(values)}")
    if "$finish called" not in log:
        raise LogicError("simulation did not reach $finish")
    return int(values[0])


def read_checks(log):
    """Return the number of checks that a self-checking bench made, at least one."""
    checks = read_figure(log, "checks")
    if checks == 0:
        raise LogicError("the bench made no checks")
    return checks


def read_args(text):
    """Return the '+name=value' lines of a parameter set, comments and blank lines left out."""
    try:
        _, fields = params.parse_arguments(text)
    except params.ParamsError as error:
        raise LogicError(str(error)) from None
    return [f"+{name}={field}" for name, field in fields.items()]


def run(command):
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise LogicError(f"{' '.join(command)} exited with {result.returncode}\n{result.stdout}{result.stderr}")
    return result.stdout


def simulate(name, sources, figure, plusargs=()):
    image = os.path.join(WORK, name + ".vvp")
    run(["iverilog", "-g2012", "-o", image] + sources)
    log = run(["vvp", "-n", image] + list(plusargs))
    with open(os.path.join(ROOT, WORK, name + ".log"), "w") as handle:
        handle.write(log)
    value = read_figure(log, figure)
    if figure == "failures":
        print(f"{name}: {figure} {value} of {read_checks(log)} checks")
    else:
        print(f"{name}: {figure} {value}")
    return value


def main():
    os.makedirs(os.path.join(ROOT, WORK), exist_ok=True)
    try:
        # Gate view from the same synthesis as the SPICE netlist, kept in its
        # own folder so that a deck reading build/seq meanwhile is not disturbed.
        run(["bash", "scripts/seq/netlist.sh", WORK])
        models = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog")
        gates = [os.path.join(WORK, "apuchop_seq.v"),
                 os.path.join(models, "sg13g2_stdcell.v"),
                 os.path.join(models, "sg13g2_udp.v")]

        with open(os.path.join(ROOT, ARGS)) as handle:
            typical = read_args(handle.read())

        failures = simulate("bench_rtl", [RTL, BENCH], "failures")
        failures += simulate("bench_gates", gates + [BENCH], "failures")
        failures += simulate("wake_rtl", [RTL, MODEL, WAKE], "failures", typical)
        failures += simulate("wake_gates", gates + [MODEL, WAKE], "failures", typical)
        unknown = max(simulate("reset_rtl", [RTL, RESET], "unknown_outputs"),
                      simulate("reset_gates", gates + [RESET], "unknown_outputs"))
    except (LogicError, KeyError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
