#!/usr/bin/env python3
# ============================================================================
# bench.py -- model parameters, model run and transistor step
# ============================================================================
import math
import os
import re
import resource
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# ----------------------------------------------------------------------------
# Stimulus, shared by the decks and the model testbenches
# ----------------------------------------------------------------------------
PERIOD       = 5e-6
CLOCK_AT     = PERIOD / 2
VICM         = 1.1
VDROP        = 0.02
RS_OHM       = 20.0
STEP_AT      = 1e-6
STEP_EDGE    = 100e-9
STEP_END     = 7.5e-6
RELEASE_AT   = PERIOD / 2 + 10e-9
ZERO_AT      = 30e-6
MINUS_AT     = 45e-6
WAKE_END     = 60e-6
SLEEP_WINDOW = (0.5e-6, 2.5e-6)

# ----------------------------------------------------------------------------
# Parameter decks: body, levels above the leaf cells, printed figures
# ----------------------------------------------------------------------------
DECKS = [
    ("ratio", [], ["r1a_ohm", "r1b_ohm", "r2a_ohm", "r2b_ohm"]),
    ("loop_static", [], ["pm_deg", "fc_mhz", "loop_gain_db", "outp_max_v", "outn_max_v",
                         "outp_min_v", "outn_min_v", "ireset_ua"]),
    ("offset", ["spice/analog.spice"], ["vzero_uv", "iactive_ua"]),
    ("sleep", ["spice/analog.spice", "spice/apuchop.spice"], ["ipd_ua"]),
    ("start", [], ["tstart_us", "ibias_ua"]),
    ("raw_offset", [], ["vstatic_v"]),
]
LOOP_DECK = "benches/rrl.sp"
GEARS     = ["rrl_fast", "rrl_slow", "fast_updates"]

PARAMETERS = ["gain_ratio", "r1_ohm", "rs_ohm", "loop_gain_db", "fc_mhz", "pm_deg", "offset_uv",
              "iactive_ua", "ireset_ua", "ipd_ua", "tstart_us", "vout_min_v", "vout_max_v",
              "raw_offset_uv", "rrl_fast", "rrl_slow", "fast_updates"]

SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)
INSTANCE = re.compile(r"^\s*x\S*\s.*?\s(sg13g2_\w+)\s*$", re.IGNORECASE | re.MULTILINE)
ERROR = re.compile(r"^\s*(error|.*\bfatal\b)", re.IGNORECASE | re.MULTILINE)


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def kit_cells(text, netlist):
    """Kit standard cells that the deck uses and the netlist lacks."""
    defined = set(name.lower() for name in SUBCKT.findall(netlist))
    wanted = sorted(set(name.lower() for name in INSTANCE.findall(text)) - defined)
    if not wanted:
        return ""
    path = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), STDCELLS)
    try:
        with open(path) as handle:
            library = handle.read()
    except OSError as error:
        raise BenchError(f"cannot read the kit's cells: {error}")
    blocks = []
    for name in wanted:
        match = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends", library, re.IGNORECASE | re.MULTILINE | re.DOTALL)
        if not match:
            raise BenchError(f"kit cell {name} not found")
        blocks.append(match.group(0))
    return "\n".join(blocks) + "\n"


def inline(text, root):
    """The text with every .include of a project file replaced by its lines."""
    lines = []
    for line in text.splitlines(keepends=True):
        fields = line.split()
        if len(fields) == 2 and fields[0].lower() == ".include" and fields[1].startswith("$ROOT/"):
            with open(os.path.join(root, fields[1][len("$ROOT/"):])) as handle:
                lines.append(handle.read())
        else:
            lines.append(line)
    return "".join(lines)


def compose(root, name, levels, header, netlist):
    with open(os.path.join(root, "benches", "model", name + ".sp")) as handle:
        body = inline(handle.read(), root)
    with open(netlist) as handle:
        cells = handle.read()
    above = ""
    for level in levels:
        with open(os.path.join(root, level)) as handle:
            above += handle.read()
    extra = kit_cells(body + above, cells)
    return (f"apuchop model bench -- {name}\n.include {header}\n.include {netlist}\n"
            + extra + above + body)


