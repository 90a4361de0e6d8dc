# Grid growth on synthetic surfaces

import math
import os
import subprocess
import sys
import textwrap

import pytest

from pinmargin.characterize.grid import (ABSOLUTE_LIMIT, RELATIVE_LIMIT, ROUND_LIMIT, Grid, GridError, allowed_error,
                                         candidates, grid_path, grow_grid, read_grid, write_grid)

CELL = "DFFHQNx1_ASAP7_75t_R"
COMMAND = "python -m pinmargin grids"


def surface(**tables):
    """A simulate callable over named functions of (x, y) that records every point it is asked for."""
    asked = []

    def simulate(points):
        asked.extend(points)
        return {name: [function(x, y) for x, y in points] for name, function in tables.items()}

    simulate.asked = asked
    return simulate


def grow(index_1, index_2, simulate, **options):
    grid = grow_grid(index_1, index_2, simulate, log=print, **options)
    print(f"grid {grid.index_1} x {grid.index_2}")
    return grid


# Miss limit

@pytest.mark.parametrize("simulated, allowed", [(10.0, ABSOLUTE_LIMIT), (40.0, 2.0), (100.0, 5.0), (-100.0, 5.0)])
def test_allowed_error(simulated, allowed):
    assert math.isclose(allowed_error(simulated), allowed)


def test_limit_values():
    assert (ROUND_LIMIT, RELATIVE_LIMIT, ABSOLUTE_LIMIT) == (4, 0.05, 2.0)


# Candidates

def test_candidates_cover_edges_and_centres():
    found = candidates((0.0, 10.0, 20.0), (1.0, 3.0))
    kinds = [candidate.kind for candidate in found]

    assert kinds.count("index_1 midpoint") == 2 * 2
    assert kinds.count("index_2 midpoint") == 3 * 1
    assert kinds.count("cell centre") == 2 * 1
    assert {candidate.point for candidate in found} >= {(5.0, 1.0), (15.0, 3.0), (0.0, 2.0), (20.0, 2.0), (15.0, 2.0)}


def test_midpoint_is_arithmetic():
    found = candidates((5.0, 320.0), (0.72, 46.08))

    assert (162.5, 0.72) in {candidate.point for candidate in found}
    assert (5.0, 23.4) in {candidate.point for candidate in found}


# Edge midpoint just inside and just past the limit, where 5% governs near 100 ps. The y curvature has
# the other sign, so that the cell centre misses less than the edge; the edge on y = 2 binds.

def edge_surface(factor: float):
    curvature_y = 1.0
    limit = RELATIVE_LIMIT * (100 - 4 * curvature_y) / (25 - RELATIVE_LIMIT * 25)
    curvature_x = limit * factor
    return surface(delay=lambda x, y: 100 + curvature_x * x * x - curvature_y * y * y)


def test_edge_midpoint_just_inside_limit():
    grid = grow((0.0, 10.0), (0.0, 2.0), edge_surface(0.99))

    assert grid == Grid((0.0, 10.0), (0.0, 2.0), ())


def test_edge_midpoint_just_past_limit():
    grid = grow((0.0, 10.0), (0.0, 2.0), edge_surface(1.01))

    assert grid.index_1 == (0.0, 5.0, 10.0)
    assert grid.index_2 == (0.0, 2.0)
    [addition] = grid.additions
    assert (addition.round_number, addition.axis, addition.value) == (1, "index_1", 5.0)
    assert addition.worst.kind == "index_1 midpoint"
    assert addition.worst.point == (5.0, 2.0)
    assert 1.0 < addition.worst.excess < 1.02


# Cell centre: each edge midpoint passes, but the curvature of both axes adds up at the centre

def test_cell_centre_miss_splits_both_axes():
    simulate = surface(delay=lambda x, y: 100 + 0.15 * x * x + 0.15 * y * y)
    grid = grow((0.0, 10.0), (0.0, 10.0), simulate)

    assert grid.index_1 == (0.0, 5.0, 10.0)
    assert grid.index_2 == (0.0, 5.0, 10.0)
    assert [addition.worst.kind for addition in grid.additions] == ["cell centre", "cell centre"]
    assert [addition.axis for addition in grid.additions] == ["index_1", "index_2"]


def test_twist_is_exact_in_bilinear_interpolation():
    grid = grow((0.0, 10.0), (0.0, 10.0), surface(delay=lambda x, y: 100 + 3 * x * y))

    assert grid.additions == ()


# 5% against 2 ps, both ways

