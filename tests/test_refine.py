# ---------------------------------------------------------------------------
# test_refine.py
# Grid refinement and side-state merge on synthetic tables
# ---------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from yoke import grid, leftout
from yoke.build import mark_left_out, unlisted
from yoke.cache import Point
from yoke.cells import derive_arcs, load_cells
from yoke.char import (EXTRA_CAP, EXTRA_LOAD_FACTOR, EXTRA_LOADS, LADDER_RULE, LOW_LOADS, ArcMiss,
                       Characteriser, Ledger, base_axes, ladder_misses, ladder_name)
from yoke.deck import State, states_of
from yoke.measure import LADDER
from yoke.model import Corner, ThresholdModel, ThresholdTable
from yoke.table import ladder_grid
from tests.test_liberty import CONVENTIONS

CORNER = Corner("tt", 1.8, 25.0)

SLEWS = np.array([10e-12, 40e-12, 100e-12, 200e-12])
LOADS = np.array([1e-15, 3e-15, 9e-15, 20e-15])


def along_slews(slew, load):
    return 50e-12 + 400e-12 * (slew / 200e-12) ** 2 + 100e-12 * (load / 20e-15)


def along_loads(slew, load):
    return 50e-12 + 100e-12 * (slew / 200e-12) + 400e-12 * (load / 20e-15) ** 2


def planar(slew, load):
    return 80e-12 + 0.3 * slew + 2e3 * load


def small(slew, load):
    return 10e-12 + 0.05 * slew + 1e3 * load


def on_grid(function, slews, loads):
    return function(slews[:, None], loads[None, :])


def bilinear_centres(table):
    return 0.25 * (table[:-1, :-1] + table[1:, :-1] + table[:-1, 1:] + table[1:, 1:])


def one_miss(table, cell, factor):
    """Centre values equal to the bilinear estimate except at one cell."""
    centres = bilinear_centres(table)
    centres[cell] = centres[cell] * factor
    return centres


def splits(slews, loads, table, centres):
    return grid.choose_splits(slews, loads, [table], [centres])


# ---------------------------------------------------------------------------
# Split limits
# ---------------------------------------------------------------------------


@pytest.mark.parametrize("factor", [1 / 1.0251, 1 / 0.9749])
def test_share_just_past_limit_splits(factor):
    table = on_grid(planar, SLEWS, LOADS)
    assert table.min() > 40e-12
    new_slews, new_loads = splits(SLEWS, LOADS, table, one_miss(table, (2, 2), factor))
    assert len(new_slews) + len(new_loads) == 1


@pytest.mark.parametrize("factor", [1 / 1.0249, 1 / 0.9751])
def test_share_just_under_limit_does_not_split(factor):
    table = on_grid(planar, SLEWS, LOADS)
    assert splits(SLEWS, LOADS, table, one_miss(table, (2, 2), factor)) == ([], [])


@pytest.mark.parametrize("offset, expected", [(1.01e-12, 1), (-1.01e-12, 1), (0.99e-12, 0), (-0.99e-12, 0)])
def test_floor_of_one_ps(offset, expected):
    table = on_grid(small, SLEWS, LOADS)
    centres = bilinear_centres(table)
    assert centres[1, 2] * grid.SPLIT_PCT / 100.0 < 0.8e-12
    centres[1, 2] -= offset
    new_slews, new_loads = splits(SLEWS, LOADS, table, centres)
    assert len(new_slews) + len(new_loads) == expected


# ---------------------------------------------------------------------------
# Axis choice
# ---------------------------------------------------------------------------


@pytest.mark.parametrize("curve, axis, other, point", [
    (along_slews, 0, 1, 150e-12),
    (along_loads, 1, 0, 14.5e-15),
])
def test_curvature_picks_its_axis(curve, axis, other, point):
    table = on_grid(curve, SLEWS, LOADS)
    centres = on_grid(curve, grid.centers(SLEWS), grid.centers(LOADS))
    chosen = splits(SLEWS, LOADS, table, centres)
    assert chosen[other] == []
    assert chosen[axis] and set(chosen[axis]) <= set(grid.centers((SLEWS, LOADS)[axis]))
    assert pytest.approx(point, abs=1e-21) in chosen[axis]


