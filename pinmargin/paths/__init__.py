# Whole timed paths

from dataclasses import dataclass

EDGES = ("rise", "fall")


class PathError(RuntimeError):
    pass


@dataclass(frozen=True)
class PathFigures:
    """The flop-to-flop path for one data edge at the capture D, in ps.

    Times are taken between 50% crossings. The arrival runs from the launch CLK to the capture D. The
    setup interval is the least delay of the capture CLK edge after the launch CLK edge that meets
    setup, and the hold delay the largest that meets hold.
    """

    edge: str
    arrival_ps: float
    setup_interval_ps: float
    hold_delay_ps: float
