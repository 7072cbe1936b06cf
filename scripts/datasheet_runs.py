# ============================================================================
# datasheet_runs.py -- curves and figures read from a sign-off run
# ============================================================================
import csv
import math
import os
import re
import sys
import tomllib

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import ripple_post  # noqa: E402
import wave  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
CONFIGS = ["signoff/apuchop.limits.toml", "signoff/apuchop.toml"]
SAMPLE = re.compile(r"^(?P<where>.*\S)\s+sample\s+(?P<sample>\d+)$")
FIGURE = re.compile(r"^\s*(?P<name>[A-Za-z_][A-Za-z0-9_]*)\s*=\s*(?P<value>\S+)\s*$")


class RunError(Exception):
    pass


# ----------------------------------------------------------------------------
# Run folders
# ----------------------------------------------------------------------------
def run_name(run):
    return os.path.basename(os.path.normpath(run))


def netlist_kind(run):
    """'extracted core' or 'schematic', from the core netlist that the run used."""
    netlists = os.path.join(run, "netlists")
    try:
        names = [name for name in os.listdir(netlists) if name.endswith(".spice")]
    except OSError:
        raise RunError(f"{netlists} is missing, so the run's source is unknown") from None
    if "apuchop_core.spice" in names:
        return "extracted core, other blocks on schematic"
    if names and all(name.endswith(".schematic.spice") for name in names):
        return "schematic"
    raise RunError(f"{netlists} holds no extracted core and not only schematics, so the run's source is unknown")


def split_condition(folder):
    """Corner and parameters of a run folder such as ss_cold_vicm_0.6_sample_3."""
    for corner in sorted(CORNERS, key=len, reverse=True):
        if folder == corner or folder.startswith(corner + "_"):
            break
    else:
        raise RunError(f"run folder '{folder}' starts with no known corner")
    tokens = folder[len(corner) + 1:].split("_") if folder != corner else []
    if len(tokens) % 2:
        raise RunError(f"run folder '{folder}' has a parameter without a value")
    return corner, dict(zip(tokens[0::2], tokens[1::2]))


def bench_runs(run, bench, name):
    """(corner, parameters, path) of every run of a bench that wrote file name."""
    folder = os.path.join(run, "spec", bench)
    if not os.path.isdir(folder):
        raise RunError(f"{folder} is missing: the run has no {bench} bench")
    found = []
    for entry in sorted(os.listdir(folder)):
        corner, parameters = split_condition(entry)
        path = os.path.join(folder, entry, name)
        if not os.path.exists(path):
            raise RunError(f"{path} is missing")
        found.append((corner, parameters, path))
    if not found:
        raise RunError(f"{folder} holds no runs")
    return sorted(found, key=lambda item: (CORNERS.index(item[0]), order(item[1])))


def order(parameters):
    """Sort key of a run's parameters, numbers by value (temp 27 before 125)."""
    key = []
    for name, value in sorted(parameters.items()):
        try:
            key.append((name, 0, float(value), ""))
        except ValueError:
            key.append((name, 1, 0.0, value))
    return key


# ----------------------------------------------------------------------------
# Curves written by the benches
# ----------------------------------------------------------------------------
def read_loop(path):
    """Frequency, gain (dB) and phase (deg) of a loop_dm.txt or loop_cm.txt."""
    try:
        frequency, data = wave.read_columns(path, ["gain_db", "phase_deg"])
    except wave.WaveError as error:
        raise RunError(str(error)) from None
    if frequency[0] <= 0:
        raise RunError(f"{path}: frequency {frequency[0]} is not positive")
    return frequency, data["gain_db"], data["phase_deg"]


def read_points(path):
    """(frequency, value) pairs of a wrdata file of one vector, one point or more."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise RunError(f"cannot read {path}: {error}") from None
    if not lines:
        raise RunError(f"{path} is empty")
    points = []
    for number, fields in enumerate(lines, 1):
        if len(fields) != 2:
            raise RunError(f"{path}:{number}: {len(fields)} fields, expected 2")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise RunError(f"{path}:{number}: not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise RunError(f"{path}:{number}: not a finite number")
        points.append(tuple(values))
    return points


def read_step(path):
    """Time and output of step_model.txt or step_spice.txt (header time_s vout_v or time_s vout_diff_v)."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise RunError(f"cannot read {path}: {error}") from None
    if not lines or lines[0][0] != "time_s" or lines[0][1:] not in (["vout_v"], ["vout_diff_v"]):
        raise RunError(f"{path}: the first line is not the header 'time_s vout_v'")
    time, vout = [], []
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != 2:
            raise RunError(f"{path}:{number}: {len(fields)} fields, expected 2")
        try:
            instant, value = (float(field) for field in fields)
        except ValueError:
            raise RunError(f"{path}:{number}: not a number") from None
        if not (math.isfinite(instant) and math.isfinite(value)):
            raise RunError(f"{path}:{number}: not a finite number")
        if time and instant <= time[-1]:
            raise RunError(f"{path}:{number}: time does not increase")
        time.append(instant)
        vout.append(value)
    if len(time) < 2:
        raise RunError(f"{path}: fewer than two points")
    return time, vout


