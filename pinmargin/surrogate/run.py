# Surrogate run

import math
import time
from dataclasses import dataclass, field, replace
from pathlib import Path

from .. import calibration as calibration_module
from .. import config as config_module
from ..ageing import classify_cells
from ..ageing_run import aged_condition, ageing_clock
from ..cells import load as load_description
from ..characterize.constraint import (EDGES, arc_name, arc_search, entry_benches, output_edge, point_label,
                                       seed_guess, slowest_point)
from ..characterize.constraint_search import PointResult, Settings, point_search, run_searches
from ..characterize.delay import clock_to_q_deck, read_edge
from ..characterize.grid import read_grid
from ..characterize.sample import (committed_tables, constraint_grid_path, constraint_groups,
                                   constraint_key, constraint_settings, find_corner, library_path)
from ..characterize.testbench import CharacterizationError, open_testbench
from ..characterize.unseen import unseen_error
from ..liberty.model import ConstraintTable
from ..liberty.table import interpolate
from ..netlist import CellNetlist
from ..spice import Deck, included_files
from ..structure import cross_check
from .model import Surrogate, fit_surrogate
from .plan import Box, PlanPoint, sampling_plan, unseen_plan
from .states import (AgeingState, Shares, check_held_netlist, device_shares, scaled_netlist, state_shifts)

QN_EDGES = ("rise", "fall")


class SurrogateRunError(CharacterizationError):
    pass


class CrossCheckFailed(SurrogateRunError):
    def __init__(self, violations: list[str]):
        self.violations = violations
        super().__init__(f"the stress cross-check failed with {len(violations)} violations")


class SlowdownFailed(SurrogateRunError):
    def __init__(self, failures: list[str]):
        self.failures = failures
        super().__init__(f"the ageing check failed at {len(failures)} points")


@dataclass(frozen=True)
class SurrogateSettings:
    cell: str
    corner: str
    years: tuple[float, ...]
    stress_vdds: tuple[float, ...]
    box_factor: float
    plan_points: int
    plan_seed: int
    unseen_seed: int
    unseen_points: int
    random_state: int
    restarts: int
    committed_lib_dir: str = "lib/ci"


def surrogate_settings(config: dict, unseen: int | None = None, cell: str | None = None,
                       corner: str | None = None) -> SurrogateSettings:
    """The [surrogate] section, with the unseen points, cell and corner of the command line where given."""
    section = config_module.require(config, "surrogate", "configuration")

    def value(key):
        return config_module.require(section, key, "surrogate")

    def whole(key, least):
        number = value(key)
        if isinstance(number, bool) or not isinstance(number, int) or number < least:
            raise config_module.ConfigError(f"[surrogate] {key} must be a whole number of at least {least}, "
                                            f"not {number!r}")
        return number

    def numbers(key):
        found = value(key)
        if not isinstance(found, list) or not found or any(
                isinstance(item, bool) or not isinstance(item, (int, float)) or not item > 0 for item in found):
            raise config_module.ConfigError(f"[surrogate] {key} must be a list of positive numbers, not {found!r}")
        return tuple(float(item) for item in found)

    factor = value("box_factor")
    if isinstance(factor, bool) or not isinstance(factor, (int, float)) or not factor >= 1:
        raise config_module.ConfigError(f"[surrogate] box_factor must be a number of at least 1, not {factor!r}")
    folder = value("committed_lib_dir")
    if not isinstance(folder, str) or not folder:
        raise config_module.ConfigError(f"[surrogate] committed_lib_dir must name a folder, not {folder!r}")
    settings = SurrogateSettings(
        cell=cell or value("cell"), corner=corner or value("corner"), years=numbers("years"),
        stress_vdds=numbers("stress_vdds"), box_factor=float(factor), plan_points=whole("plan_points", 17),
        plan_seed=whole("plan_seed", 0), unseen_seed=whole("unseen_seed", 0),
        unseen_points=whole("unseen_points", 1) if unseen is None else unseen, random_state=whole("random_state", 0),
        restarts=whole("restarts", 0), committed_lib_dir=folder)
    points = settings.unseen_points
    if isinstance(points, bool) or not isinstance(points, int) or points < 1:
        raise config_module.ConfigError(f"the surrogate needs a whole number of unseen points of at least 1, "
                                        f"not {points!r}")
    if settings.unseen_seed == settings.plan_seed:
        raise config_module.ConfigError("[surrogate] unseen_seed must differ from plan_seed, or the unseen points "
                                        "would be those of the plan")
    return settings


