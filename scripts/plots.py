#!/usr/bin/env python3
# ============================================================================
# plots.py -- datasheet plots from a sign-off run
# ============================================================================
import argparse
import io
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import chain_post  # noqa: E402
import datasheet_runs as runs  # noqa: E402
import wave  # noqa: E402

RUN = "build/signoff/apuchop"
DPI = 100
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
STYLES = ["-", "--", ":", "-."]
PM_LIMITS = {"dm": 55.0, "cm": 45.0}
NOISE_LIMIT = 40.0
OFFSET_LIMIT = 50.0
RIPPLE_LIMIT = 50.0
PERIOD = 5e-6
PARAMETER_UNITS = {"temp": "C", "vicm": "V", "vdd": "V"}


def title(figure, what, run, kind):
    figure.suptitle(f"{what}\nrun {runs.run_name(run)}, {kind}", fontsize=10)


def save(figure, path):
    figure.tight_layout()
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=DPI, format="png")
    plt.close(figure)

    # A palette of 64 colours keeps each plot near 30 kB for the repository
    image = Image.open(buffer).convert("RGB").quantize(colors=64)
    image.save(path, optimize=True)
    print(f"plots: wrote {path}")


# ----------------------------------------------------------------------------
# Wake and 20 mV reading
# ----------------------------------------------------------------------------
def plot_chain(run, out, configs):
    path = os.path.join(run, "spec", "chain", "tt", "chain.txt")
    kind = runs.netlist_kind(run)
    try:
        time, data = wave.read_columns(path, chain_post.COLUMNS)
        final = wave.settled_average(time, data["vout"], 5e-6, 1)
    except wave.WaveError as error:
        raise runs.RunError(str(error)) from None
    micro = [instant * 1e6 for instant in time]

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(7, 5))
    upper.plot(micro, data["vout"], linewidth=0.6, label="outp - outn")
    upper.axhline(final * 1.005, color="grey", linewidth=0.5, linestyle="--")
    upper.axhline(final * 0.995, color="grey", linewidth=0.5, linestyle="--", label="final +-0.5 %")
    upper.set_ylabel("differential output (V)")
    upper.legend(loc="lower right", fontsize=8)
    upper.grid(linewidth=0.3)

    lower.plot(micro, data["vocm"], linewidth=0.6, label="output common mode")
    lower.plot(micro, [value / 1.2 for value in data["pd"]], linewidth=0.6, label="pd (scaled)")
    lower.plot(micro, [value / 1.2 for value in data["rst"]], linewidth=0.6, label="out_rst (scaled)")
    lower.set_xlabel("time (us)")
    lower.set_ylabel("V")
    lower.legend(loc="upper right", fontsize=8)
    lower.grid(linewidth=0.3)

    title(figure, "Wake and 20 mV reading at tt (chain bench)", run, kind)
    save(figure, os.path.join(out, "chain_tt.png"))


# ----------------------------------------------------------------------------
# Loop gain and phase, static choppers
# ----------------------------------------------------------------------------
def plot_loop(run, out, configs):
    kind = runs.netlist_kind(run)
    figure, axes = plt.subplots(2, 2, sharex=True, figsize=(8, 5.5))
    for column, mode in enumerate(["dm", "cm"]):
        magnitude, phase = axes[0][column], axes[1][column]
        conditions = runs.bench_runs(run, "loop", f"loop_{mode}.txt")
        levels = sorted({parameters.get("vicm", "") for _, parameters, _ in conditions})
        for corner, parameters, path in conditions:
            frequency, gain, angle = runs.read_loop(path)
            style = STYLES[levels.index(parameters.get("vicm", "")) % len(STYLES)]
            label = corner + (f", vicm {parameters['vicm']} V" if "vicm" in parameters else "")
            magnitude.semilogx(frequency, gain, color=COLOURS[corner], linestyle=style, linewidth=0.7,
                               label=label)
            phase.semilogx(frequency, angle, color=COLOURS[corner], linestyle=style, linewidth=0.7)
        magnitude.axhline(0, color="grey", linewidth=0.5)
        magnitude.set_ylim(-60, 140)
        phase.set_ylim(-270, 10)
        phase.set_yticks(range(-270, 1, 45))
        phase.axhline(PM_LIMITS[mode] - 180, color="grey", linewidth=0.5, linestyle="--",
                      label=f"-180 + {PM_LIMITS[mode]:g} deg")
        magnitude.set_title(f"{mode.upper()} loop", fontsize=9)
        magnitude.set_ylabel("loop gain (dB)")
        phase.set_ylabel("phase (deg)")
        phase.set_xlabel("frequency (Hz)")
        magnitude.legend(fontsize=6, loc="lower left")
        phase.legend(fontsize=6, loc="lower left")
        for axis in (magnitude, phase):
            axis.grid(linewidth=0.3)
    title(figure, "Loop gain with static choppers (loop bench)", run, kind)
    save(figure, os.path.join(out, "loop.png"))