# ---------------------------------------------------------------------------
# Cap of 20 points per axis
# ---------------------------------------------------------------------------


def test_full_slew_axis_gets_no_point():
    slews = np.geomspace(10e-12, 1.5e-9, grid.AXIS_CAP)
    table = on_grid(along_slews, slews, LOADS)
    new_slews, new_loads = splits(slews, LOADS, table, one_miss(table, (5, 1), 0.9))
    assert new_slews == []
    assert new_loads == [pytest.approx(6e-15, abs=1e-21)]


def test_both_axes_full_get_no_point():
    slews = np.geomspace(10e-12, 1.5e-9, grid.AXIS_CAP)
    loads = np.geomspace(0.5e-15, 50e-15, grid.AXIS_CAP)
    table = on_grid(along_slews, slews, loads)
    assert splits(slews, loads, table, one_miss(table, (5, 1), 0.9)) == ([], [])


@pytest.mark.parametrize("count, errors, chosen", [
    (18, {3: 0.30, 8: 0.10, 12: 0.20}, [3, 12]),
    (18, {3: 0.10, 8: 0.30, 12: 0.20}, [8, 12]),
    (18, {3: 0.20, 8: 0.10, 12: 0.30}, [3, 12]),
    (19, {3: 0.10, 8: 0.20, 12: 0.30}, [12]),
    (19, {3: 0.30, 8: 0.20, 12: 0.10}, [3]),
])
def test_largest_misses_fill_the_room(count, errors, chosen):
    slews = np.geomspace(10e-12, 1.5e-9, count)
    table = on_grid(along_slews, slews, LOADS)
    centres = bilinear_centres(table)
    for interval, error in errors.items():
        centres[interval, 1] *= 1.0 - error
    new_slews, new_loads = splits(slews, LOADS, table, centres)
    assert new_loads == []
    assert new_slews == [pytest.approx(0.5 * (slews[k] + slews[k + 1]), abs=1e-18) for k in chosen]


def test_centre_values_of_wrong_shape_are_refused():
    table = on_grid(planar, SLEWS, LOADS)
    with pytest.raises(ValueError, match="shape"):
        splits(SLEWS, LOADS, table, np.zeros((3, 2)))


# ---------------------------------------------------------------------------
# Slowest state and centre errors
# ---------------------------------------------------------------------------


def test_slowest_takes_each_points_greatest():
    first = np.array([[3.0, 1.0], [5.0, 2.0]])
    second = np.array([[2.0, 4.0], [5.0, 1.0]])
    expected = np.array([[3.0, 4.0], [5.0, 2.0]])
    assert np.array_equal(grid.slowest([first, second]), expected)
    assert np.array_equal(grid.slowest([second, first]), expected)


def test_slowest_refuses_mismatched_shapes_and_no_tables():
    with pytest.raises(ValueError, match="shape"):
        grid.slowest([np.zeros((2, 3)), np.zeros((3, 2))])
    with pytest.raises(ValueError):
        grid.slowest([])


def test_bilinear_table_has_no_centre_error():
    def surface(slew, load):
        return 30e-12 + 0.4 * slew + 5e3 * load + 2e13 * slew * load

    table = on_grid(surface, SLEWS, LOADS)
    assert len({table[0, 0], table[0, -1], table[-1, 0], table[-1, -1]}) == 4
    centres = on_grid(surface, grid.centers(SLEWS), grid.centers(LOADS))
    assert np.max(np.abs(grid.center_errors(table, centres))) < 1e-24


# ---------------------------------------------------------------------------
# Refinement loop
# ---------------------------------------------------------------------------


def simulator(function, log):
    def simulate(slews, loads):
        log.append((len(slews), len(loads)))
        return {"delay": on_grid(function, np.asarray(slews), np.asarray(loads))}
    return simulate


def test_planar_surface_needs_no_round():
    log = []
    result = grid.refine(SLEWS, LOADS, simulator(planar, log))
    assert result.rounds == 0
    assert np.array_equal(result.slews, SLEWS) and np.array_equal(result.loads, LOADS)
    assert log == [(4, 4), (3, 3)]
    assert result.worst().ratio < 1e-9


