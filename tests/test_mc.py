# Monte Carlo page: rows, readers, worst sample and table writer
import hashlib
import json
import math

import pytest

from mbalay import mc



def row(**changes):
    fields = dict(config="signoff/cccii.toml", design="cccii", name="rx_match", figure="cccii_rx.rx_match_pct",
                  statistic="sigma", maximum=4.0, unit="%")
    fields.update(changes)
    return mc.Row(**fields)


def result(**changes):
    fields = dict(row=row(), ci=2.84, figure=2.9, worst=-8.1, worst_run="tt_sample_17", status="met")
    fields.update(changes)
    return mc.Result(**fields)


def write_samples(folder, values, name="rx_match_pct"):
    for index, value in enumerate(values, 1):
        run = folder / f"tt_code_8_sample_{index}"
        run.mkdir(parents=True)
        (run / "run.log").write_text(f"Circuit: run\nother = 1\n{name} = {value}\nNote: Simulation executed\n")


# rows of the configurations

def test_every_sampled_row_of_the_cccii_is_found():
    rows = {found.name: found for found in mc.sampled_rows("signoff/cccii.toml")}
    print(sorted(rows))
    assert {"rx_match", "zcopy_mc"} <= set(rows)
    assert rows["zcopy_mc"].at == {"code": 8}
    assert rows["rx_match"].bench == "cccii_rx" and rows["rx_match"].printed == "rx_match_pct"


def test_rows_of_an_included_file_are_found():
    names = {found.name for found in mc.sampled_rows("signoff/primitives.toml")}
    print(sorted(names))
    assert "mirror_mismatch_signed" in names


def test_missing_configuration_fails():
    with pytest.raises(mc.McError, match="no such configuration"):
        mc.sampled_rows("signoff/nokit.toml")


def test_at_table_becomes_options():
    assert mc.at_points({"code": 8}) == ["--at", "code=8"]
    assert mc.at_points({"code": [0, 15], "vdd": 1.62}) == ["--at", "code=0,15", "--at", "vdd=1.62"]
    assert mc.expected_runs(row(at={"code": [0, 8, 15]})) == 900


# 300-sample figure and verdict

def test_values_csv_gives_the_300_sample_figure(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nrx_mid_tt,tt,43.1,kohm,layout\n"
                    'rx_match,"tt, sigma of 300 samples",2.95,%,layout\n')
    assert mc.sim_figure(row(), path) == 2.95


@pytest.mark.parametrize("text, message", [
    ("row,where,value,unit,netlist\n", "0 lines"),
    ('row,where,value,unit,netlist\nrx_match,"tt, sigma of 300 samples",2.9x,%,layout\n', "not a number"),
    ('row,where,value,unit,netlist\nrx_match,"tt, sigma of 300 samples",nan,%,layout\n', "not finite"),
    ('row,where,value,unit,netlist\nrx_match,"tt, sigma of 30 samples",2.9,%,layout\n', "0 lines"),
])
def test_missing_or_garbled_300_sample_figure_fails(tmp_path, text, message):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(mc.McError, match=message):
        mc.sim_figure(row(), path)


def test_absent_values_csv_fails(tmp_path):
    with pytest.raises(mc.McError, match="no values"):
        mc.sim_figure(row(), tmp_path / "values.csv")


def test_verdict_of_the_row_is_read():
    output = ("row rx_mid_tt, met: 43.1 kohm at tt\n"
              "row rx_match, missed: 4.2 % (at most 4) at tt, sigma of 300 samples\n")
    assert mc.sim_status(row(), output) == "missed"
    with pytest.raises(mc.McError, match="0 verdicts"):
        mc.sim_status(row(), "row rx_match, met: 2.8 % (at most 4) at tt, sigma of 30 samples\n")


# samples and the worst one

def test_sample_values_are_read_from_each_run(tmp_path):
    write_samples(tmp_path, [1.5, -2.25, 0.5])
    assert mc.sample_values(row(), tmp_path) == {"tt_code_8_sample_1": 1.5, "tt_code_8_sample_2": -2.25,
                                                 "tt_code_8_sample_3": 0.5}


def test_sample_without_its_figure_fails(tmp_path):
    write_samples(tmp_path, [1.5, 2.0])
    (tmp_path / "tt_code_8_sample_2" / "run.log").write_text("Error: no convergence\n")
    with pytest.raises(mc.McError, match="printed 0 times"):
        mc.sample_values(row(), tmp_path)


def test_garbled_sample_fails(tmp_path):
    write_samples(tmp_path, [1.5, "1.2.3"])
    with pytest.raises(mc.McError, match="not a number"):
        mc.sample_values(row(), tmp_path)


def test_no_samples_fails(tmp_path):
    with pytest.raises(mc.McError, match="no sample runs"):
        mc.sample_values(row(), tmp_path)


@pytest.mark.parametrize("values, expected", [
    ({"a": 0.0, "b": 1.0, "c": -3.0}, "c"),
    ({"a": 0.0, "b": -1.0, "c": 3.0}, "c"),
    ({"a": 5.0, "b": 4.0, "c": 1.0}, "c"),
])
def test_spread_worst_is_farthest_from_the_mean(values, expected):
    assert mc.worst_sample(row(), values)[0] == expected


