import argparse
import csv
import math
import os
import sys
from pathlib import Path

from olive import bitstream, blocks, model, modulator_post, transient
from olive.waves import MeasurementError, logic_at, print_figures, read_wrdata, sample, swing

NOISE_AGREEMENT_DB = 1.0
# the transistor runs are the dc benches' own decks at the same input, so that a sign-off run simulates each once
# at a corner and shares it between the two benches (olive.transient.simulate_shared)
AGREE_DECK = Path("benches/dc_pos.sp")
STATES_DECK = Path("benches/dc_neg.sp")
STATES_COLUMNS = ["time", "clk", "en", "bs", "x1p", "x1n", "x2p", "x2n", "rst"]


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set")
    return Path(folder)


class ModelLog:
    """The model runner's notes, kept in a file so that none of them reads as a figure."""

    def __init__(self, path):
        self.path = Path(path)
        self.path.write_text("")

    def __call__(self, line):
        with open(self.path, "a") as log:
            log.write(line + "\n")


def block_figures(folder, root):
    figures, noise_total = blocks.model_figures(folder, root)
    print_figures(figures)
    print(f"noise_bench_uvrms = {noise_total:.6g}")
    return figures, noise_total


def noise_difference_db(model_uvrms, bench_uvrms):
    """The model's zero-input noise against the noise bench's total, in dB."""
    if not model_uvrms > 0 or not bench_uvrms > 0:
        raise MeasurementError(f"noise of {model_uvrms!r} and {bench_uvrms!r} uVrms cannot be compared")
    return 20.0 * math.log10(model_uvrms / bench_uvrms)


def check_noise_agreement(difference_db, allowed_db=NOISE_AGREEMENT_DB):
    if not abs(difference_db) <= allowed_db:
        raise MeasurementError(f"the model's zero-input noise is {difference_db:+.2f} dB from the noise bench's "
                               f"total, more than {allowed_db:g} dB")


def range_name(level):
    return f"range_mean_fs_{'minus' if level < 0 else 'plus'}_{abs(level):g}".replace(".", "p")


def tone(folder, root):
    figures, noise_total = block_figures(folder, root)
    log = ModelLog(folder / "model.log")
    sndr = model.tone_sndr(figures, folder / "model_tone", log=log, spectrum_csv=folder / "spectrum_m6dbfs.csv")
    long_tone = model.long_tone_sndr(figures, folder / "model_long_tone", log=log)
    noise = model.inband_noise(figures, folder / "model_noise", log=log)
    difference = noise_difference_db(noise["model_noise_uvrms"], noise_total)
    means = model.range_means(figures, folder / "model_range", log=log)
    worst_level, worst_error = model.worst_error(means)
    print_figures({range_name(level): mean for level, mean in means.items()})
    print_figures({
        "range_worst_input_fs": worst_level,
        "range_error_pct_fs": worst_error,
        "sndr_db": sndr,
        **long_tone,
        "model_noise_uvrms": noise["model_noise_uvrms"],
        "model_quantization_uvrms": noise["model_quantization_uvrms"],
        "noise_diff_db": abs(difference),
    })
    check_noise_agreement(difference)


def transistor_mean(folder, root, deck=AGREE_DECK, settling=modulator_post.SETTLING_CYCLES,
                    count=model.WINDOW_CYCLES):
    """Sinc2-weighted mean of the transistor modulator's bits over the window after enable."""
    folder.mkdir(parents=True, exist_ok=True)
    transient.simulate_shared(root / deck, folder, root)
    waves = read_wrdata(folder / modulator_post.MODULATOR_DATA, modulator_post.BITSTREAM_COLUMNS)
    modulator_post.single_reset(waves)
    return modulator_post.window_mean(waves, settling, count)


def agree(folder, root):
    figures, _ = block_figures(folder, root)
    log = ModelLog(folder / "model.log")
    model_mean = model.agreement_mean(figures, folder / "model_agree", input_v=model.AGREE_INPUT_V, log=log)
    print(f"mean_model_fs = {model_mean:.6g}")
    modulator_mean = transistor_mean(folder / "modulator", root)
    print_figures({
        "mean_transistor_fs": modulator_mean,
        "mean_diff_pct_fs": 100.0 * abs(modulator_mean - model_mean),
    })


def cycle_states(waves):
    """bs and both integrators' differential outputs at the rise of every clk after enable."""
    modulator_post.single_reset(waves)
    time = waves["time"]
    starts = bitstream.cycle_starts(time, waves["clk"], waves["en"])
    bits = logic_at(time, waves["bs"], starts, "bs", swing(waves["clk"])).astype(int)
    x1 = sample(time, waves["x1p"] - waves["x1n"], starts)
    x2 = sample(time, waves["x2p"] - waves["x2n"], starts)
    return bits, x1, x2


def write_states(path, model_bits, model_states, transistor_bits, transistor_states):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["clock", "bit_model", "bit_transistor", "x1_model", "x1_transistor", "x2_model",
                         "x2_transistor"])
        for clock in range(len(model_bits)):
            writer.writerow([clock, int(model_bits[clock]), int(transistor_bits[clock]),
                             f"{model_states['x1'][clock]:.6g}", f"{transistor_states['x1'][clock]:.6g}",
                             f"{model_states['x2'][clock]:.6g}", f"{transistor_states['x2'][clock]:.6g}"])


def states(folder, root):
    figures, _ = block_figures(folder, root)
    run = folder / "modulator"
    run.mkdir(parents=True, exist_ok=True)
    transient.simulate_shared(root / STATES_DECK, run, root)
    bits, x1, x2 = cycle_states(read_wrdata(run / modulator_post.MODULATOR_DATA, STATES_COLUMNS))
    log = ModelLog(folder / "model.log")
    found, model_bits, model_states, decisions, transistor_states = model.states_run(
        figures, folder / "model_states", bits, x1, x2, log=log)
    write_states(folder / "states.csv", model_bits, model_states, decisions, transistor_states)
    print(f"first_decision = {int(decisions[0])}")
    print_figures(found)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m olive.model_bench",
                                     description="block figures at the corner, then the model")
    parser.add_argument("command", choices=["tone", "agree", "states"])
    args = parser.parse_args(argv)
    commands = {"tone": tone, "agree": agree, "states": states}
    try:
        commands[args.command](run_folder(), Path.cwd())
    except (OSError, MeasurementError) as error:
        print(f"model_bench {args.command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
