# Library data between characterisation and the Liberty writer

from dataclasses import dataclass, field


@dataclass(frozen=True)
class Table:
    """A two-axis NLDM table in library units: index_1 input transition (ps), index_2 load (fF), values[i][j]."""

    index_1: tuple[float, ...]
    index_2: tuple[float, ...]
    values: tuple[tuple[float, ...], ...]


@dataclass(frozen=True)
class TimingArc:
    """One timing group of an output pin."""

    related_pin: str
    timing_type: str
    timing_sense: str
    cell_rise: Table
    cell_fall: Table
    rise_transition: Table
    fall_transition: Table
    when: str | None = None


@dataclass(frozen=True)
class ConstraintTable:
    """A constraint table in ps: index_1 constrained (data) pin transition, index_2 related (clock) pin transition."""

    index_1: tuple[float, ...]
    index_2: tuple[float, ...]
    values: tuple[tuple[float, ...], ...]


@dataclass(frozen=True)
class ConstraintArc:
    """A setup or hold timing group of an input pin; rise_constraint is for the data pin rising."""

    related_pin: str
    timing_type: str
    rise_constraint: ConstraintTable
    fall_constraint: ConstraintTable
    when: str | None = None
    sdf_cond: str | None = None


@dataclass(frozen=True)
class InputPin:
    name: str
    rise_capacitance_ff: float
    fall_capacitance_ff: float
    clock: bool = False
    constraints: tuple[ConstraintArc, ...] = ()

    @property
    def capacitance_ff(self) -> float:
        return max(self.rise_capacitance_ff, self.fall_capacitance_ff)


@dataclass(frozen=True)
class OutputPin:
    name: str
    function: str
    max_capacitance_ff: float
    arcs: tuple[TimingArc, ...]


@dataclass(frozen=True)
class LeakageState:
    when: str
    power_pw: float


@dataclass(frozen=True)
class CellModel:
    """A characterised sequential cell; ff holds the variables, clocked_on and next_state of the description."""

    name: str
    area_um2: float
    ff: dict
    inputs: tuple[InputPin, ...]
    outputs: tuple[OutputPin, ...]
    leakage: tuple[LeakageState, ...] = field(default_factory=tuple)

    @property
    def cell_leakage_power_pw(self) -> float:
        if not self.leakage:
            raise ValueError(f"{self.name} has no leakage states")
        return sum(state.power_pw for state in self.leakage) / len(self.leakage)
