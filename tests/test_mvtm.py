# ---------------------------------------------------------------------------
# test_mvtm.py
# Threshold model file, lookups and thresholds
# ---------------------------------------------------------------------------

import json
from pathlib import Path

import numpy as np
import pytest
from scipy.interpolate import PchipInterpolator

from yoke.table import Table
from yoke.model import Corner, ThresholdModel, ThresholdTable
from yoke.mvtm import (crossing_times, find_table, netlist_digest, read_model, threshold_voltages,
                       write_model)
from yoke.table import monotone_grid

CASES = Path(__file__).parent / "cases"
LADDER = np.array([0.2, 0.5, 0.8])
SLEWS = np.array([10e-12, 100e-12, 1500e-12])
LOADS = np.array([1e-15, 4e-15, 16e-15])
NETLIST = ".subckt test_nand2 A B VGND VNB VPB VPWR Y\n.ends\n"


# ---------------------------------------------------------------------------
# Synthetic model
# ---------------------------------------------------------------------------


def made_up_times(scale):
    # Corners and steps all differ, and every point rises along the ladder
    base = np.array([[10.0, 14.0, 31.0],
                     [22.0, 27.0, 45.0],
                     [95.0, 103.0, 130.0]]) * 1e-12 * scale
    steps = np.array([0.0, 7.0e-12, 19.0e-12])
    return base[:, :, None] + steps[None, None, :] * scale


def made_up_model(temp=25.0):
    tables = [
        ThresholdTable("A", "Y", {"B": 1}, "rise", "fall", SLEWS, LOADS, made_up_times(1.0)),
        ThresholdTable("A", "Y", {"B": 1}, "fall", "rise", SLEWS, LOADS, made_up_times(0.8)),
        ThresholdTable("B", "Y", {"A": 1}, "rise", "fall", SLEWS, LOADS, made_up_times(1.1)),
    ]
    return ThresholdModel(cell="test_nand2", corner=Corner("tt", 1.8, temp),
                          ladder=LADDER.copy(), tables=tables, netlist=netlist_digest(NETLIST))


def rewrite(path, change):
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))


# ---------------------------------------------------------------------------
# Round trip
# ---------------------------------------------------------------------------


def test_round_trip(tmp_path):
    model = made_up_model()
    path = tmp_path / "model" / "test_nand2.mvtm.json"
    write_model(model, path)
    data = json.loads(path.read_text())
    assert (data["format"], data["format_version"], data["generator"]) == ("yoke-mvtm", 4, "yoke char")
    assert data["netlist"] == netlist_digest(NETLIST)
    assert data["left_out"] == []
    assert data["crossing"] == "settled"
    assert data["lookup"] == "pchip-increments"
    assert data["units"] == {"time": "s", "capacitance": "F"}
    assert data["extrapolated"] is False

    read = read_model(path)
    assert read.cell == model.cell
    assert read.corner == model.corner
    np.testing.assert_array_equal(read.ladder, model.ladder)
    assert len(read.tables) == len(model.tables)
    for got, want in zip(read.tables, model.tables):
        assert (got.related_pin, got.pin, got.side_state, got.edge, got.input_edge) == \
            (want.related_pin, want.pin, want.side_state, want.edge, want.input_edge)
        np.testing.assert_array_equal(got.slews, want.slews)
        np.testing.assert_array_equal(got.loads, want.loads)
        np.testing.assert_allclose(got.times, want.times, rtol=0, atol=1e-16)


def test_extrapolated_corner_is_flagged(tmp_path):
    path = tmp_path / "hot.json"
    write_model(made_up_model(temp=150.0), path)
    assert json.loads(path.read_text())["extrapolated"] is True
    assert read_model(path).corner.extrapolated


# ---------------------------------------------------------------------------
# Refused files
# ---------------------------------------------------------------------------


def test_reversed_ladder_refused(tmp_path):
    path = tmp_path / "reversed.json"
    write_model(made_up_model(), path)
    rewrite(path, lambda data: data["ladder"].reverse())
    with pytest.raises(ValueError, match="reversed.json: ladder is not strictly increasing"):
        read_model(path)


@pytest.mark.parametrize("fraction", [1.0, 0.0])
def test_ladder_fraction_on_a_rail_refused(tmp_path, fraction):
    path = tmp_path / "rail.json"
    write_model(made_up_model(), path)
    index = -1 if fraction == 1.0 else 0
    rewrite(path, lambda data: data["ladder"].__setitem__(index, fraction))
    with pytest.raises(ValueError, match=r"ladder holds a fraction outside \(0, 1\)"):
        read_model(path)