def compose_bench(root, path, header, netlist):
    """A plain bench deck of the project run on the given netlist.

    The title line is dropped, and so is every include whose cells the
    netlist already holds, so that the extracted core replaces the deck's
    schematic copy. Other includes are inlined as levels above the cells.
    """
    try:
        with open(os.path.join(root, path)) as handle:
            lines = handle.read().splitlines(keepends=True)[1:]
        with open(netlist) as handle:
            cells = handle.read()
    except OSError as error:
        raise BenchError(f"cannot read a deck: {error}")
    defined = set(name.lower() for name in SUBCKT.findall(cells))
    above, body = "", []
    for line in lines:
        match = INCLUDE.match(line)
        if not match:
            body.append(line)
            continue
        name = match.group(1)
        if name.startswith("$ROOT/"):
            name = name[len("$ROOT/"):]
        try:
            with open(os.path.join(root, name)) as handle:
                text = handle.read()
        except OSError as error:
            raise BenchError(f"{path}: cannot read {name}: {error}")
        wanted = set(cell.lower() for cell in SUBCKT.findall(text))
        if not wanted or not wanted <= defined:
            above += text
    body = "".join(body)
    extra = kit_cells(body + above, cells)
    title = os.path.splitext(os.path.basename(path))[0]
    return (f"apuchop model bench -- {title}\n.include {header}\n.include {netlist}\n"
            + extra + above + body)


def ngspice(directory, name, text):
    deck = os.path.join(directory, name + ".sp")
    log = os.path.join(directory, name + ".log")
    with open(deck, "w") as handle:
        handle.write(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck], cwd=directory, stdout=handle,
                                stderr=subprocess.STDOUT)
    used = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    print(f"ngspice {name}: {used:.1f} s user", flush=True)
    with open(log) as handle:
        output = handle.read()
    if result.returncode != 0:
        raise BenchError(f"ngspice {name} exited with {result.returncode} (see {log})")
    found = ERROR.search(output)
    if found:
        raise BenchError(f"ngspice {name}: {found.group(0).strip()} (see {log})")
    return output


# ----------------------------------------------------------------------------
# Parameters from the block figures
# ----------------------------------------------------------------------------

def network(blocks):
    """Gain ratio, R1 and source resistance from the ratio deck's figures."""
    r1a, r1b = blocks["r1a_ohm"], blocks["r1b_ohm"]
    r2a, r2b = blocks["r2a_ohm"], blocks["r2b_ohm"]
    if min(r1a, r1b, r2a, r2b) <= 0:
        raise BenchError("a gain network resistance is not positive")
    return {
        "gain_ratio": (r2a / r1a + r2b / r1b) / 2,
        "r1_ohm":     (r1a + r1b) / 2,
        "rs_ohm":     RS_OHM,
    }


def closed_loop_gain(values):
    """The model's DC gain equation."""
    loop = 10 ** (values["loop_gain_db"] / 20)
    return (values["gain_ratio"] * values["r1_ohm"] / (values["r1_ohm"] + values["rs_ohm"])
            * loop / (1 + loop))


def raw_gain(values):
    """The model's gain from the first stage's input to the output."""
    loop = 10 ** (values["loop_gain_db"] / 20)
    return closed_loop_gain(values) + loop / (1 + loop)


def gears(blocks):
    """Fast and slow per-period fractions and the fast gear's update count."""
    figures = {}
    for name in ("rrl_fast", "rrl_slow"):
        if not 0 <= blocks[name] <= 1:
            raise BenchError(f"{name} of {blocks[name]} is outside the model's range")
        figures[name] = blocks[name]
    count = blocks["fast_updates"]
    if count < 0 or abs(count - round(count)) > 1e-6:
        raise BenchError(f"fast_updates of {count} is not a whole number of updates")
    figures["fast_updates"] = float(round(count))
    return figures


def loop_figures(values, blocks):
    """Raw offset and gears of the ripple-reduction loop."""
    figures = {"raw_offset_uv": 1e6 * blocks["vstatic_v"] / raw_gain(values)}
    figures.update(gears(blocks))
    return figures


