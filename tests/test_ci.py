import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

SIGNOFF = """#!/bin/bash
echo "stub: signoff $*"
case "$*" in *"$FAILING"*) [ -n "$FAILING" ] && exit 1 ;; esac
exit 0
"""


def stub(folder, name, text):
    path = folder / name
    path.write_text(text)
    path.chmod(0o755)


@pytest.fixture
def project(tmp_path):
    shutil.copy(ROOT / "Makefile", tmp_path / "Makefile")
    (tmp_path / "signoff").mkdir()
    for name in ("olive_loop.toml", "olive_loop.limits.toml", "ota1.toml", "caps1.toml"):
        (tmp_path / "signoff" / name).write_text("")
    (tmp_path / "bin").mkdir()
    stub(tmp_path / "bin", "signoff", SIGNOFF)
    return tmp_path


def check(project, failing=""):
    environment = {**os.environ, "PATH": f"{project / 'bin'}:{os.environ['PATH']}", "FAILING": failing}
    return subprocess.run(["make", "--no-print-directory", "-o", "test", "-o", "extracted", "check"],
                          cwd=project, env=environment, capture_output=True, text=True)


def test_check_runs_every_configuration_with_transfer_started_at_once(project):
    result = check(project)
    assert result.returncode == 0, result.stdout + result.stderr
    runs = [line.split() for line in result.stdout.splitlines() if line.startswith("stub: signoff run")]
    configs = {words[-1]: int(words[4]) for words in runs}
    assert set(configs) == {"signoff/olive_loop.toml", "signoff/ota1.toml", "signoff/caps1.toml"}
    # the eight dc runs come ahead of transfer in the locked rows
    assert configs["signoff/olive_loop.toml"] >= 9
    assert configs["signoff/ota1.toml"] == configs["signoff/caps1.toml"] == 1


@pytest.mark.parametrize("failing", ["signoff/caps1.toml", "signoff/ota1.toml", "signoff/olive_loop.toml"])
def test_check_fails_when_any_configuration_fails(project, failing):
    result = check(project, failing)
    assert result.returncode != 0
    # every configuration still runs when another fails
    assert result.stdout.count("stub: signoff run") == 3


def ci_copy(tmp_path, make_exit):
    (tmp_path / ".ci").mkdir()
    shutil.copy(ROOT / ".ci" / "run", tmp_path / ".ci" / "run")
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    # make burns some cpu in a child so that the cpu line has something to count
    stub(bin_folder, "make", f"#!/bin/bash\npython3 -c 'sum(range(10**7))'\nexit {make_exit}\n")
    stub(bin_folder, "cc", "#!/bin/bash\nexit 0\n")
    stub(bin_folder, "dpkg", "#!/bin/bash\nexit 0\n")
    environment = {key: value for key, value in os.environ.items() if key != "HOME"}
    environment["PATH"] = f"{bin_folder}:{os.environ['PATH']}"
    environment["HOME"] = ""
    return subprocess.run(["bash", str(tmp_path / ".ci" / "run")], env=environment, capture_output=True,
                          text=True, stdin=subprocess.DEVNULL)


@pytest.mark.parametrize("make_exit", [0, 3])
def test_ci_ends_with_its_wall_and_cpu_time(tmp_path, make_exit):
    result = ci_copy(tmp_path, make_exit)
    assert result.returncode == make_exit, result.stderr
    last = result.stdout.strip().splitlines()[-2:]
    assert last[0].startswith("ci wall time: ") and last[0].endswith(" s")
    assert last[1].startswith("ci cpu time of everything run: ")
    words = last[1].split()
    assert float(words[6]) > 0