def test_curved_surface_is_split_until_every_centre_meets_the_limit():
    result = grid.refine(SLEWS, LOADS, simulator(along_slews, []))
    assert result.rounds >= 1
    assert set(SLEWS) <= set(result.slews) and np.array_equal(result.loads, LOADS)
    assert result.worst(pct=grid.SPLIT_PCT, ps=grid.SPLIT_PS).ratio <= 1.0
    centres = on_grid(along_slews, grid.centers(result.slews), grid.centers(result.loads))
    assert np.array_equal(result.middle["delay"], centres)


def test_kink_that_no_split_meets_stops_at_the_cap():
    def kinked(slew, load):
        return 50e-12 + 1e3 * load + np.where(slew > 123e-12, 200e-12, 0.0) * (slew / 200e-12)

    result = grid.refine(SLEWS, LOADS, simulator(kinked, []))
    assert result.slews.size == grid.AXIS_CAP
    worst = result.worst()
    assert worst.ratio > 1.0 and worst.table == "delay"
    i, _ = worst.cell
    assert result.slews[i] <= 123e-12 < result.slews[i + 1]


def test_worst_picks_the_larger_of_two_tables_in_either_order():
    first = {"delay": np.ones((2, 2)), "slew": np.ones((2, 2))}
    middle = {"delay": np.array([[0.9]]), "slew": np.array([[0.8]])}
    for names in (["delay", "slew"], ["slew", "delay"]):
        result = grid.Refinement(SLEWS[:2], LOADS[:2], first, middle, 0)
        assert result.worst(names).table == "slew"
    with pytest.raises(ValueError):
        grid.Refinement(SLEWS[:2], LOADS[:2], first, middle, 0).worst([])


# ---------------------------------------------------------------------------
# Rules per table and loads above a limit
# ---------------------------------------------------------------------------

WIDE_LOADS = np.array([1e-15, 3e-15, 9e-15, 20e-15, 40e-15, 80e-15])


def test_table_is_not_judged_above_its_load_limit():
    table = on_grid(planar, SLEWS, WIDE_LOADS)
    centres = bilinear_centres(table)
    centres[1, 4] *= 0.9
    loose = grid.Rule(load_limit=20e-15)
    assert grid.choose_splits(SLEWS, WIDE_LOADS, [table], [centres], rules=[loose]) == ([], [])
    assert grid.choose_splits(SLEWS, WIDE_LOADS, [table], [centres], rules=[grid.Rule()]) != ([], [])


@pytest.mark.parametrize("factor, splits", [(1 / 1.0376, 1), (1 / 1.0374, 0)])
def test_rule_of_three_quarters_of_the_bound(factor, splits):
    table = on_grid(planar, SLEWS, LOADS)
    chosen = grid.choose_splits(SLEWS, LOADS, [table], [one_miss(table, (2, 2), factor)],
                                rules=[grid.Rule(3.75, 1.5e-12)])
    assert len(chosen[0]) + len(chosen[1]) == splits


def test_loads_above_the_limit_have_their_own_cap():
    loads = np.concatenate([np.geomspace(1e-15, 20e-15, grid.AXIS_CAP), [40e-15, 80e-15]])
    table = on_grid(along_loads, SLEWS, loads)
    centres = bilinear_centres(table)
    centres[1, loads.size - 2] *= 0.9
    centres[1, 3] *= 0.9
    new_slews, new_loads = grid.choose_splits(SLEWS, loads, [table], [centres], load_limit=20e-15,
                                              extra_cap=3, per_round=2)
    assert new_loads == [pytest.approx(60e-15, abs=1e-21)]
    assert new_slews == [pytest.approx(0.5 * (SLEWS[1] + SLEWS[2]), abs=1e-18)]
    full = grid.choose_splits(SLEWS, loads, [table], [centres], load_limit=20e-15, extra_cap=2)
    assert full[1] == []


def test_worst_ignores_cells_above_the_load_limit():
    table = on_grid(planar, SLEWS, WIDE_LOADS)
    centres = bilinear_centres(table)
    centres[0, 4] *= 0.8
    centres[0, 1] *= 0.99
    result = grid.Refinement(SLEWS, WIDE_LOADS, {"delay": table}, {"delay": centres}, 0)
    assert result.worst().cell == (0, 4)
    assert result.worst(load_limit=20e-15).cell == (0, 1)