def test_times_decreasing_along_ladder_refused(tmp_path):
    path = tmp_path / "order.json"
    write_model(made_up_model(), path)

    def swap(data):
        point = data["tables"][1]["times"][2][1]
        point[0], point[1] = point[1], point[0]
    rewrite(path, swap)
    with pytest.raises(ValueError, match="table 1 .*decrease along the ladder at slew 1.5e-09, load 4e-15"):
        read_model(path)


@pytest.mark.parametrize("change, fault", [
    (lambda data: data.__setitem__("format", "other"), "format 'other'"),
    (lambda data: data.__setitem__("format_version", 1), "format_version 1"),
    (lambda data: data.__setitem__("format_version", 2), "format_version 2 is not 4; run yoke char again"),
    (lambda data: data.__setitem__("format_version", 3), "format_version 3 is not 4; run yoke char again"),
    (lambda data: data.__setitem__("lookup", "bilinear"), "lookup 'bilinear' .*run yoke char again"),
    (lambda data: data.pop("lookup"), "lacks lookup"),
    (lambda data: data.__setitem__("crossing", "first"), "crossing 'first' is not 'settled'"),
    (lambda data: data.pop("crossing"), "lacks crossing"),
    (lambda data: data.pop("ladder"), "lacks ladder"),
    (lambda data: [row.pop() for row in data["tables"][0]["times"]], r"times have shape \(3, 2, 3\)"),
    (lambda data: data["tables"][0]["times"][0].pop(), "not a regular nested list"),
    (lambda data: data["tables"][0]["loads"].reverse(), "loads is not strictly increasing"),
    (lambda data: data["tables"][2].__setitem__("edge", "up"), "edge 'up'"),
    (lambda data: data["corner"].__setitem__("name", "tt_025C_1v60"), "disagrees with its values"),
    (lambda data: data.__setitem__("extrapolated", True), "extrapolated True disagrees"),
    (lambda data: data["units"].__setitem__("time", "ns"), "units"),
])
def test_faulty_fields_refused(tmp_path, change, fault):
    path = tmp_path / "faulty.json"
    write_model(made_up_model(), path)
    rewrite(path, change)
    with pytest.raises(ValueError, match=fault):
        read_model(path)


def test_time_not_finite_refused(tmp_path):
    path = tmp_path / "nan.json"
    write_model(made_up_model(), path)
    rewrite(path, lambda data: data["tables"][0]["times"][1][1].__setitem__(1, float("nan")))
    with pytest.raises(ValueError, match="times hold a value that is not finite"):
        read_model(path)


def test_garbled_file_refused():
    with pytest.raises(ValueError, match="mvtm_garbled.json is not valid JSON"):
        read_model(CASES / "mvtm_garbled.json")


def test_missing_file_refused(tmp_path):
    with pytest.raises(ValueError, match="absent.json not found"):
        read_model(tmp_path / "absent.json")


def test_writer_refuses_a_decreasing_point(tmp_path):
    model = made_up_model()
    model.tables[0].times[0, 0, 2] = model.tables[0].times[0, 0, 1] - 1e-12
    with pytest.raises(ValueError, match="decrease along the ladder"):
        write_model(model, tmp_path / "bad.json")
    assert not (tmp_path / "bad.json").exists()


# ---------------------------------------------------------------------------
# Lookups
# ---------------------------------------------------------------------------


def linear_times(scale):
    # Linear in slew and in log load with a cross term, so that the corners
    # all differ, and rising along the ladder by unequal steps
    slews, loads = SLEWS[:, None, None], LOADS[None, :, None]
    base = 10e-12 + 0.3 * slews + 6e-12 * np.log(loads / 1e-15) + 40.0 * slews * np.log(loads / 1e-15)
    return (base + np.array([0.0, 7.0e-12, 19.0e-12])) * scale


def linear_table(scale=1.0):
    return ThresholdTable("A", "Y", {"B": 1}, "rise", "fall", SLEWS, LOADS, linear_times(scale))


@pytest.mark.parametrize("slew, load", [(32.5e-12, 2.5e-15), (1150e-12, 13e-15), (40e-12, 13e-15)])
def test_crossing_times_off_grid_of_a_table_linear_in_each_coordinate(slew, load):
    table = linear_table(0.8)
    corners = table.times[[0, 0, -1, -1], [0, -1, 0, -1], 0]
    assert len(set(corners)) == 4
    expected = (10e-12 + 0.3 * slew + 6e-12 * np.log(load / 1e-15) + 40.0 * slew * np.log(load / 1e-15)
                + np.array([0.0, 7.0e-12, 19.0e-12])) * 0.8
    np.testing.assert_allclose(crossing_times(table, slew, load), expected, rtol=1e-12, atol=0.0)