def parameters(blocks):
    """Model parameters (plusarg names) from the figures of the block decks."""
    values = network(blocks)
    values["loop_gain_db"] = blocks["loop_gain_db"]
    gain = closed_loop_gain(values)
    values.update({
        "fc_mhz":     blocks["fc_mhz"],
        "pm_deg":     blocks["pm_deg"],
        "offset_uv":  blocks["vzero_uv"] / gain,
        "iactive_ua": blocks["iactive_ua"],
        "ireset_ua":  blocks["ireset_ua"],
        "ipd_ua":     blocks["ipd_ua"],
        "tstart_us":  blocks["tstart_us"],
        "vout_min_v": max(blocks["outp_min_v"], blocks["outn_min_v"]),
        "vout_max_v": min(blocks["outp_max_v"], blocks["outn_max_v"]),
    })
    values.update(loop_figures(values, blocks))
    if not 0 < values["pm_deg"] < 90:
        raise BenchError(f"phase margin {values['pm_deg']} deg is outside the model's range")
    if values["fc_mhz"] <= 0 or values["tstart_us"] < 0:
        raise BenchError("crossover or bias start is not positive")
    return values


def plusargs(values):
    return [f"+{name}={values[name]:.9g}" for name in PARAMETERS]


# ----------------------------------------------------------------------------
# Model runs
# ----------------------------------------------------------------------------

def icarus(root, directory, top, sources, arguments):
    image = os.path.join(directory, top + ".vvp")
    paths = [os.path.join(root, source) for source in sources]
    build = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", image] + paths,
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise BenchError(f"iverilog {top}: {build.stdout}{build.stderr}")
    run = subprocess.run(["vvp", "-n", image] + arguments, cwd=directory,
                         capture_output=True, text=True)
    output = run.stdout + run.stderr
    with open(os.path.join(directory, top + ".log"), "w") as handle:
        handle.write(output)
    if run.returncode != 0 or f"{top}: done" not in output:
        raise BenchError(f"vvp {top} did not finish: {output[-2000:]}")
    return output


def read_rows(path, width):
    """Columns of a testbench's table of width numbers a line."""
    rows = []
    try:
        with open(path) as handle:
            for number, line in enumerate(handle, 1):
                fields = line.split()
                if len(fields) != width:
                    raise BenchError(f"{path}:{number}: {len(fields)} fields, expected {width}")
                rows.append([float(field) for field in fields])
    except (OSError, ValueError) as error:
        raise BenchError(f"{path}: {error}")
    if len(rows) < 2:
        raise BenchError(f"{path}: fewer than two samples")
    return [list(column) for column in zip(*rows)]


def model_wake(root, directory, values, drop=VDROP, end=WAKE_END):
    """Log and record columns of the model through wake and three drops."""
    sources = ["model/apuchop_model.sv", "rtl/apuchop_seq.sv", "benches/model/model_wake_tb.sv"]
    arguments = plusargs(values) + [
        f"+vicm={VICM}", f"+vdrop={drop}", f"+tper_ns={PERIOD * 1e9:.6g}",
        f"+trelease_ns={RELEASE_AT * 1e9:.6g}", f"+tzero_ns={ZERO_AT * 1e9:.6g}",
        f"+tminus_ns={MINUS_AT * 1e9:.6g}", f"+tend_ns={end * 1e9:.6g}", "+out=model_wake.txt"]
    log = icarus(root, directory, "model_wake_tb", sources, arguments)
    return log, read_rows(os.path.join(directory, "model_wake.txt"), 5)


def model_figures(root, directory, values):
    """Gain, offset, bandwidth, sleep current and wake of the model."""
    log, (time, vout, current, _, _) = model_wake(root, directory, values)
    derived = measure.parse_figures(log, ["bandwidth_mhz"], prefix="apuchop_model: ")

    # Two whole periods before each change of input, ending on ph1 starts,
    # where the loop's square wave changes height, so that it averages out
    plus = measure.held_average(time, vout, ZERO_AT - 2 * PERIOD, ZERO_AT)
    zero = measure.held_average(time, vout, MINUS_AT - 2 * PERIOD, MINUS_AT)
    minus = measure.held_average(time, vout, WAKE_END - 2 * PERIOD, WAKE_END)
    gain = (plus - minus) / VDROP / 2
    return {
        "gain":          gain,
        "offset_uv":     1e6 * zero / gain,
        "bandwidth_mhz": derived["bandwidth_mhz"],
        "ipd_ua":        measure.window_average(time, current, *SLEEP_WINDOW),
        "iactive_ua":    measure.held_average(time, current, ZERO_AT - 2 * PERIOD, ZERO_AT),
        "wake_us":       1e6 * measure.wake(*measure.cut(time, vout, ZERO_AT), RELEASE_AT, PERIOD),
    }