class LocalNetlists:
    """A runner that puts each netlist a deck includes by a local name beside the deck.

    The deck key then holds the netlist's text and no path, so that a copy of the project in another
    folder reads the same results from its cache.
    """

    def __init__(self, runner, files: dict[str, str]):
        self.runner = runner
        self.files = files

    def attach(self, deck: Deck) -> Deck:
        names = [name for name in included_files(deck.text) if name in self.files]
        files = dict(deck.files)
        files.update((name, self.files[name]) for name in names)
        return Deck(deck.name, deck.text, deck.measures, tuple(sorted(files.items())))

    def run(self, decks: list[Deck], label: str = "ngspice") -> list[dict[str, float]]:
        return self.runner.run([self.attach(deck) for deck in decks], label=label)


def netlist_name(cell: str, nmos_mv: float, pmos_mv: float) -> str:
    return f"{cell}_n{nmos_mv:.3f}_p{pmos_mv:.3f}.sp"


@dataclass(frozen=True)
class TableSpec:
    """One constraint table of the cell: its key, committed grid, box and the written table that guides it."""

    key: tuple
    kind: str
    edge: str
    pin: str
    when: str | None
    index_1: tuple[float, ...]
    index_2: tuple[float, ...]
    box: Box
    guide: ConstraintTable | None

    @property
    def name(self) -> str:
        state = "" if self.when is None else f" when {self.when}"
        return f"{self.pin}{state} {arc_name(self.kind, self.edge)}"


@dataclass(frozen=True)
class SlowdownCheck:
    """Nominal clock-to-output of both output edges at a point's clock slew, aged and with no shift."""

    point: PlanPoint
    aged_ps: tuple[float, float]
    fresh_ps: tuple[float, float]

    @property
    def growth_ps(self) -> float:
        return sum(self.aged_ps) - sum(self.fresh_ps)

    @property
    def shifted(self) -> bool:
        return self.point.nmos_mv > 0 or self.point.pmos_mv > 0

    @property
    def passes(self) -> bool:
        """A shifted point must be slower in the sum of both edges; one without shift runs the same decks."""
        return self.growth_ps > 0 if self.shifted else self.growth_ps == 0


@dataclass(frozen=True)
class Bisection:
    point: PlanPoint
    result: PointResult

    @property
    def value_ps(self) -> float:
        return self.result.pushout


@dataclass(frozen=True)
class UnseenCheck:
    point: PlanPoint
    bisection_ps: float
    table_ps: float
    fit_ps: float

    @property
    def table_ratio(self) -> float:
        return unseen_error(self.table_ps, self.bisection_ps)

    @property
    def fit_ratio(self) -> float:
        return unseen_error(self.fit_ps, self.bisection_ps)


@dataclass
class TableResult:
    spec: TableSpec
    training: list[Bisection]
    unseen: list[Bisection]
    surrogate: Surrogate
    checks: list[UnseenCheck]

    @property
    def worst(self) -> UnseenCheck:
        return max(self.checks, key=lambda check: check.table_ratio)

    @property
    def worst_ratio(self) -> float:
        return self.worst.table_ratio

    @property
    def worst_fit_ratio(self) -> float:
        return max(check.fit_ratio for check in self.checks)

    @property
    def runs(self) -> int:
        return sum(bisection.result.runs for bisection in self.training + self.unseen)


