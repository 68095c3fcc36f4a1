import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
import numpy as np

from olive import bitstream, model, ota_post, spectrum
from olive.model_runs import read_run
from olive.waves import MeasurementError

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
TRANSFER_LEVELS_FS = np.round(np.arange(-0.95, 0.951, 0.05), 2)
TRANSFER_CLOCKS = 32 + 256
DPI = 90


def corner_folder(runs, bench, corner):
    folder = Path(runs) / bench / "spec" / bench / corner
    if not folder.is_dir():
        raise MeasurementError(f"{folder}: no run of {bench} at {corner}")
    return folder


def model_figures(printed):
    """The figures that the model took, from what the model bench printed."""
    missing = [name for name in model.RANGES if name not in printed and name not in model.DEFAULTS]
    if missing:
        raise MeasurementError(f"the model bench printed no {', '.join(missing)}")
    return {name: printed[name] for name in model.RANGES if name in printed}


def read_csv(path, columns):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    if not path.read_text().strip():
        raise MeasurementError(f"{path}: empty file")
    try:
        table = np.genfromtxt(path, delimiter=",", names=True)
    except (ValueError, IndexError) as error:
        raise MeasurementError(f"{path}: {error}") from None
    if table.size == 0 or table.dtype.names is None or any(name not in table.dtype.names for name in columns):
        raise MeasurementError(f"{path}: no columns {', '.join(columns)}")
    return [np.atleast_1d(table[name]) for name in columns]


def spectrum_levels(frequency, power, window="hann"):
    """dBFS of each bin of a model spectrum, raised by the window's coherent gain, so that a tone reads its level."""
    frequency = np.asarray(frequency, dtype=float)
    if frequency.ndim != 1 or len(frequency) < 3 or frequency[0] != 0.0:
        raise MeasurementError("a spectrum's frequencies must start at 0 Hz")
    steps = np.diff(frequency)
    if not np.all(steps > 0) or not np.allclose(steps, steps[0], rtol=1e-6):
        raise MeasurementError("a spectrum's frequencies are not evenly spaced")
    return spectrum.tone_level_dbfs(power, 2 * (len(frequency) - 1), window)


def spectrum_plot(runs, out):
    sndr = {corner: read_run(runs, "model_tone", corner)["sndr_db"] for corner in CORNERS}
    worst = min(sndr, key=sndr.get)
    figure, axis = plt.subplots(figsize=(7, 3.6))
    for corner in dict.fromkeys(("tt", worst)):
        frequency, power = read_csv(corner_folder(runs, "model_tone", corner) / "spectrum_m6dbfs.csv",
                                    ["frequency_hz", "power_fs2"])
        axis.semilogx(frequency[1:], spectrum_levels(frequency, power)[1:], linewidth=0.6,
                      label=f"{corner}, SNDR {sndr[corner]:.1f} dB")
    axis.axvline(model.BAND_HZ[1], color="gray", linewidth=0.8, linestyle="--")
    axis.set_xlim(10, model.CLOCK_HZ / 2)
    axis.set_ylim(-170, 0)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("level (dBFS, Hann, coherent gain taken out)")
    axis.set_title("model, -6 dBFS tone, 65536 clocks")
    axis.grid(True, linewidth=0.3)
    axis.legend(loc="lower right", fontsize=8)
    save(figure, out / "datasheet_spectrum.png")
    return worst


def level_plot(model_runs, out):
    level, sndr = read_csv(corner_folder(model_runs, "model_levels", "tt") / "sndr_vs_level.csv",
                           ["level_dbfs", "sndr_db"])
    figure, axis = plt.subplots(figsize=(6, 3.6))
    axis.plot(level, sndr, marker="o", markersize=3, linewidth=0.8)
    axis.axvline(20 * np.log10(0.8), color="gray", linewidth=0.8, linestyle="--")
    axis.set_xlabel("input level (dBFS)")
    axis.set_ylabel("SNDR (dB)")
    axis.set_title("model at tt, tone of 105.5 Hz")
    axis.grid(True, linewidth=0.3)
    save(figure, out / "datasheet_sndr_level.png")


