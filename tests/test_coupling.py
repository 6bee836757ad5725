# Coupling capacitance reader
from pathlib import Path

import pytest

from mbalay.study import coupling
from mbalay.study.coupling import CouplingError

CASES = Path(__file__).resolve().parent / "cases" / "coupling"


def between(case, subckt, first, second):
    value = coupling.coupling(CASES / case, subckt, first, second)
    print(f"{case} {subckt} {first} to {second}: {value:.4f} fF")
    return value


# sums

@pytest.mark.parametrize("first, second", [("VDDA", "X"), ("X", "VDDA"), ("vdda", "x")])
def test_both_orders_and_pieces_add_up(first, second):
    # C0 and C1 are written in both orders and C2 and C3 join pieces of the nets
    assert between("pair.spice", "pair", first, second) == pytest.approx(5.0, abs=1e-9)


def test_nets_of_similar_name_are_kept_apart():
    # xd is neither X nor one of its pieces
    assert between("pair.spice", "pair", "VDDA", "xd") == pytest.approx(8.0, abs=1e-9)
    assert between("pair.spice", "pair", "VDDA", "Y") == pytest.approx(4.0, abs=1e-9)


def test_only_the_named_subcircuit_counts():
    assert between("pair.spice", "other", "VDDA", "X") == pytest.approx(100.0, abs=1e-9)


@pytest.mark.parametrize("net", ["VSSA", "q"])
def test_present_nets_without_a_capacitor_give_zero(net):
    # Y and VSSA are ports, and q is reached only by a resistor
    assert between("pair.spice", "pair", "Y", net) == 0.0


@pytest.mark.parametrize("net, femtofarads", [("B1", 1.2), ("B2", 3.0), ("B3", 0.5), ("B4", 2000.0), ("B5", 1.5),
                                              ("B6", 0.5)])
def test_value_suffixes(net, femtofarads):
    assert between("suffixes.spice", "suffixes", "A", net) == pytest.approx(femtofarads, rel=1e-12)


# failures

@pytest.mark.parametrize("case, subckt, first, second, message", [
    ("garbled.spice", "garbled", "VDDA", "X", "1.2x5f"),
    ("pair.spice", "pair", "VDDA", "Z", "no net z"),
    ("pair.spice", "nosuch", "VDDA", "X", "no subcircuit nosuch"),
    ("empty.spice", "pair", "VDDA", "X", "empty"),
    ("absent.spice", "pair", "VDDA", "X", "cannot read"),
    ("pair.spice", "pair", "X", "X", "both nets"),
])
def test_unreadable_inputs_raise(case, subckt, first, second, message):
    with pytest.raises(CouplingError, match=message) as error:
        between(case, subckt, first, second)
    print(f"{case}: {error.value}")


@pytest.mark.parametrize("text, message", [
    ("+ 1.2f\n.subckt bad X VDDA\n.ends bad\n", "continuation"),
    (".subckt bad X VDDA\nC1 X VDDA\n.ends bad\n", "no value"),
    (".subckt bad X VDDA\nC1 X VDDA cmodel l=1 w=1\n.ends bad\n", "cmodel"),
    (".subckt bad X VDDA\nZ1 X VDDA 1f\n.ends bad\n", "cannot read the card"),
    (".subckt bad X VDDA\nX1 X VDDA child\n.ends bad\n.subckt child A B\nC1 A B 1f\n.ends child\n", "flat"),
    (".subckt bad X VDDA\n.include parasitics.spice\n.ends bad\n", "included"),
])
def test_cards_that_cannot_be_counted_raise(tmp_path, text, message):
    netlist = tmp_path / "bad.spice"
    netlist.write_text(text)
    with pytest.raises(CouplingError, match=message) as error:
        coupling.coupling(netlist, "bad", "X", "VDDA")
    print(f"{message}: {error.value}")


# command line

def test_command_line_prints_each_pair(capsys):
    coupling.main([str(CASES / "pair.spice"), "pair", "--from", "VDDA", "--to", "X", "Y"])
    lines = capsys.readouterr().out.splitlines()
    print("\n".join(lines))
    assert lines[1:] == ["pair VDDA X 5.00 fF", "pair VDDA Y 4.00 fF"]


def test_command_line_fails_on_a_missing_net(capsys):
    with pytest.raises(SystemExit) as exit:
        coupling.main([str(CASES / "pair.spice"), "pair", "--from", "VDDA", "--to", "X", "Z"])
    print(exit.value.code)
    assert "no net z" in str(exit.value.code)