@pytest.mark.parametrize("slew, load", [(32.5e-12, 2.5e-15), (1150e-12, 13e-15)])
def test_crossing_times_sum_cubics_of_the_increments(slew, load):
    table = made_up_model().tables[0]
    parts = np.concatenate([table.times[:, :, :1], np.diff(table.times, axis=2)], axis=2)
    along_slew = PchipInterpolator(SLEWS, parts, axis=0)(slew)
    expected = np.cumsum(PchipInterpolator(np.log(LOADS), along_slew, axis=0)(np.log(load)))
    np.testing.assert_allclose(crossing_times(table, slew, load), expected, rtol=1e-12, atol=0.0)


@pytest.mark.parametrize("slew, load", [(32.5e-12, 2.5e-15), (1150e-12, 13e-15), (1500e-12, 16e-15)])
def test_driver_table_reads_the_same_times(slew, load):
    table = made_up_model().tables[1]
    at_slew = Table(table, slew, LADDER, 1.8)
    expected = crossing_times(table, slew, load)
    for level in range(LADDER.size):
        assert at_slew.time(level, load) == pytest.approx(expected[level], rel=1e-12, abs=0.0)


def test_inv_8_fall_keeps_its_ladder_in_order_at_17_ps():
    # A cut of inv_8's tt model (its first three slews and seven loads),
    # which gives the same lookup on 10 to 23 ps and 0.02 to 0.06 fF
    table = read_model(CASES / "inv_8_fall_cut.mvtm.json").tables[0]
    assert table.edge == "fall"
    loads = np.linspace(0.02e-15, 0.06e-15, 81)
    ladder = np.array([crossing_times(table, 17e-12, load) for load in loads])
    assert np.all(np.diff(ladder, axis=1) > 0.0)

    # A cubic of the times themselves puts 99% before 98% here
    direct = monotone_grid(table.slews, table.loads, table.times, [17e-12], loads, log_y=True)[0]
    assert np.diff(direct, axis=1).min() < -0.05e-12
    at_slew = Table(table, 17e-12, np.array(read_model(CASES / "inv_8_fall_cut.mvtm.json").ladder), 1.8)
    assert all(np.all(np.diff(at_slew.times_at(load)) > 0.0) for load in loads)


def test_crossing_times_exact_on_grid():
    table = made_up_model().tables[2]
    np.testing.assert_array_equal(crossing_times(table, SLEWS[2], LOADS[1]), table.times[2, 1])


def test_crossing_times_outside_grid_refused():
    table = made_up_model().tables[0]
    with pytest.raises(ValueError, match="load = "):
        crossing_times(table, 100e-12, 16.001e-15)
    with pytest.raises(ValueError, match="slew = "):
        crossing_times(table, 9.99e-12, 4e-15)


def test_threshold_voltages():
    model = made_up_model()
    np.testing.assert_allclose(threshold_voltages(model, "rise"), [0.36, 0.9, 1.44], rtol=1e-12)
    np.testing.assert_allclose(threshold_voltages(model, "fall"), [1.44, 0.9, 0.36], rtol=1e-12)
    model.ladder = np.array([0.1, 0.5, 0.7])
    np.testing.assert_allclose(threshold_voltages(model, "fall"), [1.62, 0.9, 0.54], rtol=1e-12)
    with pytest.raises(ValueError, match="edge 'up'"):
        threshold_voltages(model, "up")


def test_find_table():
    model = made_up_model()
    assert find_table(model, "A", "Y", "fall") is model.tables[1]
    assert find_table(model, "B", "Y", "rise", {"A": 1}) is model.tables[2]
    with pytest.raises(ValueError, match="no fall table from B to Y"):
        find_table(model, "B", "Y", "fall")
    with pytest.raises(ValueError, match=r"side state \{'A': 0\}"):
        find_table(model, "B", "Y", "rise", {"A": 0})


def test_find_table_refuses_to_guess_a_side_state():
    model = made_up_model()
    extra = ThresholdTable("A", "Y", {"B": 0}, "rise", "fall", SLEWS, LOADS, made_up_times(1.2))
    model.tables.append(extra)
    with pytest.raises(ValueError, match="2 rise tables from A to Y"):
        find_table(model, "A", "Y", "rise")
    assert find_table(model, "A", "Y", "rise", {"B": 0}) is extra


@pytest.mark.parametrize("value", ["", 3, None])
def test_garbled_left_out_reason_is_refused(tmp_path, value):
    path = tmp_path / "left.json"
    write_model(made_up_model(), path)
    rewrite(path, lambda data: data["tables"][0].__setitem__("left_out", value))
    if value is None:
        assert read_model(path).tables[0].left_out is None
        return
    with pytest.raises(ValueError, match="left_out"):
        read_model(path)


def test_unknown_table_key_is_refused(tmp_path):
    path = tmp_path / "extra.json"
    write_model(made_up_model(), path)
    rewrite(path, lambda data: data["tables"][0].__setitem__("leftout", "typo"))
    with pytest.raises(ValueError, match="unknown keys"):
        read_model(path)