@dataclass
class SurrogateRun:
    settings: SurrogateSettings
    cell: str
    corner: str
    held_state: int
    vdd: float
    temp: float
    shares: Shares
    held_shifts: tuple[float, float]
    states: list[tuple[AgeingState, float, float]]
    tables: list[TableResult]
    slowdown: list[SlowdownCheck]
    starts: dict[str, str]
    noise_ps: float = 0.0
    seconds: float = 0.0
    decks: int = 0
    cached: int = 0
    cpu_s: float = 0.0
    notes: list[str] = field(default_factory=list)

    @property
    def bisections(self) -> int:
        return sum(len(table.training) + len(table.unseen) for table in self.tables)

    @property
    def direct_bisections(self) -> int:
        """Bisections of a direct search of the same tables at every state of the plan."""
        return len(self.states) * sum(len(table.spec.index_1) * len(table.spec.index_2) for table in self.tables)

    def worst(self, kind: str, fit: bool = False) -> float:
        ratios = [table.worst_fit_ratio if fit else table.worst_ratio for table in self.tables
                  if table.spec.kind == kind]
        if not ratios:
            raise SurrogateRunError(f"no {kind} table in the surrogate run")
        return max(ratios)

    def figures(self) -> dict[str, float]:
        runs = sum(table.runs for table in self.tables)
        figures = {f"{kind}_worst_ratio": self.worst(kind) for kind in ("setup", "hold")}
        figures.update({f"{kind}_worst_fit_ratio": self.worst(kind, fit=True) for kind in ("setup", "hold")})
        figures.update(bisections=self.bisections, direct_bisections=self.direct_bisections,
                       saving=self.direct_bisections / self.bisections, runs_per_point=runs / self.bisections,
                       least_growth_ps=min(check.growth_ps for check in self.slowdown if check.shifted))
        return figures


def bisection_spread_ps(settings: Settings) -> float:
    """The standard deviation of a value anywhere in a bisection's last bracket, the fit's white noise."""
    return settings.tolerance_ps / math.sqrt(12)


def _c2q_key(netlist: str, state: str, clock_ps: float, edge: str) -> tuple:
    return netlist, state, clock_ps, edge


def plan_tables(config: dict, description, corner: dict, settings: SurrogateSettings, top: tuple[float, float],
                log=print) -> tuple[list[TableSpec], str]:
    """Every constraint table of the cell on its committed grid, with the committed Liberty's table to guide it."""
    committed_path = library_path(Path(settings.committed_lib_dir), corner["name"])
    committed, start = committed_tables(committed_path, description, corner)
    log(f"{description.name} surrogate searches start {start}")
    specs = []
    for pin in description.constrained:
        for kind, timing_type in constraint_groups(description):
            grid = read_grid(constraint_grid_path(description, pin, timing_type), description.name)
            box = Box((grid.index_1[0], grid.index_1[-1]), (grid.index_2[0], grid.index_2[-1]), top[0], top[1])
            for entry in description.entries(pin):
                for edge in EDGES:
                    key = constraint_key(entry, kind, edge)
                    guide = committed.get(key)
                    if guide is not None and (guide.index_1, guide.index_2) != (grid.index_1, grid.index_2):
                        log(f"{description.name} {pin} {arc_name(kind, edge)}: the committed table is not on the "
                            f"committed grid, so its searches start from the bracket")
                        guide = None
                    specs.append(TableSpec(key, kind, edge, pin, entry.when, tuple(grid.index_1),
                                           tuple(grid.index_2), box, guide))
    return specs, str(start)


def held_state_shares(runner, config: dict, description, held: CellNetlist, held_state: int, models: str,
                      where: str) -> tuple[Shares, tuple[float, float], calibration_module.Calibration]:
    """Cross-check the held state's stress classes, take each device's share and check them against the held
    netlist; returns the shares, the held netlist's two largest shifts and the calibration."""
    fresh = CellNetlist.from_text(held.text({name: 0.0 for name in held.devices}), description.name,
                                  "zero-shift netlist")
    stress_condition = aged_condition(config)
    stresses = classify_cells([(description, fresh, held_state)], stress_condition, ageing_clock(config), models,
                              runner)[0]
    violations = cross_check(fresh, stresses, stress_condition.vdd, description.clock)
    if violations:
        raise CrossCheckFailed(violations)
    cal = calibration_module.load(Path(config["calibration"]["path"]))
    shares = device_shares(stresses, cal, stress_condition.vdd, description.name, held_state)
    years = float(config_module.require(config["ageing"], "years", "ageing"))
    held_shifts = state_shifts(cal, shares, AgeingState(years, stress_condition.vdd))
    check_held_netlist(held, shares, *held_shifts, where)
    return shares, held_shifts, cal


