import os
import sys
from pathlib import Path

from olive.block_post import comparator_trip
from olive.waves import MeasurementError, read_wrdata

COLUMNS = ["time", "p1_level", "v_level", "rst_level", "input_v"]


def measure(directory):
    return comparator_trip(read_wrdata(Path(directory) / "comparator.txt", COLUMNS))


def main():
    directory = os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = measure(directory)
    except MeasurementError as error:
        print(f"cmp_post: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    # the row has a lone max, so the offset is judged as a magnitude
    print(f"offset_mv = {abs(figures['trip_mv']):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
