# Mirror arrangement, netlist and build
import re

import pytest

from mbalay import build, magic
from mbalay.primitives import INSTANCES, Mirror, Ringed, interleave


@pytest.mark.parametrize("counts", [[1, 1], [1, 4], [2, 3], [1, 2, 3], [4, 1], [3, 5], [1, 1, 1, 1]])
def test_every_device_shares_the_centroid(counts):
    order = interleave(counts)
    middle = (len(order) - 1) / 2
    for device in range(len(counts)):
        slots = [slot for slot, name in enumerate(order) if name == device]
        assert len(slots) % counts[device] == 0
        assert sum(slots) / len(slots) == pytest.approx(middle), (counts, order)


def test_one_to_one_is_abba():
    assert interleave([1, 1]) == [0, 1, 1, 0]


def test_one_to_four_puts_the_reference_in_the_middle():
    assert interleave([1, 4]) == [1, 1, 0, 1, 1]


# collect every mirror instance, including those built inside a ring
CHILDREN = [cell.child for cell in INSTANCES if isinstance(cell, Ringed)]
MIRRORS = list({cell.name: cell for cell in INSTANCES + CHILDREN if isinstance(cell, Mirror)}.values())


@pytest.mark.parametrize("cell", MIRRORS, ids=lambda cell: cell.name)
def test_instance_netlist(cell):
    print(f"writing the netlist of {cell.name}")
    text = cell.check().netlist()
    assert f".subckt {cell.name} IN " in text and text.rstrip().endswith(f".ends {cell.name}")
    assert " m=" not in text.lower()
    cards = [line.split() for line in text.splitlines() if line.startswith("X")]
    fingers = interleave(list(cell.ratios))
    assert len(cards) == len(fingers) + 2 * cell.dummies
    for card in cards:
        assert card[5] == f"sky130_fd_pr__{cell.flavour}"
        assert card[6:] == [f"w={cell.w:g}", f"l={cell.l:g}", "nf=1"]
    drains = [card[1] for card in cards if card[0].startswith("XM")]
    unit = len(fingers) // sum(cell.ratios)
    assert drains.count("IN") == cell.ratios[0] * unit
    for k, ratio in enumerate(cell.ratios[1:], start=1):
        assert drains.count(f"OUT{k}") == ratio * unit
    dummies = [card for card in cards if card[0].startswith("XD")]
    assert all(card[1:5] == ["B"] * 4 for card in dummies)


def test_one_to_one_nmos_netlist_text():
    text = Mirror("m", "nfet_01v8", 1.0, 2.0, (1, 1)).netlist()
    assert text.splitlines()[1:] == [
        ".subckt m IN OUT1 S B",
        "XD0 B B B B sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1",
        "XM1 IN IN S B sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1",
        "XM2 OUT1 IN S B sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1",
        "XM3 OUT1 IN S B sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1",
        "XM4 IN IN S B sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1",
        "XD5 B B B B sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1",
        ".ends m",
    ]


@pytest.mark.parametrize("flavour", ["nfet_01v8", "pfet_01v8_lvt"])
def test_build_labels_every_port(tmp_path, flavour):
    print(f"building a small {flavour} mirror with Magic")
    cell = Mirror(f"small_{flavour}", flavour, 1.0, 0.5, (1, 2))
    build.build(cell, tmp_path)
    assert (tmp_path / "gds" / f"{cell.name}.gds").stat().st_size > 0
    top = magic.read_mag(tmp_path / "mag" / cell.name / f"{cell.name}.mag")
    assert sorted(label[0] for label in top.labels) == sorted(cell.ports)
    assert {label[2] for label in top.labels} == {"metal2"}
    assert len(top.uses) == len(interleave([1, 2])) + 2


def test_failed_build_leaves_no_outputs(tmp_path, monkeypatch):
    cell = Mirror("broken_mirror", "nfet_01v8", 1.0, 0.5, (1, 1))
    monkeypatch.setattr(Mirror, "assemble", lambda self, mags: magic.Script(["no_such_command"]))
    name, error, _ = build._job(cell, tmp_path)
    assert re.match(r"broken_mirror: magic failed", error)
    assert not (tmp_path / "gds").exists() or not any((tmp_path / "gds").iterdir())
