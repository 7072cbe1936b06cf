#!/usr/bin/env python3
# ============================================================================
# plots.py -- datasheet plots from the chain bench at tt
# ============================================================================
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import chain_post  # noqa: E402
import wave  # noqa: E402

RUN = "build/signoff/apuchop.sim.chain/spec/chain/tt/chain.txt"
OUT = "doc/chain_tt.png"


def main():
    run = sys.argv[1] if len(sys.argv) > 1 else RUN
    if not os.path.exists(run):
        sys.exit(f"plots: {run} is missing, run 'make chain' first")
    time, data = wave.read_columns(run, chain_post.COLUMNS)
    micro = [instant * 1e6 for instant in time]
    final = wave.settled_average(time, data["vout"], 5e-6, 1)

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(7, 5), dpi=100)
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

    figure.suptitle("apuchop wake and 20 mV reading, schematic, tt (chain bench)", fontsize=10)
    figure.tight_layout()
    figure.savefig(OUT)
    print(f"wrote {OUT}")


if __name__ == "__main__":
    main()
