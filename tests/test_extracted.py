import shutil
from collections import Counter

import pytest

from oblate_wafer import extracted, kit
from oblate_wafer.extracted import ExtractedError

FLOP = "sky130_fd_sc_hd__dfxtp_1"


@pytest.fixture(scope="module")
def root():
    return kit.kit_root("sky130A")


@pytest.fixture(scope="module")
def plain(root):
    return kit.subckt_text((root / kit.CELL_LIBRARY).read_text(), FLOP)


@pytest.fixture(scope="module")
def runs(root, tmp_path_factory):
    folder = tmp_path_factory.mktemp("magic")
    return [extracted.flop_netlist(FLOP, root, folder) for _ in range(2)], folder


def models(text):
    return Counter(line.split()[5] for line in extracted.devices(text))


def test_ports_and_devices_match_the_kit_netlist(runs, plain):
    text = runs[0][0]

    assert extracted.ports(text) == extracted.ports(plain) == ["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"]
    assert len(extracted.devices(text)) == len(extracted.devices(plain)) == 24
    assert models(text) == models(plain)
    assert text.startswith(f".subckt {FLOP} ") and text.endswith("\n.ends")


def test_two_runs_give_the_same_text(runs):
    (first, second), folder = runs

    assert first == second
    assert "/" not in first and "timestamp" not in first and "version" not in first
    assert list(folder.iterdir()) == []


def test_missing_magic_fails(root, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))

    with pytest.raises(ExtractedError, match="magic is not on PATH"):
        extracted.flop_netlist(FLOP, root, tmp_path)


def test_made_up_cell_fails(root, tmp_path):
    with pytest.raises(ExtractedError, match="nocell"):
        extracted.flop_netlist("nocell", root, tmp_path)


@pytest.mark.parametrize("script, message", [
    ("exit 3", "exit 3"),
    ("echo 'Error parsing \"extract.tcl\"' >&2", "Error parsing"),
    (f"exec {shutil.which('sleep')} 5", "within 1 s"),
    ("true", "wrote no netlist"),
    (f"printf '.subckt other CLK D\\n.ends\\n' > {FLOP}.spice", f"holds no subcircuit {FLOP}"),
    (f"printf '.subckt {FLOP} D CLK VGND VNB VPB VPWR Q\\n.ends\\n' > {FLOP}.spice", "extracted ports D CLK"),
    (f"printf '.subckt {FLOP} CLK D VGND VNB VPB VPWR Q\\nX0 Q D VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15\\n"
     f".ends\\n' > {FLOP}.spice", "1 devices extracted, the kit's netlist holds 24"),
])
def test_failing_magic_is_reported(root, tmp_path, monkeypatch, script, message):
    (tmp_path / "bin").mkdir()
    fake = tmp_path / "bin" / "magic"
    fake.write_text(f"#!/bin/sh\n{script}\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    monkeypatch.setattr(extracted, "MAGIC_TIMEOUT_S", 1)

    with pytest.raises(ExtractedError, match=message):
        extracted.flop_netlist(FLOP, root, tmp_path)