@pytest.mark.parametrize("limits, values, expected", [
    ({"maximum": 2.0}, {"a": 1.9, "b": 2.1}, "b"),
    ({"maximum": 2.0}, {"a": 2.1, "b": 1.9}, "a"),
    ({"minimum": 0.98, "maximum": None}, {"a": 0.97, "b": 0.99}, "a"),
    ({"minimum": 0.98, "maximum": None}, {"a": 0.99, "b": 0.97}, "b"),
    ({"minimum": 0.98, "maximum": 1.02}, {"a": 1.03, "b": 0.975}, "a"),
    ({"minimum": 0.98, "maximum": 1.02}, {"a": 0.975, "b": 1.03}, "b"),
])
def test_every_sample_worst_is_nearest_its_limit(limits, values, expected):
    assert mc.worst_sample(row(statistic="every sample", **limits), values)[0] == expected


# 30-sample figure from the report

def report(tmp_path, figures, inputs=None):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"figures": figures, "inputs": inputs or {}}))
    return path


def test_ci_figure_is_read_from_the_report(tmp_path):
    assert mc.ci_figure(row(), report(tmp_path, {"spec.rx_match": 2.84})) == 2.84
    assert mc.ci_figure(row(), report(tmp_path, {"spec.rx_match.schematic": 1.9})) == 1.9


@pytest.mark.parametrize("figures, message", [
    ({"spec.rx_span": 13.7}, "no figure"),
    ({"spec.rx_match": "two"}, "not a number"),
    ({"spec.rx_match": None}, "not a number"),
])
def test_missing_or_garbled_ci_figure_fails(tmp_path, figures, message):
    with pytest.raises(mc.McError, match=message):
        mc.ci_figure(row(), report(tmp_path, figures))


def test_report_of_a_changed_bench_fails(tmp_path):
    bench = "benches/cccii_rx.sp"
    digest = hashlib.sha256((mc.ROOT / bench).read_bytes()).hexdigest()
    assert mc.ci_figure(row(), report(tmp_path, {"spec.rx_match": 2.84}, {bench: digest})) == 2.84
    with pytest.raises(mc.McError, match="changed since that run"):
        mc.ci_figure(row(), report(tmp_path, {"spec.rx_match": 2.84}, {bench: "0" * 64}))


def test_absent_or_garbled_report_fails(tmp_path):
    with pytest.raises(mc.McError, match="no report"):
        mc.ci_figure(row(), tmp_path / "report.json")
    (tmp_path / "report.json").write_text("{figures")
    with pytest.raises(mc.McError):
        mc.ci_figure(row(), tmp_path / "report.json")


# the page

def test_page_holds_each_figure_and_the_rows_not_run(tmp_path):
    page = tmp_path / "mc.rst"
    mc.write_page([result()], [row(name="zcopy_mc", figure="cccii_copies.zcopy_mc_pct")], "abc123", page)
    text = page.read_text()
    print(text)
    assert text.startswith(".. Generated by make mc")
    assert "abc123" in text.splitlines()[0]
    line = next(line for line in text.splitlines() if line.startswith("cccii:rx_match"))
    assert line.split() == ["cccii:rx_match", "sigma", "2.84", "2.9", "at", "most", "4", "%", "-8.1", "tt_sample_17", "met"]
    assert "- cccii:zcopy_mc (cccii_copies.zcopy_mc_pct)" in text


@pytest.mark.parametrize("name, value", [
    ("ci", None), ("figure", math.nan), ("worst", "2.9"), ("figure", math.inf), ("ci", True),
])
def test_page_with_a_missing_or_garbled_figure_fails(tmp_path, name, value):
    page = tmp_path / "mc.rst"
    with pytest.raises(mc.McError, match="not a finite number"):
        mc.write_page([result(**{name: value})], [], "abc123", page)
    assert not page.exists()


def test_page_with_an_empty_cell_fails(tmp_path):
    with pytest.raises(mc.McError, match="empty table cell"):
        mc.write_page([result(worst_run="")], [], "abc123", tmp_path / "mc.rst")


def test_unknown_row_fails(capsys):
    assert mc.main(["signoff/cccii.toml", "--rows", "nokit_row"]) == 1
    assert "no sampled row named nokit_row" in capsys.readouterr().out


def test_rows_of_one_bench_and_conditions_share_a_run():
    rows = [row(name="a", figure="mirror.x"), row(name="b", figure="dac.y"), row(name="c", figure="mirror.z"),
            row(name="d", figure="mirror.z", at={"code": 8})]
    assert [[each.name for each in group] for group in mc.groups(rows)] == [["a", "c"], ["b"], ["d"]]


@pytest.mark.parametrize("code, output, fails", [
    (0, "row rx_match, met: 2.9 %\nNot a sign-off. Extracted netlists\n", False),
    (1, "row zcopy_phase, missed: 3.8 deg\nNot a sign-off. Extracted netlists\n", False),
    (1, "Traceback (most recent call last):\n", True),
    (2, "Not a sign-off. Extracted netlists\n", True),
    (0, "", True),
])
def test_sim_exit(code, output, fails):
    if fails:
        with pytest.raises(mc.McError, match=f"exited with {code}"):
            mc.check_exit(code, output, "cccii:cccii_rx")
    else:
        mc.check_exit(code, output, "cccii:cccii_rx")