# ---------------------------------------------------------------------------
# Ladder times judged by the threshold model's lookup
# ---------------------------------------------------------------------------

LADDER_SHARES = np.array([0.2, 0.5, 0.8])


def ladder_table(slews=SLEWS, loads=LOADS):
    # Linear in slew and in log load, with unequal steps along the ladder
    base = 60e-12 + 0.4 * slews[:, None] + 9e-12 * np.log(loads[None, :] / 1e-15)
    return base[:, :, None] + np.array([0.0, 20e-12, 55e-12])[None, None, :]


def ladder_centres(table, slews=SLEWS, loads=LOADS):
    return ladder_grid(slews, loads, table, grid.centers(slews), grid.centers(loads))


def test_ladder_lookup_has_no_centre_error_on_a_table_linear_in_its_coordinates():
    table = ladder_table()
    exact = 60e-12 + 0.4 * grid.centers(SLEWS)[:, None] + 9e-12 * np.log(grid.centers(LOADS)[None, :] / 1e-15)
    centres = exact[:, :, None] + np.array([0.0, 20e-12, 55e-12])[None, None, :]
    errors = grid.center_errors(table, centres, grid.LADDER_LOOKUP, SLEWS, LOADS)
    assert np.max(np.abs(errors)) < 1e-24
    assert np.max(np.abs(grid.center_errors(table, centres))) > 1e-13


@pytest.mark.parametrize("factor, splits", [(1 / 1.0376, 1), (1 / 1.0374, 0), (1 / 0.9624, 1), (1 / 0.9626, 0)])
def test_ladder_rule_just_past_and_inside_three_quarters_of_the_bound(factor, splits):
    table = ladder_table()
    centres = ladder_centres(table)
    centres[1, 2, 2] *= factor
    rule = grid.Rule(3.75, 1.5e-12, lookup=grid.LADDER_LOOKUP)
    chosen = grid.choose_splits(SLEWS, LOADS, [table], [centres], rules=[rule])
    assert len(chosen[0]) + len(chosen[1]) == splits


def test_ladder_worst_names_its_time():
    table = ladder_table()
    centres = ladder_centres(table)
    centres[0, 1, 1] *= 1 / 1.03
    centres[2, 0, 2] *= 1 / 1.04
    result = grid.Refinement(SLEWS, LOADS, {"A->Y fall": table}, {"A->Y fall": centres}, 0)
    worst = result.worst(lookup=grid.LADDER_LOOKUP)
    assert (worst.cell, worst.level) == ((2, 0), 2)
    assert worst.ratio == pytest.approx(0.8, rel=1e-9, abs=0.0)


def test_lookup_refuses_an_unknown_name_and_a_flat_ladder():
    table = ladder_table()
    with pytest.raises(ValueError, match="lookup 'cubic' is not one of"):
        grid.center_errors(table, ladder_centres(table), "cubic", SLEWS, LOADS)
    with pytest.raises(ValueError, match="needs a \\(slews, loads, ladder\\) table"):
        grid.center_errors(table[:, :, 0], ladder_centres(table)[:, :, 0], grid.LADDER_LOOKUP, SLEWS, LOADS)
    with pytest.raises(ValueError, match="needs the slew and load axes"):
        grid.center_errors(table, ladder_centres(table), grid.LADDER_LOOKUP)


# ---------------------------------------------------------------------------
# A ladder time that misses the full bound at the cap
# ---------------------------------------------------------------------------

STATE = State("A", "Y", "negative_unate", (("B", 1),))


def capped(fall_factor, rise_factor):
    tables = {ladder_name(STATE, "fall"): ladder_table(), ladder_name(STATE, "rise"): 1.1 * ladder_table()}
    middle = {name: ladder_centres(table) for name, table in tables.items()}
    middle[ladder_name(STATE, "fall")][2, 1, 2] *= fall_factor
    middle[ladder_name(STATE, "rise")][0, 2, 1] *= rise_factor
    return grid.Refinement(SLEWS, LOADS, tables, middle, 3)


