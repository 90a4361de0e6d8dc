# Figures of a signoff report

import hashlib
import json
import math
import os
import re
from dataclasses import dataclass
from pathlib import Path


class SignoffReportError(ValueError):
    pass


@dataclass(frozen=True)
class SignoffFigure:
    """One figure of a signoff run, with the verdict of that run and the report it was read from."""

    name: str
    value: float
    verdict: str
    report: Path


def constraint_median_name(corner: str) -> str:
    return f"kit_median_error_{corner}_constraints_pct"


def constraint_median_formation(name: str, own_points: int | None = None) -> str:
    """How signoff forms its constraint median, as read from its reference CSV."""
    points = "the index points" if own_points is None else f"the {own_points} index points"
    return (f"Signoff's figure `{name}` is taken at {points} of pinmargin's own tables, with the kit's table "
            "interpolated there, in percent of the kit's value, where a kit value of zero counts as the largest "
            "error. The two sets of points differ, so the two medians differ.")


def signoff_report_path(configuration: str) -> Path:
    """Where signoff keeps the report of a configuration named after its file."""
    return Path("build") / "signoff" / Path(configuration).stem / "report.json"


_PROVENANCE = re.compile(r"\A\s*/\*.*?\*/", re.DOTALL)


def liberty_body(text: str) -> str:
    """A Liberty text without its opening comment, which names the command and commit that wrote it."""
    return _PROVENANCE.sub("", text, count=1).lstrip()


class JudgedLibraries:
    """The Liberty files that a signoff report judged, checked against its inputs when it is opened.

    A library written again afterwards keeps the report's figures only if everything but its opening
    comment is unchanged. A missing or garbled report, a missing section or figure, and a library that
    the report did not judge or judged with other content all fail.
    """

    def __init__(self, report: Path, libraries):
        self.report = Path(report)
        if not self.report.is_file():
            raise SignoffReportError(f"signoff report {self.report} does not exist")
        try:
            data = json.loads(self.report.read_text())
        except json.JSONDecodeError as error:
            raise SignoffReportError(f"signoff report {self.report} is not JSON: {error}") from None
        if not isinstance(data, dict):
            raise SignoffReportError(f"signoff report {self.report} holds no table at its top")
        for section in ("figures", "inputs"):
            if not isinstance(data.get(section), dict):
                raise SignoffReportError(f"signoff report {self.report} has no {section} section")
        self.figures = data["figures"]
        self.verdict = str(data.get("verdict", ""))

        # Check that signoff judged these very files, and keep their tables
        self.bodies = {}
        for library in libraries:
            key = os.path.relpath(library)
            recorded = data["inputs"].get(key)
            if recorded is None:
                raise SignoffReportError(f"signoff report {self.report} did not judge {key}")
            if not Path(library).is_file():
                raise SignoffReportError(f"{key}, which signoff report {self.report} judged, does not exist")
            content = Path(library).read_bytes()
            if hashlib.sha256(content).hexdigest() != recorded:
                raise SignoffReportError(f"signoff report {self.report} judged another {key} than the one on disk")
            self.bodies[key] = liberty_body(content.decode(errors="replace"))

    def figure(self, name: str, libraries) -> SignoffFigure:
        """A figure of the report, for libraries whose tables are those it judged."""
        for library in libraries:
            key = os.path.relpath(library)
            if key not in self.bodies:
                raise SignoffReportError(f"{key} was not checked against signoff report {self.report}")
            if not Path(library).is_file() or liberty_body(Path(library).read_text(errors="replace")) != self.bodies[key]:
                raise SignoffReportError(f"{key} was written again with other content than signoff report "
                                         f"{self.report} judged")
        if name not in self.figures:
            raise SignoffReportError(f"signoff report {self.report} has no figure {name}")
        value = self.figures[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SignoffReportError(f"signoff report {self.report}: figure {name} is {value!r}, not a finite number")
        return SignoffFigure(name, float(value), self.verdict, self.report)
