# Grid growth run

import sys
from collections.abc import Callable
from pathlib import Path

from .. import config as config_module
from ..cells import load as load_description
from ..report import run_identity
from ..session import Setup, log
from .grid import grid_path, write_grid
from .sample import (constraint_grid_path, constraint_groups, constraint_settings, find_corner, grow_cell_grid,
                     grow_constraint_grid)


def load_index(settings: dict, cell: str) -> list:
    """The starting load index of a cell: its own entry of [characterize.index_2_cells], or index_2."""
    own = settings.get("index_2_cells", {})
    if not isinstance(own, dict):
        raise config_module.ConfigError("[characterize] index_2_cells must be a table of cell names")
    if cell in own:
        return own[cell]
    return config_module.require(settings, "index_2", "characterize")


def grow_grids(config: dict, cells: list[str] | None, corner_name: str | None, groups: list[str] | None,
               build: Path, open_setup: Callable[[], Setup]) -> int:
    """Grow the delay, setup and hold grids of each cell at one corner and write them into the package.

    The kit and runner are opened only after the configuration and the cells check out.
    """
    identity = run_identity(sys.argv[1:])
    settings = config_module.require(config, "characterize", "configuration")
    corner = find_corner(config, corner_name or config_module.require(settings, "grid_corner", "characterize"))
    config_module.check_corner(corner)
    names = cells or config.get("sample", {}).get("ci", {}).get("cells", [])
    for name in names:
        load_description(name)
    index_1 = config_module.require(settings, "index_1", "characterize")
    constraint = config_module.require(config, "constraint", "configuration")
    constraint_index = [config_module.require(constraint, key, "constraint") for key in ("index_1", "index_2")]
    groups = groups or ["delay", "setup", "hold"]
    setup = open_setup()
    command = f"{identity['command']}` at commit `{identity['commit']}"
    for name in names:
        description = load_description(name)
        if "delay" in groups:
            log(f"{name}: growing the delay grid at {corner['name']}")
            grid = grow_cell_grid(setup.runner, setup.kit, build, corner, name, index_1, load_index(settings, name),
                                  log=log)
            path = grid_path(name)
            write_grid(path, grid, name, command)
            log(f"{name}: {len(grid.index_1)} x {len(grid.index_2)} delay grid, {len(grid.additions)} index values "
                f"added, written to {path}")
        for pin in description.constrained:
            for kind, timing_type in constraint_groups(description):
                if kind not in groups:
                    continue
                log(f"{name}: growing the {pin} {timing_type} grid at {corner['name']}")
                grid = grow_constraint_grid(setup.runner, setup.kit, build, corner, name, kind,
                                            *constraint_index, constraint_settings(config), log=log, pin=pin)
                path = constraint_grid_path(description, pin, timing_type)
                write_grid(path, grid, name, command, axes="constraint")
                log(f"{name}: {len(grid.index_1)} x {len(grid.index_2)} {pin} {timing_type} grid, "
                    f"{len(grid.additions)} index values added, written to {path}")
    return 0