# ----------------------------------------------------------------------------
# Input noise estimate
# ----------------------------------------------------------------------------
def plot_noise(run, out, configs):
    kind = runs.netlist_kind(run)
    curves = []
    for corner, parameters, path in runs.bench_runs(run, "noise", "noise.txt"):
        points = runs.read_points(path)
        condition = ", ".join(f"{key} {value} {PARAMETER_UNITS.get(key, '')}".strip()
                              for key, value in sorted(parameters.items()))
        curves.append((f"{corner}, {condition}" if condition else corner, points))

    figure, axis = plt.subplots(figsize=(6, 3.5))
    for index, (label, points) in enumerate(curves):
        frequencies = [frequency for frequency, _ in points]
        densities = [density for _, density in points]
        axis.loglog(frequencies, densities, linewidth=0.9, linestyle=STYLES[index % len(STYLES)], label=label)
    axis.axhline(NOISE_LIMIT, color="tab:red", linewidth=0.8, linestyle="--",
                 label=f"limit {NOISE_LIMIT:g} at 200 kHz")
    axis.axvline(200e3, color="grey", linewidth=0.5)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input noise (nV/rtHz)")
    axis.legend(fontsize=8, loc="upper right")
    axis.grid(which="both", linewidth=0.3)
    title(figure, "Input noise, .noise estimate of the unchopped amplifier (noise bench)", run, kind)
    save(figure, os.path.join(out, "noise.png"))


# ----------------------------------------------------------------------------
# Offset of the mismatch samples
# ----------------------------------------------------------------------------
def plot_mismatch(run, out, configs):
    kind = runs.netlist_kind(run)
    groups = runs.read_samples(os.path.join(run, "spec", "values.csv"), "chop.offset_uv", configs)

    # Rows that judge the same runs (a sweep that pins duty or vdd) are drawn once
    series = {}
    for (row, where), samples in sorted(groups.items()):
        key = (where, tuple(sorted(samples.items())))
        series.setdefault(key, []).append(row)

    figure, axis = plt.subplots(figsize=(7, 3.8))
    markers = ["o", "s", "^", "v", "D", "x", "+", "*"]
    for index, ((where, samples), rows) in enumerate(series.items()):
        offset = (index - (len(series) - 1) / 2) * 0.08
        axis.plot([number + offset for number, _ in samples], [value for _, value in samples],
                  linestyle="none", marker=markers[index % len(markers)], markersize=4,
                  label=f"{' and '.join(rows)}, {where}")
    for bound in (-OFFSET_LIMIT, OFFSET_LIMIT):
        axis.axhline(bound, color="tab:red", linewidth=0.8, linestyle="--")
    axis.axhline(0, color="grey", linewidth=0.5)
    axis.set_xlabel("mismatch sample")
    axis.set_ylabel("input offset (uV)")
    axis.set_ylim(-1.3 * OFFSET_LIMIT, 1.3 * OFFSET_LIMIT)
    axis.legend(fontsize=6, loc="lower right", ncol=2)
    axis.grid(linewidth=0.3)
    title(figure, "Chopped offset of the mismatch samples (chop bench)", run, kind)
    save(figure, os.path.join(out, "offset_mismatch.png"))


