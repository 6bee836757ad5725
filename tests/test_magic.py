# Magic runs and .mag read-back
import pytest

from mbalay import magic
from mbalay.primitives.draw import finger as read_finger


def test_nfet_fixture_geometry(fixtures):
    print("reading the nfet_01v8 w=2 l=1 device cell")
    mag = magic.read_mag(fixtures / "nfet_w2_l1.mag")
    finger = read_finger(mag)

    # channel 1 um long between diffusion ends 0.29 um wide, 2 um wide across
    x1, y1, x2, y2 = finger["diff"]
    assert (x2 - x1, y2 - y1) == pytest.approx((1.58, 2.0), abs=1e-6)
    channel = mag.bbox("nmos")
    assert (channel[2] - channel[0], channel[3] - channel[1]) == pytest.approx((1.0, 2.0))
    assert finger["source"][2] < finger["gate"][0] < finger["gate"][2] < finger["drain"][0]
    assert finger["gate"][1] >= y2
    assert mag.properties["gencell"] == "sky130_fd_pr__nfet_01v8"


def test_pfet_fixture_has_its_well(fixtures):
    mag = magic.read_mag(fixtures / "pfet_lvt_w2_l1.mag")
    channel = mag.bbox("pmoslvt")
    assert (channel[2] - channel[0], channel[3] - channel[1]) == pytest.approx((1.0, 2.0))
    well = mag.bbox("nwell")
    diff = mag.bbox("pdiff")
    assert well[0] < diff[0] and well[2] > diff[2]


def test_lambda_scale_without_magscale(cases):
    mag = magic.read_mag(cases / "lambda_scale.mag")
    assert mag.layer("metal1") == [(0.0, 0.0, 1.0, 0.5)]
    assert mag.labels[0][0] == "A"


@pytest.mark.parametrize("name, words", [("garbled_rect.mag", "bad rect|rect 0 0 100"),
                                         ("unknown_line.mag", "polygon"),
                                         ("truncated.mag", "cannot read"),
                                         ("no_end.mag", "no << end >> line"),
                                         ("missing.mag", "no such")])
def test_bad_mag_fails(cases, name, words):
    with pytest.raises(magic.MagicError, match=words):
        magic.read_mag(cases / name)


def test_device_without_gate_pad_fails(cases):
    mag = magic.read_mag(cases / "lambda_scale.mag")
    mag.rects["ndiff"] = [(0.0, 1.0, 1.0, 2.0)]
    with pytest.raises(magic.MagicError, match="gate pad"):
        read_finger(mag)


def test_merge_joins_touching_rectangles():
    regions = magic.merge([(0, 0, 1, 1), (1, 0, 2, 1), (5, 5, 6, 6), (2, 1, 3, 3)])
    assert regions == [(0, 0, 3, 3), (5, 5, 6, 6)]


def test_magic_error_names_the_cell(tmp_path):
    print("running Magic with a command it does not know")
    script = magic.Script()
    script.add("no_such_command 1 2 3")
    with pytest.raises(magic.MagicError, match="^broken_cell: magic failed"):
        magic.run(script, tmp_path, "sky130A", "broken_cell")


def test_magic_draw_error_stops(tmp_path):
    script = magic.Script()
    script.add(magic.DEVICE_PROC, "mbalay_device bad_device sky130_fd_pr__nfet_01v8 {w nonsense}")
    with pytest.raises(magic.MagicError, match="bad_cell"):
        magic.run(script, tmp_path, "sky130A", "bad_cell")


def test_magic_clean_run(tmp_path):
    script = magic.Script()
    script.add("cellname create clean_cell", "load clean_cell")
    script.paint("metal1", (0, 0, 1, 1))
    script.add("save clean_cell")
    magic.run(script, tmp_path, "sky130A", "clean_cell")
    assert magic.read_mag(tmp_path / "clean_cell.mag").layer("metal1") == [(0.0, 0.0, 1.0, 1.0)]
