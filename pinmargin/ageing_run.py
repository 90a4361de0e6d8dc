# Ageing run

import sys
from collections.abc import Callable
from pathlib import Path

from . import calibration
from . import config as config_module
from .ageing import Clock, assign_shifts, classify_cells, write_netlist
from .cells import CHARACTERISED, load as load_description
from .kit import check_condition
from .report import run_identity
from .report.classification import write_classification_report
from .ring.oscillator import Condition
from .session import Setup, log
from .structure import cross_check


def ageing_clock(config: dict) -> Clock:
    ageing = config_module.require(config, "ageing", "configuration")
    values = {key: config_module.require(ageing, key, "ageing")
              for key in ("clock_period_ns", "clock_slew_ps", "cycles", "sample_step_ps")}
    return Clock(values["clock_period_ns"] * 1e-9, values["clock_slew_ps"] * 1e-12, int(values["cycles"]),
                 values["sample_step_ps"] * 1e-12)


def aged_condition(config: dict) -> Condition:
    """Stress supply of the aged corners and the stress temperature."""
    corners = config.get("corner", [])
    for corner in corners:
        config_module.check_corner(corner)
    supplies = sorted({float(corner["vdd"]) for corner in corners if corner["netlist"] == "aged"})
    if len(supplies) != 1:
        raise config_module.ConfigError(f"the aged corners must share one supply, not {supplies}")
    stress_temp = float(config_module.require(config["ageing"], "stress_temp", "ageing"))
    check_condition(supplies[0], stress_temp, "aged corner vdd", "[ageing] stress_temp")
    return Condition(supplies[0], stress_temp)


def classify_held_states(setup: Setup, names, clock: Clock, condition: Condition):
    """Classify every cell and held state; returns (cell, held state, netlist, description, stresses)."""
    jobs = []
    for name in names:
        description = load_description(name)
        cell = setup.cell(name)
        description.check_netlist(cell)
        jobs += [(description, cell, held_state) for held_state in sorted(description.held)]
    stresses = classify_cells(jobs, condition, clock, setup.models, setup.runner)
    return [(description.name, held_state, cell, description, found)
            for (description, cell, held_state), found in zip(jobs, stresses)]


def classify_and_check(setup: Setup, names, condition: Condition):
    """Classify every cell and held state and run the structural cross-check on each."""
    results = classify_held_states(setup, names, ageing_clock(setup.config), condition)
    violations = []
    for name, held_state, cell, description, stresses in results:
        found = cross_check(cell, stresses, condition.vdd, description.clock)
        classes = {key: sum(1 for stress in stresses if stress.stress_class == key) for key in ("DC", "AC", "unstressed")}
        log(f"{name} held {held_state}: {classes['DC']} DC, {classes['AC']} AC, {classes['unstressed']} unstressed, "
            f"{len(found)} cross-check violations")
        violations += found
    return results, violations


def age_cells(config: dict, cells: list[str] | None, sample: str | None, build: Path, report: Path,
              open_setup: Callable[[], Setup]) -> int:
    """Classify, write an aged netlist for every cell and corner, and write the classification report.

    The kit and runner are opened only after the configuration and the cells check out.
    """
    identity = run_identity(sys.argv[1:])
    ageing = config_module.require(config, "ageing", "configuration")
    years = float(config_module.require(ageing, "years", "ageing"))
    calibration_path = Path(config["calibration"]["path"])
    cal = calibration.load(calibration_path)
    condition = aged_condition(config)
    names = cells or (config_module.sample_cells(config, sample) if sample else list(CHARACTERISED))
    for name in names:
        load_description(name)
    setup = open_setup()

    # Classify, check, then give each device its shift
    results, violations = classify_and_check(setup, names, condition)
    netlists, shifts = {}, {}
    for name, held_state, cell, _, stresses in results:
        assign_shifts(stresses, cal, years, condition.vdd)
        netlists[name] = cell
        shifts[name, held_state] = {stress.name: stress.shift_mv for stress in stresses}

    # Write a netlist for every cell and corner
    written = []
    folder = build / "netlists"
    for corner in config.get("corner", []):
        for name in names:
            aged = shifts[name, corner["held"]] if corner["netlist"] == "aged" else {}
            path = folder / corner["name"] / f"{name}.sp"
            write_netlist(path, netlists[name], aged, netlist_header(name, corner["name"], identity))
            written.append(path)
    log(f"{len(written)} netlists written under {folder}")

    report_rows = [(name, held_state, stresses) for name, held_state, _, _, stresses in results]
    report.parent.mkdir(parents=True, exist_ok=True)
    write_classification_report(report, identity, condition, ageing_clock(config), years, calibration_path,
                                report_rows, violations, written)
    log(f"report written to {report}")
    for violation in violations:
        log(f"cross-check: {violation}")
    return 1 if violations else 0


def netlist_header(cell: str, corner: str, identity: dict) -> list[str]:
    """Provenance lines of an aged netlist. They are SPICE comments, which the deck key leaves out, so a new
    commit alone does not empty the cache."""
    return [f"{cell} for corner {corner}, generated by `{identity['command']}`",
            f"at commit {identity['commit']}; gate sources hold the threshold shifts in volts"]


def check_stress(config: dict, cells: list[str] | None, open_setup: Callable[[], Setup]) -> int:
    """Classify every cell and held state and print the outcome of the structural cross-check."""
    condition = aged_condition(config)
    names = cells or list(CHARACTERISED)
    for name in names:
        load_description(name)
    setup = open_setup()
    results, violations = classify_and_check(setup, names, condition)
    for violation in violations:
        print(f"cross-check failed: {violation}")
    if not violations:
        print(f"cross-check passed: {len(results)} cells and held states")
    return 1 if violations else 0