# ----------------------------------------------------------------------------
# Model against transistors, 20 mV step
# ----------------------------------------------------------------------------
def plot_model(run, out, configs):
    kind = runs.netlist_kind(run)
    models = runs.bench_runs(run, "model", "step_model.txt")
    figure, axis = plt.subplots(figsize=(7, 3.8))
    for corner, parameters, model_path in models:
        spice_path = os.path.join(os.path.dirname(model_path), "step_spice.txt")
        for path, style, source in ((spice_path, "-", "transistors"), (model_path, "--", "model")):
            time, vout = runs.read_step(path)
            axis.plot([instant * 1e6 for instant in time], vout, color=COLOURS[corner], linestyle=style,
                      linewidth=0.8, label=f"{corner}, {source}")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("differential output (V)")
    axis.legend(fontsize=7, loc="lower right")
    axis.grid(linewidth=0.3)
    title(figure, "Model against transistors, 20 mV step (model bench)", run, f"model and {kind}")
    save(figure, os.path.join(out, "model_step.png"))


# ----------------------------------------------------------------------------
# Chopper ripple of one mismatch sample
# ----------------------------------------------------------------------------
RIPPLE_SAMPLE = os.path.join("spec", "chop", "tt_duty_0.5_tz_37.5u_vdd_3.3_vicm_1.1_sample_1")


def plot_ripple(run, out, configs):
    kind = runs.netlist_kind(run)
    copy = runs.read_printed(os.path.join(run, "wave", "run.log"))
    original = runs.read_printed(os.path.join(run, RIPPLE_SAMPLE, "run.log"))

    # The copy must repeat its run, or the waveform is not the run's
    for name in ("gain", "offset_uv", "ripple_uv"):
        if name not in copy or name not in original:
            raise runs.RunError(f"{name} is missing from the copy or its run")
        if abs(copy[name] - original[name]) > 1e-3 * abs(original[name]) + 1e-3:
            raise runs.RunError(f"the copy reads {name} = {copy[name]}, its run {original[name]}")
    try:
        time, data = wave.read_columns(os.path.join(run, "wave", "ripple.txt"), ["vdiff"])
    except wave.WaveError as error:
        raise runs.RunError(str(error)) from None
    stop = 37.5e-6
    try:
        mean = wave.average(time, data["vdiff"], stop - PERIOD, stop)
    except wave.WaveError as error:
        raise runs.RunError(str(error)) from None

    figure, (start, end) = plt.subplots(1, 2, figsize=(8, 3.4))
    spans = [(start, 2.5e-6, 12.5e-6, 1e3, "differential output (mV)", 0.0),
             (end, stop - 2 * PERIOD, stop, 1e6 / original["gain"], "output - mean, at the input (uV)", mean)]
    for axis, first, last, scale, label, level in spans:
        kept = [index for index, instant in enumerate(time) if first <= instant <= last]
        axis.plot([time[index] * 1e6 for index in kept],
                  [(data["vdiff"][index] - level) * scale for index in kept], linewidth=0.7)
        axis.set_xlabel("time (us)")
        axis.set_ylabel(label)
        axis.grid(linewidth=0.3)
    for bound in (-RIPPLE_LIMIT, RIPPLE_LIMIT):
        end.axhline(bound, color="tab:red", linewidth=0.8, linestyle="--")
    for half_end in (stop - PERIOD / 2, stop):
        end.axvspan((half_end - 1.5e-6) * 1e6, half_end * 1e6, color="grey", alpha=0.15, linewidth=0)
    end.set_ylim(-1.5 * RIPPLE_LIMIT, 1.5 * RIPPLE_LIMIT)
    start.set_title("first two periods of chopping", fontsize=9)
    end.set_title(f"last two periods at zero input, ripple {original['ripple_uv']:.3g} uV", fontsize=9)
    title(figure, "Chopper ripple at zero input, tt, mismatch sample 1 (chop bench)", run, kind)
    save(figure, os.path.join(out, "ripple.png"))