def slowdown_checks(local: LocalNetlists, base, points: list[PlanPoint], settings: Settings) -> list[SlowdownCheck]:
    """Nominal clock-to-output of both output edges at each point's clock slew, aged and with no shift, at the
    settings' load. The netlists are those of LocalNetlists, named by netlist_name."""
    cell = base.cell
    zero = netlist_name(cell, 0.0, 0.0)
    decks = {}
    for point in points:
        for name in (netlist_name(cell, point.nmos_mv, point.pmos_mv), zero):
            for edge in QN_EDGES:
                decks.setdefault((name, point.clock_ps, edge),
                                 clock_to_q_deck(replace(base, netlist=Path(name)), point.clock_ps, settings.load_ff,
                                                 edge, settings.step_ps))
    keys = list(decks)
    results = local.run([decks[key] for key in keys], label=f"{cell} nominal clock to output, aged and unshifted")
    c2q = {key: read_edge(values, key[2], base.vdd, decks[key].name)[0] for key, values in zip(keys, results)}
    checks = []
    for point in points:
        name = netlist_name(cell, point.nmos_mv, point.pmos_mv)
        checks.append(SlowdownCheck(point, tuple(c2q[name, point.clock_ps, edge] for edge in QN_EDGES),
                                    tuple(c2q[zero, point.clock_ps, edge] for edge in QN_EDGES)))
    return checks


def slowdown_text(check: SlowdownCheck, output: str) -> str:
    point = check.point
    return (f"at D {point.data_ps:g} ps, CLK {point.clock_ps:g} ps, NMOS {point.nmos_mv:g} mV, PMOS {point.pmos_mv:g} "
            f"mV: clock-to-{output} rise plus fall is {sum(check.aged_ps):.3f} ps against {sum(check.fresh_ps):.3f} ps "
            f"with no shift")