@pytest.mark.parametrize("fall, rise, left_out", [
    (1 / 1.0501, 1 / 1.0499, ["fall"]),
    (1 / 1.0499, 1 / 1.0501, ["rise"]),
    (1 / 0.9499, 1.0, ["fall"]),
    (1 / 1.0499, 1 / 0.9501, []),
])
def test_ladder_midpoint_just_past_the_bound_at_the_cap_leaves_its_edge_out(fall, rise, left_out):
    misses = ladder_misses(capped(fall, rise), [STATE])
    assert [miss.edge for miss in misses] == left_out
    for miss in misses:
        assert miss.arc == "A->Y [B=1]"
        assert abs(miss.error_pct) == pytest.approx(5.01, rel=1e-6, abs=0.0)
        assert "misses the bound between grid points at A->Y [B=1] " in miss.reason
        assert "of the bound" in miss.reason


def test_refinement_mark_stays_unless_left_out_gives_a_reason():
    tables = [ThresholdTable("A", "Y", {"B": 1}, edge, input_edge, SLEWS, LOADS, ladder_table(),
                             left_out="misses the bound" if edge == "fall" else None)
              for edge, input_edge in (("fall", "rise"), ("rise", "fall"))]
    model = ThresholdModel("sky130_fd_sc_hd__nand2_1", CORNER, LADDER_SHARES.copy(), tables)
    assert [table.left_out for table in mark_left_out(model, [], CORNER).tables] == ["misses the bound", None]

    row = "playback:tt_025C_1v80:sky130_fd_sc_hd__nand2_1:A->Y[B=1]:fall  5.01% at the 80% time"
    entries = leftout.parse(row, "left_out")
    marked = mark_left_out(model, entries, CORNER)
    assert [table.left_out for table in marked.tables] == ["5.01% at the 80% time", None]

    fall = ArcMiss("A->Y [B=1]", "misses", 5.01, "fall")
    rise = ArcMiss("A->Y [B=1]", "misses", 5.01, "rise")
    assert not unlisted(fall, entries, CORNER, "sky130_fd_sc_hd__nand2_1")
    assert unlisted(rise, entries, CORNER, "sky130_fd_sc_hd__nand2_1")
    assert unlisted(fall, entries, Corner("ss", 1.6, 100.0), "sky130_fd_sc_hd__nand2_1")
    wave = leftout.parse("wave:tt_025C_1v80:sky130_fd_sc_hd__nand2_1:A->Y:fall:10ps:R=500,Cn=20f,Cf=480f  5.01% at "
                         "the 80% time", "left_out")
    assert unlisted(fall, wave, CORNER, "sky130_fd_sc_hd__nand2_1")


# ---------------------------------------------------------------------------
# Transients by cause
# ---------------------------------------------------------------------------


def test_origin_of_a_centre_is_its_later_end_and_the_slew_wins_a_tie():
    base, second, third = grid.Origin(0), grid.Origin(2, "cell_rise"), grid.Origin(3, "A->Y fall 5%")
    origins = grid.Origins({10.0: base, 20.0: third, 40.0: second}, {1.0: base, 2.0: second, 4.0: third})
    assert origins.of_slew(15.0) is third and origins.of_slew(30.0) is third
    assert origins.of_load(1.5) is second and origins.of_load(3.0) is third
    assert origins.of_slew(40.0) is second
    assert grid.later(second, third) is third and grid.later(third, second) is third
    tied = grid.Origin(2, "A->Y fall 5%")
    assert grid.later(second, tied) is second and grid.later(tied, second) is tied
    with pytest.raises(ValueError, match="neither an axis point nor the centre"):
        origins.of_slew(12.0)


@pytest.mark.parametrize("table, loads, cause", [
    ("", (0.0, 0.0), "base"),
    ("cell_fall", (0.02e-15, 0.1e-15), "liberty"),
    ("A->Y fall", (0.1e-15, 0.5e-15), "below"),
    ("A->Y fall", (0.1e-15, 0.5e-15 * 1.001), "ladder"),
    ("A->Y fall", (20e-15, 40e-15), "above"),
    ("A->Y fall", (20e-15 * 0.999, 40e-15), "ladder"),
])
def test_ledger_names_the_cause_of_a_split(table, loads, cause):
    origin = grid.Origin(0 if not table else 1, table, loads)
    assert Ledger(20e-15).cause(origin) == cause


