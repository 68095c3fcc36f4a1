import hashlib
import shutil
import subprocess
from pathlib import Path

from olive import decimator
from olive.decimator import DecimatorError

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "sinc3.sv", ROOT / "benches" / "sinc3_tb.sv"]
BINARY = "sinc3_tb"


def build_command(objects, jobs, lint):
    command = ["verilator", "--binary", "--timing", "--top-module", "sinc3_tb", "--Mdir", str(objects),
               "--build-jobs", str(jobs), "-o", BINARY]
    # lint warnings are counted, not fatal, so that a slip which also draws a warning is still simulated
    if lint:
        command[1:1] = ["-Wall", "-Wno-fatal"]
    return command + [str(source) for source in SOURCES]


def source_stamp(command):
    digest = hashlib.sha256(" ".join(command).encode())
    for source in SOURCES:
        if not source.is_file():
            raise DecimatorError(f"{source}: no such file")
        digest.update(source.read_bytes())
    return digest.hexdigest()


def build(folder, jobs=2, lint=True):
    """The testbench binary and Verilator's lint warnings.

    A binary already built in folder from the same sources and command is taken again, so that a run folder
    pays for one build.
    """
    if shutil.which("verilator") is None:
        raise DecimatorError("verilator is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    objects = folder / "obj"
    binary = objects / BINARY
    log_path = folder / "build.log"
    stamp_path = folder / "build.stamp"
    command = build_command(objects, jobs, lint)
    stamp = source_stamp(command)

    if not (binary.is_file() and log_path.is_file() and stamp_path.is_file()
            and stamp_path.read_text() == stamp):
        stamp_path.unlink(missing_ok=True)
        result = subprocess.run(command, capture_output=True, text=True, timeout=600)
        log_path.write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
        if result.returncode != 0:
            raise DecimatorError(f"verilator build failed ({result.returncode}), see {log_path}")
        if not binary.is_file():
            raise DecimatorError(f"verilator wrote no {binary}")
        stamp_path.write_text(stamp)

    warnings = [line for line in log_path.read_text().splitlines() if line.startswith("%Warning")]
    return binary, warnings


def run_case(binary, folder, name, stimulus):
    """valid and the signed word after every clock of stimulus, a list of (rst_n, en, bs)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    stimulus_path = folder / f"{name}.stimulus"
    trace_path = folder / f"{name}.trace"
    trace_path.unlink(missing_ok=True)
    lines = [str(len(stimulus))] + [f"{rst_n} {en} {bs}" for rst_n, en, bs in stimulus]
    stimulus_path.write_text("\n".join(lines) + "\n")
    result = subprocess.run([str(binary), f"+stimulus={stimulus_path}", f"+trace={trace_path}"],
                            capture_output=True, text=True, timeout=600)
    if result.returncode != 0 or f"clocks = {len(stimulus)}" not in result.stdout:
        raise DecimatorError(f"case {name}: the simulation failed ({result.returncode}): "
                             f"{(result.stdout + result.stderr).strip()[-400:]}")
    if not trace_path.is_file():
        raise DecimatorError(f"case {name}: no trace written")
    return decimator.parse_trace(trace_path.read_text(), len(stimulus))