def run_surrogate(runner, config: dict, settings: SurrogateSettings, netlist_path: Path, models: str, vdd: float,
                  temp: float, log=print) -> SurrogateRun:
    """Cross-check the held state's stress, sample, check that ageing slows the cell, bisect, fit and judge."""
    started = time.monotonic()
    description = load_description(settings.cell)
    corner = find_corner(config, settings.corner)
    if corner.get("netlist") != "aged":
        raise SurrogateRunError(f"corner {settings.corner} has no aged netlist, so it holds no state to scale")
    if abs(float(corner["vdd"]) - vdd) > 1e-9 or abs(float(corner["temp"]) - temp) > 1e-9:
        raise SurrogateRunError(f"the cell is timed at {vdd:g} V and {temp:g} C, not at corner {settings.corner}'s "
                                f"{corner['vdd']:g} V and {corner['temp']:g} C")
    held_state = int(corner["held"])
    held = CellNetlist.from_file(netlist_path, settings.cell)
    description.check_netlist(held)

    shares, held_shifts, cal = held_state_shares(runner, config, description, held, held_state, models, str(netlist_path))
    log(f"{settings.cell} held at {held_state}: stress cross-check passed")
    states = [(state, *state_shifts(cal, shares, state))
              for state in (AgeingState(y, v) for y in settings.years for v in settings.stress_vdds)]
    top = (settings.box_factor * max(nmos for _, nmos, _ in states),
           settings.box_factor * max(pmos for _, _, pmos in states))
    log(f"box: NMOS 0 to {top[0]:.3f} mV, PMOS 0 to {top[1]:.3f} mV ({settings.box_factor:g} times the largest "
        f"of {len(states)} states)")

    # Draw each table's plan and unseen points
    specs, start = plan_tables(config, description, corner, settings, top, log)
    plans = {}
    for spec in specs:
        plan = sampling_plan(spec.box, settings.plan_points, settings.plan_seed)
        unseen = unseen_plan(spec.box, settings.unseen_points, settings.unseen_seed, spec.index_1, spec.index_2, plan)
        plans[spec.key] = (plan, unseen)
    distinct = {}
    for plan, unseen in plans.values():
        for point in plan + unseen:
            distinct.setdefault(point.coordinates, point)
    points = list(distinct)
    log(f"{len(specs)} tables, {settings.plan_points} plan and {settings.unseen_points} unseen points each, "
        f"{len(points)} distinct points")

    # Write the netlist of every point and the zero-shift one
    files = {netlist_name(settings.cell, 0.0, 0.0): scaled_netlist(held, held_shifts, 0.0, 0.0)}
    for _, _, nmos, pmos in points:
        files.setdefault(netlist_name(settings.cell, nmos, pmos), scaled_netlist(held, held_shifts, nmos, pmos))
    local = LocalNetlists(runner, files)
    base = open_testbench(netlist_path, models, vdd, temp, settings.cell)
    search_settings = constraint_settings(config)

    def bench(nmos, pmos, state=base):
        return replace(state, netlist=Path(netlist_name(settings.cell, nmos, pmos)))

    # Check that ageing slows the cell at every point, then time each search state's own edge
    slowdown = slowdown_checks(local, base, list(distinct.values()), search_settings)
    failures = [slowdown_text(check, base.output_pin) for check in slowdown if not check.passes]
    if failures:
        raise SlowdownFailed(failures)
    log(f"ageing check passed at {len(slowdown)} points, least growth "
        f"{min((check.growth_ps for check in slowdown if check.shifted), default=math.nan):.3f} ps")
    decks = {}
    for spec in specs:
        entry = next(entry for entry in description.entries(spec.pin) if entry.when == spec.when)
        for state in entry_benches(base, entry):
            for data, clock, nmos, pmos in points:
                edge = output_edge(state, spec.kind, spec.edge)
                decks.setdefault(_c2q_key(netlist_name(settings.cell, nmos, pmos), state.state_label, clock, edge),
                                 clock_to_q_deck(bench(nmos, pmos, state), clock, search_settings.load_ff, edge,
                                                 search_settings.step_ps))
    keys = list(decks)
    results = local.run([decks[key] for key in keys], label=f"{settings.cell} nominal clock to output")
    c2q = {key: read_edge(values, key[3], vdd, decks[key].name)[0] for key, values in zip(keys, results)}

    # Bisect every table at its plan and unseen points under the pushout criterion
    searches, owners = [], []
    for spec in specs:
        entry = next(entry for entry in description.entries(spec.pin) if entry.when == spec.when)
        plan, unseen = plans[spec.key]
        for position, point in enumerate(plan + unseen):
            name = netlist_name(settings.cell, point.nmos_mv, point.pmos_mv)
            for state in entry_benches(base, entry):
                aged = bench(point.nmos_mv, point.pmos_mv, state)
                edge = output_edge(state, spec.kind, spec.edge)
                nominal = {(spec.kind, spec.edge, point.clock_ps):
                           c2q[_c2q_key(name, state.state_label, point.clock_ps, edge)]}
                label = (f"{point_label(state, spec.kind, spec.edge, point.slews)}, NMOS {point.nmos_mv:g} mV, "
                         f"PMOS {point.pmos_mv:g} mV")
                guess = None if spec.guide is None else seed_guess(spec.guide, point.slews)
                steps = point_search(point.slews, label, search_settings, guess, pass_fail=False)
                searches.append(arc_search(label, steps, aged, spec.kind, spec.edge, nominal, search_settings))
                owners.append((spec.key, position))
    found = run_searches(local, searches, log, label=f"{settings.cell} surrogate bisections")
    by_point: dict[tuple, list[PointResult]] = {}
    for owner, result in zip(owners, found):
        by_point.setdefault(owner, []).append(result)

    # Fit each table and judge its written table at the unseen points
    tables = []
    for spec in specs:
        plan, unseen = plans[spec.key]
        bisections = [Bisection(point, slowest_point(by_point[spec.key, position]))
                      for position, point in enumerate(plan + unseen)]
        training, checked = bisections[:len(plan)], bisections[len(plan):]
        surrogate = fit_surrogate([bisection.point for bisection in training],
                                  [bisection.value_ps for bisection in training], spec.box, settings.plan_points,
                                  settings.random_state, settings.restarts, bisection_spread_ps(search_settings))
        checks = []
        for bisection in checked:
            point = bisection.point
            written = surrogate.table(spec.index_1, spec.index_2, point.nmos_mv, point.pmos_mv)
            table_ps = interpolate(written, point.data_ps, point.clock_ps, f"{spec.name} written at {point.shifts}")
            fit_ps = float(surrogate.predict([point.coordinates])[0])
            checks.append(UnseenCheck(point, bisection.value_ps, table_ps, fit_ps))
        table = TableResult(spec, training, checked, surrogate, checks)
        tables.append(table)
        log(f"{spec.name}: worst |table - bisection| {table.worst_ratio:.3f} of the bound, fit "
            f"{table.worst_fit_ratio:.3f}, {table.runs} runs")
    run = SurrogateRun(settings, settings.cell, settings.corner, held_state, vdd, temp, shares, held_shifts, states,
                       tables, slowdown, {spec.name: start for spec in specs}, bisection_spread_ps(search_settings))
    run.seconds = time.monotonic() - started
    return run