def test_refinement_counts_every_new_point_once_for_the_cause_of_its_split():
    slews = np.array([10e-12, 40e-12, 100e-12, 200e-12])
    loads = np.array([0.02e-15, 0.1e-15, 0.5e-15, 3e-15, 20e-15, 40e-15])
    ledger = Ledger(20e-15)
    seen = set()

    def surface(slew, load):
        # Curved along slew for the Liberty table, curved in load below 0.5 fF for the ladder
        return 50e-12 + 400e-12 * (slew / 200e-12) ** 2 + 1e3 * load

    def ladder(slew, load):
        bend = 100e-12 * np.exp(-load / 0.05e-15)
        return (60e-12 + 0.1 * slew + 1e3 * load + bend)[..., None] + np.array([0.0, 20e-12])

    def simulate(slew_axis, load_axis):
        for slew in slew_axis:
            for load in load_axis:
                if (slew, load) not in seen:
                    seen.add((slew, load))
                    origin = grid.later(ledger.origins.of_slew(slew), ledger.origins.of_load(load))
                    ledger.spent[ledger.cause(origin)] += 2
        return {"cell_rise": surface(slew_axis[:, None], load_axis[None, :]),
                "A->Y fall": ladder(slew_axis[:, None], load_axis[None, :])}

    def watch(origins):
        ledger.origins = origins

    rules = {"cell_rise": grid.Rule(load_limit=(0.5e-15, 20e-15)),
             "A->Y fall": grid.Rule(3.75, 1.5e-12, lookup=grid.LADDER_LOOKUP)}
    result = grid.refine(slews, loads, simulate, rules=rules.get, load_limit=(0.5e-15, 20e-15), extra_cap=6,
                         on_round=watch)
    assert result.rounds >= 1
    assert sum(ledger.spent.values()) == 2 * len(seen)
    assert ledger.spent["base"] == 2 * (slews.size * loads.size + (slews.size - 1) * (loads.size - 1))
    assert ledger.spent["liberty"] > 0 and ledger.spent["below"] > 0
    assert ledger.spent["above"] == 0
    splits = [origin for origin in result.origins.loads.values() if origin.round]
    assert splits and all(origin.table == "A->Y fall" for origin in splits)


# ---------------------------------------------------------------------------
# Settled cells
# ---------------------------------------------------------------------------


def light_curve(slew, load):
    return 50e-12 + 2e3 * load + 600e-12 * (slew / 200e-12) ** 2 * np.exp(-load / 2e-15)


def hidden_bump(slew, load):
    # The bump at 55 ps lies between the centres that the first two rounds see in row 40 to 100 ps
    bump = 20e-12 * np.exp(-0.5 * ((slew - 55e-12) / 5e-12) ** 2)
    return 50e-12 + 0.2 * slew + 2e3 * load + bump + 300e-12 * (slew / 200e-12) ** 2 * (load / 20e-15) ** 4


def counting(function, asked):
    def simulate(slews, loads, where=None):
        values = on_grid(function, np.asarray(slews), np.asarray(loads))
        if where is not None:
            values = np.where(where, values, np.nan)
        asked.append(values.size if where is None else int(np.count_nonzero(where)))
        return {"delay": values}
    return simulate


def refined_both_ways(function):
    full_asked, cut_asked = [], []
    full = grid.refine(SLEWS, LOADS, counting(function, full_asked))
    cut = grid.refine(SLEWS, LOADS, counting(function, cut_asked), settled=grid.SETTLED)
    return full, cut, sum(full_asked[1::2]), sum(cut_asked[1::2])


def hidden_ratios(result, function):
    real = on_grid(function, grid.centers(result.slews), grid.centers(result.loads))
    ratio, _ = grid.center_ratios(result.tables["delay"], real, grid.SPLIT_PCT, grid.SPLIT_PS)
    return ratio[result.skipped] if result.skipped is not None else np.zeros(0)