def model_step(root, directory, values, drop=VDROP, end=STEP_END, step_at=STEP_AT):
    """The analog part alone on a step of drop, clock from CLOCK_AT."""
    sources = ["model/apuchop_model.sv", "benches/model/model_step_tb.sv"]
    arguments = plusargs(values) + [
        f"+vicm={VICM}", f"+vdrop={drop}", f"+tstep_ns={step_at * 1e9:.6g}",
        f"+tedge_ns={STEP_EDGE * 1e9:.6g}", f"+tend_ns={end * 1e9:.6g}",
        f"+tclock_ns={CLOCK_AT * 1e9:.6g}", f"+tper_ns={PERIOD * 1e9:.6g}",
        "+out=model_step_raw.txt"]
    icarus(root, directory, "model_step_tb", sources, arguments)
    return measure.read_two_columns(os.path.join(directory, "model_step_raw.txt"))


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def environment():
    """Run folder, model header and netlist that signoff hands a command bench."""
    try:
        return os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        raise BenchError(f"{error.args[0]} is not set")


def block_figures(root, directory, header, netlist, decks):
    blocks = {}
    for name, levels, names in decks:
        output = ngspice(directory, name, compose(root, name, levels, header, netlist))
        blocks.update(measure.parse_figures(output, names))
    return blocks


def gear_figures(root, directory, header, netlist):
    """The ripple-reduction loop's two fractions and fast update count from
    its own bench deck."""
    output = ngspice(directory, "rrl", compose_bench(root, LOOP_DECK, header, netlist))
    return measure.parse_figures(output, GEARS)


def report(label, run):
    """Print the figures that run returns, or stop with the bench's error."""
    try:
        figures = run()
    except (BenchError, measure.MeasureError, OSError) as error:
        sys.exit(f"{label}: {error}")
    for name, value in figures.items():
        if math.isnan(value) or math.isinf(value):
            sys.exit(f"{label}: {name} is not finite")
    for name, value in figures.items():
        print(f"{name} = {value:+.6g}")


def run():
    root = os.getcwd()
    directory, header, netlist = environment()
    blocks = block_figures(root, directory, header, netlist, DECKS)
    blocks.update(gear_figures(root, directory, header, netlist))
    values = parameters(blocks)

    model = model_figures(root, directory, values)
    model_time, model_vout = model_step(root, directory, values)

    ngspice(directory, "step", compose(root, "step", ["spice/analog.spice"], header, netlist))
    spice_time, spice_vout = measure.read_two_columns(os.path.join(directory, "step_spice_raw.txt"))
    if spice_time[-1] < STEP_END * 0.999:
        raise BenchError(f"transistor step ends at {spice_time[-1]} s")

    settled_model = measure.held_average(model_time, model_vout, STEP_END - PERIOD, STEP_END)
    settled_spice = measure.settled(spice_time, spice_vout, PERIOD, periods=1)
    header_line = "time_s vout_diff_v"
    measure.write_two_columns(os.path.join(directory, "step_model.txt"), model_time, model_vout, header_line)
    measure.write_two_columns(os.path.join(directory, "step_spice.txt"), spice_time, spice_vout, header_line)

    figures = {"agreement_pct": measure.agreement_pct(settled_model, settled_spice),
               "step_model_v": settled_model, "step_spice_v": settled_spice}
    figures.update(model)
    figures.update({"param_" + name: values[name] for name in PARAMETERS})
    # The ripple settling of a three-sigma part from the same corner's ratio
    # and gears (imported here, as settle.py imports this module)
    import settle
    figures.update(settle.settle_figures(root, directory, blocks))
    return figures


if __name__ == "__main__":
    report("model bench", run)