# ----------------------------------------------------------------------------
# Output around the signal steps, nominal part
# ----------------------------------------------------------------------------
def plot_step(run, out, configs):
    kind = runs.netlist_kind(run)
    step = runs.read_step_run(run)
    time, vdiff, periods, gain = step["time"], step["vdiff"], step["periods"], step["gain"]
    first, finish = periods[0]["begin"], periods[-1]["begin"] + PERIOD
    kept = [index for index, instant in enumerate(time) if first <= instant <= finish]

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(8, 5.5))
    upper.plot([time[index] * 1e6 for index in kept], [vdiff[index] * 1e3 for index in kept],
               linewidth=0.6, label="outp - outn")
    upper.step([entry["begin"] * 1e6 for entry in periods] + [finish * 1e6],
               [entry["mean"] * 1e3 for entry in periods] + [periods[-1]["mean"] * 1e3],
               where="post", color="black", linewidth=1.0, label="average over each period from ph1")
    upper.set_ylabel("differential output (mV)")
    upper.legend(loc="upper right", fontsize=7)

    for entry in periods:
        begin = entry["begin"]
        lower.plot([instant * 1e6 for instant in entry["time"]], entry["deviation_uv"], color="tab:blue",
                   linewidth=0.7)
        shade = 0.3 if entry["read"] else 0.12
        for half_end in (begin + PERIOD / 2, begin + PERIOD):
            lower.axvspan((half_end - runs.STEP_LAST) * 1e6, half_end * 1e6, color="grey", alpha=shade, linewidth=0)
        text = f"{entry['ripple_uv']:.3g} uV" if entry["ripple_uv"] < 1e3 else f"{entry['ripple_uv'] / 1e3:.3g} mV"
        lower.text((begin + PERIOD / 2) * 1e6, 1.35 * RIPPLE_LIMIT, text, ha="center", va="top", fontsize=7)
    for bound in (-RIPPLE_LIMIT, RIPPLE_LIMIT):
        lower.axhline(bound, color="tab:red", linewidth=0.8, linestyle="--")
    lower.set_ylim(-1.5 * RIPPLE_LIMIT, 1.5 * RIPPLE_LIMIT)
    lower.set_xlabel("time (us)")
    lower.set_ylabel("output - period average,\nat the input (uV)")
    lower.set_title(f"ripple of each period; step_ripple reads the dark windows: {step['step_ripple_uv']:.3g} uV",
                    fontsize=9)
    for axis in (upper, lower):
        for start in range(len(periods) + 1):
            axis.axvline((first + start * PERIOD) * 1e6, color="grey", linewidth=0.4)
        axis.grid(axis="y", linewidth=0.3)
    title(figure, f"+20 mV and -20 mV steps at a ph1 start, tt, vicm 1.1 V, gain {gain:.4g} (chop bench)", run,
          kind)
    save(figure, os.path.join(out, "step.png"))


PLOTS = {
    "chain":    plot_chain,
    "loop":     plot_loop,
    "noise":    plot_noise,
    "mismatch": plot_mismatch,
    "model":    plot_model,
    "step":     plot_step,
}

# Drawn only on request, from the folder that make ripple-plot writes
EXTRA = {"ripple": plot_ripple}


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("run", nargs="?", default=RUN, help="sign-off run folder")
    parser.add_argument("--only", action="append", choices=sorted(PLOTS) + sorted(EXTRA),
                        help="draw only these plots")
    parser.add_argument("--out", default="doc")
    parser.add_argument("--config", action="append",
                        help="configuration naming the rows (default: the project's two)")
    args = parser.parse_args(argv)
    for folder in (args.run, args.out):
        if not os.path.isdir(folder):
            sys.exit(f"plots: folder {folder} is missing")
    failed = []
    for name in args.only or PLOTS:
        try:
            {**PLOTS, **EXTRA}[name](args.run, args.out, args.config or runs.CONFIGS)
        except runs.RunError as error:
            print(f"plots: {name} not drawn: {error}", file=sys.stderr)
            failed.append(name)
    if failed:
        sys.exit(f"plots: failed: {', '.join(failed)}")


if __name__ == "__main__":
    main()
