import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from slimcopy.errors import ExtractError
from slimcopy.extract import held_samples, load_plot


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot held input and output samples of the sine bench.")
    parser.add_argument("rawfile")
    parser.add_argument("png")
    parser.add_argument("--title", default="sine bench at tt, sc_memcell extracted, other cells as schematics")
    parser.add_argument("--skip", type=int, default=4, help="start-up windows left out, as in the extractor")
    arguments = parser.parse_args(argv)

    try:
        samples = held_samples(load_plot(arguments.rawfile))
    except ExtractError as error:
        print(f"plot_sine: error: {error}", file=sys.stderr)
        return 2

    first = arguments.skip
    instants = samples.instants[first:] * 1e6
    inputs = samples.inputs[first:]
    outputs = samples.outputs[first:]
    errors = (outputs[1:] - inputs[:-1]) * 1e9

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True, dpi=80)
    top.plot(instants, inputs * 1e6, "o", markersize=3, label="input i(viin)")
    top.plot(instants, outputs * 1e6, "x", markersize=4, label="output i(viout)")
    top.set_ylabel("held current (uA)")
    top.legend(loc="upper right", fontsize=8)
    top.set_title(arguments.title, fontsize=10)
    bottom.plot(instants[1:], errors, ".-")
    bottom.set_ylabel("out[n] - in[n-1] (nA)")
    bottom.set_xlabel("time (us)")
    for axes in (top, bottom):
        axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(arguments.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
