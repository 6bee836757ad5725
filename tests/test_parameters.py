# Generator parameter checks
import re

import pytest

from mbalay import build, kit
from mbalay.primitives import Mirror


def mirror(**changes):
    values = {"name": "check_mirror", "flavour": "nfet_01v8", "w": 2.0, "l": 1.0, "ratios": (1, 1)}
    values.update(changes)
    return Mirror(**values)


def test_defaults_pass():
    mirror().check()


@pytest.mark.parametrize("ratios", [(0, 1), (1, 0), (1, -2), (1, 1.5), (1,), ()])
def test_ratio_below_one_or_missing_fails(ratios):
    with pytest.raises(kit.ParameterError, match="ratio"):
        mirror(ratios=ratios).check()


def test_ratio_of_one_passes():
    mirror(ratios=(1, 1, 1)).check()


@pytest.mark.parametrize("flavour", sorted(kit.FLAVOURS))
def test_width_just_below_and_at_minimum(flavour):
    least = kit.FLAVOURS[flavour]["wmin"]
    l = kit.FLAVOURS[flavour]["lmin"]
    with pytest.raises(kit.ParameterError, match=r"^w = "):
        mirror(flavour=flavour, w=round(least - 0.005, 3), l=l).check()
    mirror(flavour=flavour, w=least, l=l).check()


@pytest.mark.parametrize("flavour", sorted(kit.FLAVOURS))
def test_length_just_below_and_at_minimum(flavour):
    least = kit.FLAVOURS[flavour]["lmin"]
    with pytest.raises(kit.ParameterError, match=r"^l = "):
        mirror(flavour=flavour, l=round(least - 0.005, 3)).check()
    mirror(flavour=flavour, l=least).check()


@pytest.mark.parametrize("size", [{"w": 2.001}, {"w": 2.005}, {"l": 0.275}])
def test_size_off_grid_fails(size):
    with pytest.raises(kit.ParameterError, match="0.01 um grid"):
        mirror(**size).check()


def test_size_on_the_grid_passes():
    mirror(w=2.01, l=0.28).check()


@pytest.mark.parametrize("flavour", ["nfet_01v8_hvt", "nfet", "", None])
def test_unknown_flavour_fails(flavour):
    with pytest.raises(kit.ParameterError, match="flavour"):
        mirror(flavour=flavour).check()


def test_unknown_kit_fails():
    with pytest.raises(kit.ParameterError, match="kit = 'nokit'"):
        mirror(kit="nokit").check()


def test_dummies_below_one_fails():
    with pytest.raises(kit.ParameterError, match="dummies"):
        mirror(dummies=0).check()


def test_minimums_match_the_device_generators():
    text = (kit.pdk_root() / "sky130A/libs.tech/magic/sky130A.tcl").read_text()
    for flavour, facts in kit.FLAVOURS.items():
        start = text.index(f"proc sky130::sky130_fd_pr__{flavour}_defaults")
        body = text[start:text.index("}", text.index("return {", start))]
        found = re.search(r"lmin ([\d.]+) wmin ([\d.]+)", body)
        assert (float(found[1]), float(found[2])) == (facts["lmin"], facts["wmin"]), flavour


def test_bad_parameter_leaves_nothing_in_build(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(build, "INSTANCES", [mirror(name="good_mirror"), mirror(name="bad_mirror", ratios=(1, 0))])
    assert build.main(["--root", str(tmp_path)]) == 1
    out = capsys.readouterr().out
    assert out.strip().splitlines() == ["error: bad_mirror: ratio = 0: must be a whole number of 1 or more"]
    assert list(tmp_path.iterdir()) == []