@pytest.mark.parametrize("base, error, misses", [
    (10.0, 1.9, False),   # 19% of the value, inside 2 ps
    (10.0, 2.1, True),
    (400.0, 19.0, False),  # far above 2 ps, inside 5%
    (400.0, 23.0, True),
])
def test_relative_and_absolute_limit(base, error, misses):
    curvature = error / 25
    grid = grow((0.0, 10.0), (0.0, 1.0), surface(delay=lambda x, y: base + curvature * x * x))

    assert (grid.additions != ()) == misses


# Worst miss, with the larger miss in either table

@pytest.mark.parametrize("rise, fall, expected", [(0.2, 0.3, "cell_fall"), (0.3, 0.2, "cell_rise")])
def test_worst_miss_is_the_largest(rise, fall, expected):
    simulate = surface(cell_rise=lambda x, y: rise * x * x, cell_fall=lambda x, y: fall * x * x)
    grid = grow((0.0, 10.0), (0.0, 1.0), simulate)

    [addition] = grid.additions
    print(addition)
    assert addition.worst.table == expected
    assert math.isclose(addition.worst.error, 25 * max(rise, fall))


@pytest.mark.parametrize("low_line, high_line, expected", [(0.1, 0.3, 1.0), (0.3, 0.1, 0.0)])
def test_worst_miss_over_grid_lines(low_line, high_line, expected):
    simulate = surface(delay=lambda x, y: (low_line + (high_line - low_line) * y) * x * x)
    grid = grow((0.0, 10.0), (0.0, 1.0), simulate)

    [addition] = grid.additions
    assert addition.axis == "index_1"
    assert addition.worst.point == (5.0, expected)
    assert math.isclose(addition.worst.error, 25 * max(low_line, high_line))


# Shared grid

def test_tables_share_one_grid():
    simulate = surface(cell_rise=lambda x, y: 0.3 * x * x, rise_transition=lambda x, y: 0.3 * y * y)
    grid = grow((0.0, 10.0), (0.0, 10.0), simulate)

    assert grid.index_1 == (0.0, 5.0, 10.0)
    assert grid.index_2 == (0.0, 5.0, 10.0)
    tables = {addition.axis: addition.worst.table for addition in grid.additions}
    assert tables == {"index_1": "cell_rise", "index_2": "rise_transition"}


def test_every_point_is_simulated_once():
    simulate = surface(delay=lambda x, y: 4 * x * x)
    grow((0.0, 8.0), (0.0, 1.0), simulate)

    assert len(simulate.asked) == len(set(simulate.asked))


# Round limit

def test_growth_within_round_limit():
    # 4x^2 on 0..8: intervals of 8, 4 and 2 miss near 0, where 2 ps governs, and the fourth round passes
    grid = grow((0.0, 8.0), (0.0, 1.0), surface(delay=lambda x, y: 4 * x * x))

    assert grid.index_1 == (0.0, 1.0, 2.0, 3.0, 4.0, 6.0, 8.0)
    assert max(addition.round_number for addition in grid.additions) == ROUND_LIMIT - 1


def test_growth_just_past_round_limit():
    with pytest.raises(GridError, match="after 3 rounds"):
        grow((0.0, 8.0), (0.0, 1.0), surface(delay=lambda x, y: 4 * x * x), round_limit=3)


def test_growth_that_never_converges():
    step = surface(delay=lambda x, y: 0.0 if x < 3.3 else 100.0)

    with pytest.raises(GridError, match=f"after {ROUND_LIMIT} rounds; worst: delay"):
        grow((0.0, 10.0), (0.0, 1.0), step)


# Bad input

@pytest.mark.parametrize("index_1, message", [
    ((0.0, 10.0, 10.0), "must increase"),
    ((10.0, 0.0), "must increase"),
    ((5.0,), "at least two"),
    ((0.0, float("nan")), "not finite"),
    (("5", "x"), "not a number"),
])
def test_bad_index(index_1, message):
    with pytest.raises(GridError, match=message):
        grow_grid(index_1, (0.0, 1.0), surface(delay=lambda x, y: 1.0))


def test_short_simulation_result():
    with pytest.raises(GridError, match="values for"):
        grow_grid((0.0, 10.0), (0.0, 1.0), lambda points: {"delay": [1.0]})


def test_simulation_result_not_finite():
    with pytest.raises(GridError, match="not finite"):
        grow_grid((0.0, 10.0), (0.0, 1.0), lambda points: [float("inf")] * len(points))


# Two runs pick the same points