def test_settled_cells_save_centres_and_keep_every_split():
    full, cut, full_centres, cut_centres = refined_both_ways(light_curve)
    assert np.array_equal(cut.slews, full.slews) and np.array_equal(cut.loads, full.loads)
    assert cut.rounds == full.rounds
    assert cut_centres < full_centres and cut.skipped.any()
    assert hidden_ratios(cut, light_curve).max() <= 1.0
    assert cut.worst(pct=grid.SPLIT_PCT, ps=grid.SPLIT_PS).ratio <= 1.0


@pytest.mark.parametrize("function", [hidden_bump, along_slews])
def test_cell_that_met_only_across_the_split_axis_is_simulated(function):
    full, cut, full_centres, cut_centres = refined_both_ways(function)
    assert np.array_equal(cut.slews, full.slews) and np.array_equal(cut.loads, full.loads)
    assert not (hidden_ratios(cut, function) > 1.0).any()


@pytest.mark.parametrize("inherited, moved, skipped", [
    ([1, 2], [True, False], False),
    ([2, 1], [True, False], True),
    ([2, 1], [False, True], False),
    ([1, 2], [False, True], True),
    ([2, 1], [True, True], False),
    ([1, 2], [True, True], False),
    ([2, 2], [True, True], True),
    ([0, 0], [True, True], False),
])
def test_skip_needs_the_streak_on_every_moved_axis(inherited, moved, skipped):
    streaks = grid.Streaks(np.array([[inherited]]), np.array([[moved]]))
    assert bool(streaks.skipped(2)[0, 0]) is skipped


def test_streak_ends_at_a_miss_and_counts_only_moved_axes():
    slews, loads = np.array([1.0, 2.0, 4.0]), np.array([1.0, 2.0])
    streaks = grid.Streaks.base(slews, loads)
    met = np.array([[True], [False]])
    after = streaks.split((slews, loads), (slews, np.array([1.0, 1.5, 2.0])), met, np.zeros((2, 1), dtype=bool))
    assert after.inherited[:, :, 0].tolist() == [[1, 1], [0, 0]]
    assert after.moved[0, 0].tolist() == [False, True]

    again = after.split((slews, np.array([1.0, 1.5, 2.0])), (slews, np.array([1.0, 1.25, 1.5, 2.0])),
                        np.ones((2, 2), dtype=bool), np.zeros((2, 2), dtype=bool))
    assert again.inherited[0, 0].tolist() == [1, 2] and again.skipped(2)[0, :2].tolist() == [True, True]
    assert not again.skipped(2)[1].any() and not again.skipped(2)[0, 2]


def test_centre_without_a_value_where_one_was_asked_is_refused():
    def broken(slews, loads, where=None):
        values = on_grid(along_slews, np.asarray(slews), np.asarray(loads))
        if len(slews) == SLEWS.size - 1:
            values[1, 1] = np.nan
        return {"delay": values}
    with pytest.raises(ValueError, match="no value at a point that was asked for"):
        grid.refine(SLEWS, LOADS, broken, settled=grid.SETTLED)


# ---------------------------------------------------------------------------
# Base loads above the Liberty axis
# ---------------------------------------------------------------------------

MAXIMUM = 20e-15


def resistive(slew, load):
    shares = -np.log(1.0 - LADDER)
    return 5e-12 + 0.3 * slew[..., None] + 2e3 * (load[..., None] + 1e-15) * shares


def knee(slew, load):
    bend = 3e3 * np.maximum(load - 4 * MAXIMUM, 0.0) ** 2 / (4 * MAXIMUM)
    return resistive(slew, load) + bend[..., None] * -np.log(1.0 - LADDER)


def refined_ladder(function):
    slews, loads, extra = base_axes(CONVENTIONS, MAXIMUM)
    model_loads = np.concatenate([LOW_LOADS, loads, extra])

    def simulate(slew_axis, load_axis, where=None):
        return {"A->Y fall": function(np.asarray(slew_axis)[:, None], np.asarray(load_axis)[None, :])}

    result = grid.refine(slews, model_loads, simulate, rules=lambda name: LADDER_RULE,
                         load_limit=(loads[0], MAXIMUM), extra_cap=EXTRA_CAP + len(LOW_LOADS),
                         settled=grid.SETTLED)
    return result, model_loads


