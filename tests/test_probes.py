import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DRAWN = ("ota1", "caps1",
         pytest.param("ota2", marks=pytest.mark.xfail(reason="ota2_loop still takes headroom and supply current "
                                                           "from device parameters inside xota2", strict=True)))


def labels(cell):
    path = ROOT / "layout" / f"{cell}.mag"
    if not path.is_file():
        raise FileNotFoundError(path)
    return {line.split()[-1] for line in path.read_text().splitlines() if line.startswith(("rlabel", "flabel"))}


def probes(text, cell):
    """Net names that a deck reaches inside an instance of cell, as in v(x.xota1.tail) or a node xota1.vctl."""
    names = set(re.findall(rf"\bx{cell}\.(\w+)", text, re.IGNORECASE))
    devices = set(re.findall(rf"@\w+\.(?:\w+\.)*x{cell}\.(\w+)", text, re.IGNORECASE))
    return names, devices


def bench_decks():
    return sorted((ROOT / "benches").glob("*.sp")) + sorted((ROOT / "benches").glob("*.inc"))


@pytest.mark.parametrize("cell", DRAWN)
def test_every_probe_reaches_a_labelled_net(cell):
    known = labels(cell)
    for deck in bench_decks():
        names, devices = probes(deck.read_text(), cell)
        assert not devices, f"{deck.name} probes devices inside the drawn {cell}: {sorted(devices)}"
        missing = sorted(name for name in names if name.lower() not in known)
        assert not missing, f"{deck.name} probes {cell} nets that the layout does not label: {missing}"


def test_probe_finder_sees_nets_and_devices():
    text = "lhold xota1.vctl hold 1e15\nlet h = v(xmod.xota1.tail) - @n.xota1.xtail.nsg13_lv_pmos[vdss]\n"
    names, devices = probes(text, "ota1")
    assert names == {"vctl", "tail", "xtail"}
    assert devices == {"xtail"}


def test_unlabelled_probe_is_found(tmp_path):
    known = {"tail", "vctl"}
    names, _ = probes("ccm xota1.ncm 0 1e-21\n", "ota1")
    assert sorted(names - known) == ["ncm"]


def test_missing_layout_fails():
    with pytest.raises(FileNotFoundError):
        labels("nocell")