GROWTH_SCRIPT = textwrap.dedent("""
    import sys
    from pinmargin.characterize.grid import grow_grid, write_grid

    asked = []

    def simulate(points):
        asked.extend(points)
        return {"setup fall_constraint": [0.004 * x * x - 0.1 * y for x, y in points],
                "setup rise_constraint when !SE": [30 - 9 * (x * y) ** 0.5 / 10 for x, y in points],
                "setup rise_constraint when SE": [20 + 0.0003 * y * y * (1 + x / 320) for x, y in points]}

    grid = grow_grid((5.0, 40.0, 320.0), (5.0, 40.0, 320.0), simulate)
    write_grid(sys.argv[1], grid, "SDFHx1_ASAP7_75t_R", "test", axes="constraint")
    print(asked)
""")


def run_growth(tmp_path, hash_seed: str) -> tuple[str, str]:
    path = tmp_path / f"grid_{hash_seed}.toml"
    environment = dict(os.environ, PYTHONHASHSEED=hash_seed)
    done = subprocess.run([sys.executable, "-c", GROWTH_SCRIPT, str(path)], capture_output=True, text=True,
                          env=environment, check=True)
    return path.read_text(), done.stdout


def test_two_runs_pick_the_same_points(tmp_path):
    """The growth draws nothing at random: two processes with other string hash seeds ask for the same points
    in the same order and write the same grid."""
    first_grid, first_asked = run_growth(tmp_path, "1")
    second_grid, second_asked = run_growth(tmp_path, "2")
    print(first_grid)

    assert "[[added]]" in first_grid
    assert first_asked == second_asked
    assert first_grid == second_grid


# Grid file

@pytest.fixture
def grown() -> Grid:
    return grow_grid((5.0, 20.0, 80.0), (0.72, 46.08), surface(delay=lambda x, y: 50 + 0.02 * x * x + 4 * y))


def test_grid_file_round_trip(grown, tmp_path):
    path = tmp_path / f"{CELL}.toml"
    write_grid(path, grown, CELL, COMMAND)

    assert path.read_text().splitlines()[0] == f"# Generated by `{COMMAND}`; run it again instead of editing this file"
    assert grown.additions
    assert read_grid(path, CELL) == grown


def test_grid_file_place():
    assert grid_path(CELL).parts[-3:] == ("pinmargin", "grids", f"{CELL}.toml")


def test_grid_file_missing(tmp_path):
    with pytest.raises(GridError, match="does not exist"):
        read_grid(tmp_path / f"{CELL}.toml")


def test_grid_file_of_another_cell(grown, tmp_path):
    path = tmp_path / "grid.toml"
    write_grid(path, grown, "DFFLQNx1_ASAP7_75t_R", COMMAND)

    with pytest.raises(GridError, match="not of DFFHQNx1"):
        read_grid(path, CELL)


@pytest.mark.parametrize("name, message", [
    ("characterize_grid_garbled.toml", "characterize_grid_garbled.toml: Invalid value"),
    ("characterize_grid_not_increasing.toml", "index_2 must increase"),
    ("characterize_grid_no_header.toml", "first line"),
    ("characterize_grid_foreign_addition.toml", "does not hold"),
    ("characterize_grid_incomplete_addition.toml", "incomplete or unreadable"),
])
def test_grid_file_refused(cases, name, message):
    with pytest.raises(GridError, match=message):
        read_grid(cases / name, CELL)


def test_grid_case_file_reads(cases):
    grid = read_grid(cases / "characterize_grid_good.toml", CELL)

    assert grid.index_1 == (5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 240.0, 320.0)
    assert grid.additions[0].value == 240.0


# Starting load index of a cell

def test_load_index_of_a_cell_with_its_own_entry():
    from pinmargin.characterize.grid_growth import load_index

    settings = {"index_2": [0.36, 46.08], "index_2_cells": {"DFFHQNx3_ASAP7_75t_L": [0.36, 92.16]}}

    assert load_index(settings, "DFFHQNx3_ASAP7_75t_L") == [0.36, 92.16]
    assert load_index(settings, "DFFHQNx1_ASAP7_75t_R") == [0.36, 46.08]


@pytest.mark.parametrize("settings, message", [
    ({"index_2_cells": {}}, "index_2"),
    ({"index_2": [0.36, 46.08], "index_2_cells": [0.36]}, "index_2_cells must be a table of cell names"),
])
def test_load_index_without_a_default_or_of_a_garbled_table_fails(settings, message):
    from pinmargin.characterize.grid_growth import load_index
    from pinmargin.config import ConfigError

    with pytest.raises(ConfigError, match=message):
        load_index(settings, "DFFHQNx1_ASAP7_75t_R")
