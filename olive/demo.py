import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt

from olive import bitstream, modulator_post
from olive.waves import MeasurementError, read_wrdata, print_figures

COLUMNS = modulator_post.BITSTREAM_COLUMNS + ["x1p", "x1n", "x2p", "x2n"]


def plot(waves, figures, out):
    time = waves["time"]
    starts = bitstream.cycle_starts(time, waves["clk"], waves["en"])
    bits = bitstream.cycle_bits(time, waves["clk"], waves["en"], waves["bs"])
    first = modulator_post.SETTLING_CYCLES
    last = first + modulator_post.DC_CYCLES - 1
    bitstream.cycle_window(bits, first, modulator_post.DC_CYCLES)

    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(10, 7))
    axes[0].step(starts * 1e6, 2.0 * bits - 1.0, where="post", linewidth=0.8)
    axes[0].set_ylabel("bitstream (FS)")
    axes[0].set_ylim(-1.4, 1.4)
    axes[1].plot(time * 1e6, waves["x1p"] - waves["x1n"], linewidth=0.8)
    axes[1].set_ylabel("x1 differential (V)")
    axes[2].plot(time * 1e6, waves["x2p"] - waves["x2n"], linewidth=0.8)
    axes[2].set_ylabel("x2 differential (V)")
    axes[2].set_xlabel("time (us)")

    # sinc2 window
    stop = starts[last + 1] if last + 1 < len(starts) else time[-1]
    for axis in axes:
        axis.axvspan(starts[first] * 1e6, stop * 1e6, color="tab:orange", alpha=0.12)
        axis.grid(True, linewidth=0.3)

    figure.suptitle(f"sinc2 mean {figures['mean_fs']:+.5f} FS against input {figures['input_fs']:+.5f} FS "
                    f"(error {figures['error_pct_fs']:.3f} % FS, cycles {first} to {last})")
    figure.tight_layout()
    figure.savefig(out, dpi=120)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m olive.demo",
                                     description="plot of a dc run's bitstream and integrator outputs")
    parser.add_argument("rundir", type=Path)
    parser.add_argument("out", type=Path)
    parser.add_argument("vin", type=float, help="differential input in V")
    args = parser.parse_args(argv)

    try:
        waves = read_wrdata(args.rundir / modulator_post.MODULATOR_DATA, COLUMNS)
        figures = modulator_post.dc(waves, args.vin)
        plot(waves, figures, args.out)
    except (MeasurementError, OSError) as error:
        print(f"demo: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
