# BTI-sensitive and BTI-insensitive ring oscillators

from dataclasses import dataclass

from ..netlist import CellNetlist, device_on_pin, rail_and_output_devices
from ..spice import CELL_FILE, Deck, render
from ..stress import BtiLaw, is_stressed, law_kind, overdrive

WIRINGS = ("sensitive", "insensitive")


@dataclass(frozen=True)
class Condition:
    vdd: float
    temp: float


class Ring:
    """An odd chain of two-input cells with one pin on the previous stage and one on the enable."""

    def __init__(self, kind: str, cell: CellNetlist, stages: int, models: str):
        if kind not in ("pbti", "nbti"):
            raise ValueError(f"unknown ring kind {kind!r}")
        if stages < 3 or stages % 2 == 0:
            raise ValueError(f"a ring needs an odd number of stages of at least 3, not {stages}")
        self.kind = kind
        self.cell = cell
        self.stages = stages
        self.models = models
        self.polarity = "nmos" if kind == "pbti" else "pmos"
        self.rail_pin, self.output_pin = rail_and_output_devices(cell, self.polarity)
        self.enable_net = "en" if kind == "pbti" else "enb"

    # stopped: NAND with EN low holds every output high, NOR with ENB high holds every output low
    def stop_level(self, vdd: float) -> float:
        return 0.0 if self.kind == "pbti" else vdd

    def run_level(self, vdd: float) -> float:
        return vdd if self.kind == "pbti" else 0.0

    def pins(self, wiring: str) -> tuple[str, str]:
        """Return (pin on the previous stage, pin on the enable)."""
        if wiring == "sensitive":
            return self.rail_pin, self.output_pin
        if wiring == "insensitive":
            return self.output_pin, self.rail_pin
        raise ValueError(f"unknown wiring {wiring!r}")

    def enable_device(self, wiring: str) -> str:
        return device_on_pin(self.cell, self.polarity, self.pins(wiring)[1])

    def instances(self, wiring: str) -> list[str]:
        previous_pin, enable_pin = self.pins(wiring)
        lines = []
        for stage in range(1, self.stages + 1):
            previous = self.stages if stage == 1 else stage - 1
            connection = {"VSS": "vss", "VDD": "vdd", previous_pin: f"n{previous}", enable_pin: self.enable_net, "Y": f"n{stage}"}
            missing = [port for port in self.cell.ports if port not in connection]
            if missing:
                raise ValueError(f"{self.cell.cell}: ring cannot connect ports {missing}")
            lines.append(f"x{stage} " + " ".join(connection[port] for port in self.cell.ports) + f" {self.cell.cell}")
        return lines

    def title(self, wiring: str, what: str) -> str:
        return f"{self.cell.cell} {self.kind.upper()} ring, {wiring} wiring, {self.stages} stages, {what}"

    def operating_point_deck(self, wiring: str, condition: Condition) -> Deck:
        probes = []
        measures = []
        for name, device in self.cell.devices.items():
            for terminal, node in (("g", device.gate_pin), ("d", device.drain), ("s", device.source)):
                label = f"v{terminal}_{name}".lower()
                probes.append((label, self._stage_node(node)))
                measures.append(label)
        return render(
            "ring_op.sp.j2", f"{self.kind}_{wiring}_op", measures, files={CELL_FILE: self.cell.text()},
            title=self.title(wiring, "stopped, operating point"), models=self.models, netlist=CELL_FILE,
            temp=condition.temp, vdd=condition.vdd, enable_net=self.enable_net,
            enable_level=self.stop_level(condition.vdd), instances=self.instances(wiring), probes=probes,
        )

    def _stage_node(self, node: str) -> str:
        """Name a node of the first stage as ngspice sees it from the top level."""
        if node in self.cell.ports:
            previous_pin, enable_pin = self.pins("sensitive")
            top = {"VSS": "vss", "VDD": "vdd", "Y": "n1"}
            if node in top:
                return top[node]
            raise ValueError(f"pin {node} of stage 1 depends on the wiring; probe the device node instead")
        return f"x1.{node}".lower()

    def overdrives(self, operating_point: dict[str, float]) -> dict[str, float]:
        result = {}
        for name, device in self.cell.devices.items():
            values = [operating_point[f"v{terminal}_{name}".lower()] for terminal in "gds"]
            result[name] = overdrive(device.polarity, *values)
        return result

    def stressed_devices(self, overdrives: dict[str, float], vdd: float, polarity: str | None = None) -> list[str]:
        return [
            name for name, value in overdrives.items()
            if is_stressed(value, vdd) and (polarity is None or self.cell.devices[name].polarity == polarity)
        ]

    def planted_shifts(self, laws: dict[str, BtiLaw], overdrives: dict[str, float], time_s: float, vdd: float) -> dict[str, float]:
        """Shift of every device after time_s of stopped-ring stress at vdd, each by the law of its polarity."""
        return {
            name: laws[law_kind(self.cell.devices[name].polarity)].shift(time_s, value, vdd)
            for name, value in overdrives.items()
        }

    def transient_deck(self, wiring: str, condition: Condition, shifts_v: dict[str, float], stop_s: float,
                       step_ps: float, settle: int, periods: int, label: str) -> Deck:
        initial = [(f"n{stage}", 0.0 if stage % 2 else condition.vdd) for stage in range(1, self.stages + 1)]
        return render(
            "ring.sp.j2", f"{self.kind}_{wiring}_{label}", ["freq", "tper"],
            files={CELL_FILE: self.cell.text(shifts_v)},
            title=self.title(wiring, label), models=self.models, netlist=CELL_FILE, temp=f"{condition.temp:.6g}",
            vdd=round(condition.vdd, 9), enable_net=self.enable_net, enable_level=round(self.run_level(condition.vdd), 9),
            instances=self.instances(wiring), initial=initial, step=f"{step_ps:g}p", stop=f"{stop_s * 1e9:.4g}n",
            probe="n1", settle=settle, periods=periods,
        )