def transfer_plot(runs, model_runs, work, out):
    """Model error against dc input at tt, with the transistor points of the same runs."""
    figures = model_figures(read_run(runs, "model_tone", "tt"))
    errors = []
    for level in TRANSFER_LEVELS_FS:
        bits = model.run(figures, work, TRANSFER_CLOCKS, dc=float(level), log=lambda line: None)
        mean = bitstream.sinc2_mean(bitstream.cycle_window(bits, 32 - model.RESET_CLOCKS, 256 - model.RESET_CLOCKS))
        errors.append(100.0 * (mean - level))
    figure, axis = plt.subplots(figsize=(6, 3.6))
    axis.plot(TRANSFER_LEVELS_FS, errors, marker="o", markersize=3, linewidth=0.8, label="model, tt")

    # transistor points of the runs outside CI
    dc09 = read_run(model_runs, "model_dc09", "ss_cold")
    recovery = read_run(model_runs, "model_recovery", "tt")
    points = [("transistors, ss_cold", 0.9, dc09["mean_transistor_fs"]),
              ("transistors, tt, 64 cycles after overload", 0.5, recovery["mean_final_fs"])]
    for (label, level, mean), marker in zip(points, "sD"):
        axis.plot(level, 100.0 * (mean - level), marker=marker, linestyle="none", label=label)
    axis.axvspan(-0.8, 0.8, color="tab:green", alpha=0.06)
    axis.set_xlabel("dc input (FS)")
    axis.set_ylabel("sinc2 mean error (% FS)")
    axis.set_title("dc transfer, 256-cycle window after 32 cycles")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7)
    save(figure, out / "datasheet_transfer.png")


def loop_plot(runs, out):
    figure, axes = plt.subplots(2, 2, sharex=True, figsize=(9, 5))
    titles = {"ota1_loop": "OTA1, extracted, in its integrator", "ota2_loop": "OTA2 (OTA1 scaled by 1/4), extracted"}
    for column, bench in enumerate(titles):
        for corner in CORNERS:
            frequency, loop_gain, _ = ota_post.differential_responses(corner_folder(runs, bench, corner))
            _, margin = ota_post.phase_margin(frequency, loop_gain)
            axes[0, column].semilogx(frequency, 20 * np.log10(np.abs(loop_gain)), linewidth=0.8,
                                     label=f"{corner}, {margin:.0f} deg")
            axes[1, column].semilogx(frequency, np.degrees(np.unwrap(np.angle(loop_gain))), linewidth=0.8)
        axes[0, column].set_title(titles[bench], fontsize=10)
        axes[0, column].set_ylabel("loop gain (dB)")
        axes[1, column].set_ylabel("phase (deg)")
        axes[1, column].set_xlabel("frequency (Hz)")
        axes[0, column].legend(fontsize=7)
        for axis in axes[:, column]:
            axis.grid(True, linewidth=0.3)
    save(figure, out / "datasheet_loop_gain.png")


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m olive.datasheet_plots",
                                     description="the datasheet's plots from the runs of make datasheet")
    parser.add_argument("runs", type=Path, help="runs of model_tone and the ota loops")
    parser.add_argument("model_runs", type=Path, help="runs of make model-runs")
    parser.add_argument("out", type=Path)
    args = parser.parse_args(argv)
    try:
        worst = spectrum_plot(args.runs, args.out)
        level_plot(args.model_runs, args.out)
        transfer_plot(args.runs, args.model_runs, args.runs / "transfer_model", args.out)
        loop_plot(args.runs, args.out)
    except (MeasurementError, OSError, model.ModelError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    print(f"worst corner of the model's sndr: {worst}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
