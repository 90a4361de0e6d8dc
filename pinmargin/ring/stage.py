# One-stage delay of a ring cell

from dataclasses import dataclass

from ..jobs import Runner
from ..spice import Deck, render
from .oscillator import CELL_FILE, Condition, Ring

STAGE_MEASURES = ("tphl", "tplh", "tstage")


@dataclass(frozen=True)
class StageDelay:
    rise_s: float
    fall_s: float
    average_s: float

    def ring_frequency_hz(self, stages: int) -> float:
        return 1 / (2 * stages * self.average_s)


def stage_instances(ring: Ring, wiring: str) -> tuple[list[str], str, str, str]:
    """Chain a driver, the measured stage, its load and the load's own load.

    Nodes of the measured stage carry its pin names. Returns the instance lines with the input,
    enable and output nodes of the measured stage.
    """
    previous_pin, enable_pin = ring.pins(wiring)
    input_node, enable_node, output_node = previous_pin.lower(), enable_pin.lower(), "y"
    chain = [("driver", "ramp", input_node), ("stage", input_node, output_node),
             ("load", output_node, "y_load"), ("end", "y_load", "y_end")]

    lines = []
    for name, driven_by, drives in chain:
        connection = {"VSS": "vss", "VDD": "vdd", previous_pin: driven_by, enable_pin: enable_node, "Y": drives}
        missing = [port for port in ring.cell.ports if port not in connection]
        if missing:
            raise ValueError(f"{ring.cell.cell}: stage deck cannot connect ports {missing}")
        lines.append(f"x_{name} " + " ".join(connection[port] for port in ring.cell.ports) + f" {ring.cell.cell}")
    return lines, input_node, enable_node, output_node


def stage_delay_deck(ring: Ring, wiring: str, condition: Condition, shifts_v: dict[str, float] | None = None,
                     step_ps: float = 1.0, slew_ps: float = 10.0, width_ps: float = 100.0) -> Deck:
    instances, input_node, enable_node, output_node = stage_instances(ring, wiring)
    delay_ps = 2 * slew_ps
    period_ps = 2 * (delay_ps + slew_ps + width_ps)
    title = f"{ring.cell.cell} {ring.kind.upper()} stage delay, {wiring} wiring"
    return render(
        "stage_delay.sp.j2", f"{ring.kind}_{wiring}_stage", STAGE_MEASURES, files={CELL_FILE: ring.cell.text(shifts_v)},
        title=title, models=ring.models, netlist=CELL_FILE, temp=f"{condition.temp:.6g}", vdd=round(condition.vdd, 9),
        enable_node=enable_node, enable_level=round(ring.run_level(condition.vdd), 9), instances=instances,
        input_node=input_node, output_node=output_node, delay=f"{delay_ps:g}p", slew=f"{slew_ps:g}p",
        width=f"{width_ps:g}p", period=f"{period_ps:g}p", step=f"{step_ps:g}p", stop=f"{period_ps:g}p",
    )


def measure_stage_delay(runner: Runner, ring: Ring, wiring: str, condition: Condition,
                        shifts_v: dict[str, float] | None = None, step_ps: float = 1.0) -> StageDelay:
    """Average the rising and falling delay of one stage, each taken at VDD/2."""
    deck = stage_delay_deck(ring, wiring, condition, shifts_v, step_ps)
    values = runner.run([deck], label=f"{ring.kind} stage delay")[0]
    return StageDelay(rise_s=values["tplh"], fall_s=values["tphl"], average_s=values["tstage"])