def test_extra_loads_reach_32_times_the_maximum_in_even_steps():
    _, _, extra = base_axes(CONVENTIONS, MAXIMUM)
    assert extra.size == EXTRA_LOADS == 6
    assert extra[-1] == pytest.approx(EXTRA_LOAD_FACTOR * MAXIMUM, rel=1e-12, abs=0.0)
    assert np.allclose(np.diff(np.log(np.concatenate([[MAXIMUM], extra]))), np.log(EXTRA_LOAD_FACTOR) / 6)


def test_resistive_ladder_needs_no_load_above_the_base():
    result, model_loads = refined_ladder(resistive)
    assert np.array_equal(result.loads, model_loads) and result.rounds == 0


def test_knee_above_the_base_loads_is_still_split():
    result, model_loads = refined_ladder(knee)
    above = result.loads[result.loads > MAXIMUM * (1.0 + 1e-9)]
    assert above.size > EXTRA_LOADS and above.size <= EXTRA_CAP
    assert result.worst(lookup=grid.LADDER_LOOKUP, pct=LADDER_RULE.pct, ps=LADDER_RULE.ps).ratio <= 1.0


# ---------------------------------------------------------------------------
# One arc, refined on made-up times until a cap stops it
# ---------------------------------------------------------------------------



class MadeUp(Characteriser):
    """Ladder times of a resistive driver, where the fall's 98% and 99% times jump at 123 ps."""

    def point(self, state, slew, load):
        shares = -np.log(1.0 - LADDER)
        smooth = 5e-12 + 0.3 * slew + 2e3 * (load + 1e-15) * shares
        jump = np.where(LADDER >= 0.98, 0.2 * smooth, 0.0) if slew > 123e-12 else 0.0
        return Point(smooth + jump, smooth, 1e-15, 1e-15)


def test_ladder_miss_at_the_slew_cap_is_marked_in_the_written_model(tmp_path):
    cell = load_cells(Path(__file__).parents[1] / "cells", ["inv_1"])[0]
    worker = MadeUp(cell, CORNER, CONVENTIONS, Path("/nokit/models.lib"), tmp_path, None, "ngspice-0", "stamp")
    arcs = derive_arcs(cell)
    slews, loads, extra = base_axes(CONVENTIONS, 20e-15)
    result = worker.characterise_arc(0, arcs[0], arcs, slews, loads, extra)

    assert result.timing is not None and result.miss is None
    assert result.refinement["slews"] == grid.AXIS_CAP
    assert [(miss.arc, miss.edge) for miss in result.ladder_misses] == [("A->Y", "fall")]
    marks = {table.edge: table.left_out for table in result.thresholds}
    assert marks["rise"] is None
    assert "misses the bound between grid points at A->Y fall 9" in marks["fall"]
    assert result.ladder_misses[0].error_pct is not None and abs(result.ladder_misses[0].error_pct) > 5.0


class Counted(MadeUp):
    def __init__(self, *args):
        super().__init__(*args)
        self.asked = []

    def point(self, state, slew, load):
        self.asked.append((slew, load))
        return super().point(state, slew, load)


def test_judged_tables_ask_only_for_the_centres_in_where(tmp_path):
    cell = load_cells(Path(__file__).parents[1] / "cells", ["inv_1"])[0]
    worker = Counted(cell, CORNER, CONVENTIONS, Path("/nokit/models.lib"), tmp_path, None, "ngspice-0", "stamp")
    states = [state for arc in derive_arcs(cell) for state in states_of(arc)]
    slews, loads = np.array([20e-12, 60e-12]), np.array([1e-15, 4e-15, 9e-15])
    where = np.array([[True, False, True], [False, False, True]])
    tables = worker.judged_tables(states, slews, loads, where=where)
    assert set(worker.asked) == {(20e-12, 1e-15), (20e-12, 9e-15), (60e-12, 9e-15)}
    for name, table in tables.items():
        assert np.isnan(table[~where]).all() and not np.isnan(table[where]).any(), name