# ----------------------------------------------------------------------------
# Whole periods of the chop bench's output
# ----------------------------------------------------------------------------
def aligned_periods(path, gain, first, period, count, last=1.5e-6):
    """Each whole period of v(vdiff) from first: its start, average and ripple
    at the input (as ripple_post reads it), and its points as time and
    distance from the average at the input (uV)."""
    if not (math.isfinite(gain) and gain >= 1):
        raise RunError(f"gain of {gain} cannot refer the output to the input")
    try:
        time, data = wave.read_columns(path, ["vdiff"])
    except wave.WaveError as error:
        raise RunError(str(error)) from None
    vdiff = data["vdiff"]
    finish = first + count * period

    # The run ends on the last period's end, which rounding can put a hair
    # past the last point.
    if time[0] > first or time[-1] < finish - 1e-9 * period:
        raise RunError(f"{path} runs from {time[0]:.4g} to {time[-1]:.4g} s, not over "
                       f"{first:.4g} to {finish:.4g} s")
    periods = []
    for index in range(count):
        begin = first + index * period
        end = min(begin + period, time[-1])
        try:
            mean = wave.average(time, vdiff, begin, end)
            ripple = ripple_post.period_ripple(time, vdiff, begin, end - begin, last)
        except wave.WaveError as error:
            raise RunError(f"{path}: {error}") from None
        inside = [number for number, instant in enumerate(time) if begin <= instant <= end]
        periods.append({
            "begin": begin,
            "mean": mean,
            "ripple_uv": 1e6 * ripple / gain,
            "time": [time[number] for number in inside],
            "deviation_uv": [1e6 * (vdiff[number] - mean) / gain for number in inside],
        })
    return time, vdiff, periods


# The chop bench's nominal run at tt, vicm 1.1 V: the zero segment ends at a
# ph1 start, where +20 mV steps in, and -20 mV follows two periods later.
STEP_RUN = os.path.join("spec", "chop", "tt_vicm_1.1")
STEP_ZERO_END = 37.5e-6
STEP_PERIOD = 5e-6
STEP_LAST = 1.5e-6


def read_step_run(run):
    """Gain, step_ripple_uv and the five whole periods from one period before
    the first step, each flagged where row step_ripple reads it."""
    folder = os.path.join(run, STEP_RUN)
    log = os.path.join(folder, "run.log")
    printed = read_printed(log)
    for name in ("gain", "step_ripple_uv"):
        if name not in printed:
            raise RunError(f"{log} prints no {name}")
    first = STEP_ZERO_END - STEP_PERIOD
    time, vdiff, periods = aligned_periods(os.path.join(folder, "chop.txt"), printed["gain"], first,
                                           STEP_PERIOD, 5, STEP_LAST)

    # The row reads the period after each step's own period
    for index, entry in enumerate(periods):
        entry["read"] = index in (2, 4)

    # The waveform must give the row's own figure, or it is not the run's
    drawn, printed_ripple = largest_read_ripple(periods), printed["step_ripple_uv"]
    if abs(drawn - printed_ripple) > 1e-2 * abs(printed_ripple) + 0.1:
        raise RunError(f"{log} prints step_ripple_uv = {printed_ripple:.4g}, its chop.txt gives {drawn:.4g}")
    return {"gain": printed["gain"], "step_ripple_uv": printed_ripple, "time": time, "vdiff": vdiff,
            "periods": periods}


def largest_read_ripple(periods):
    read = [entry["ripple_uv"] for entry in periods if entry["read"]]
    if not read:
        raise RunError("no period is read by row step_ripple")
    return max(read)


# ----------------------------------------------------------------------------
# Printed figures and sampled rows
# ----------------------------------------------------------------------------
def read_printed(path):
    """Figures printed as 'name = number' in a bench log, in their order."""
    figures = {}
    try:
        with open(path) as handle:
            for number, line in enumerate(handle, 1):
                match = FIGURE.match(line)
                if not match:
                    continue
                try:
                    value = float(match["value"])
                except ValueError:
                    raise RunError(f"{path}:{number}: figure {match['name']} is '{match['value']}'") from None
                if not math.isfinite(value):
                    raise RunError(f"{path}:{number}: figure {match['name']} is not finite")
                figures[match["name"]] = value
    except OSError as error:
        raise RunError(f"cannot read {path}: {error}") from None
    if not figures:
        raise RunError(f"{path} prints no figures")
    return figures


def row_figures(config_paths=CONFIGS):
    """Row name -> its figure (BENCH.NAME) over the [[spec]] of the configurations."""
    figures = {}
    for path in config_paths:
        try:
            with open(path, "rb") as handle:
                config = tomllib.load(handle)
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise RunError(f"cannot read {path}: {error}") from None
        for spec in config.get("spec", []):
            if "name" in spec and "figure" in spec:
                figures[spec["name"]] = spec["figure"]
    return figures


def read_samples(path, figure, config_paths=CONFIGS):
    """Sampled values of every row judging figure: (row, condition) -> {sample: value}."""
    rows = {name for name, judged in row_figures(config_paths).items() if judged == figure}
    groups = {}
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
                raise RunError(f"{path}: no row, where and value columns")
            for number, record in enumerate(reader, 2):
                if None in record.values():
                    raise RunError(f"{path}:{number}: too few fields")
                match = SAMPLE.match(record["where"])
                if record["row"] not in rows or not match:
                    continue
                try:
                    value = float(record["value"])
                except ValueError:
                    raise RunError(f"{path}:{number}: value '{record['value']}' is not a number") from None
                if not math.isfinite(value):
                    raise RunError(f"{path}:{number}: value is not finite")
                samples = groups.setdefault((record["row"], match["where"]), {})
                if int(match["sample"]) in samples:
                    raise RunError(f"{path}:{number}: sample {match['sample']} repeats")
                samples[int(match["sample"])] = value
    except OSError as error:
        raise RunError(f"cannot read {path}: {error}") from None
    if not groups:
        raise RunError(f"{path} holds no sampled figures of {figure}")
    return groups
