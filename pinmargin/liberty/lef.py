# Cell area from the kit LEF

import re
from decimal import Decimal, InvalidOperation
from pathlib import Path


class LefError(ValueError):
    pass


LEF_NAMES = {"R": "asap7sc7p5t_28_R_1x_220121a.lef", "L": "asap7sc7p5t_28_L_1x_220121a.lef"}
SIZE = re.compile(r"^SIZE\s+(\S+)\s+BY\s+(\S+)\s*;$")


def kit_lef(kit, vt: str) -> Path:
    """Path of the kit's cell LEF for Vt letter R or L."""
    if vt not in LEF_NAMES:
        raise LefError(f"no cell LEF for Vt {vt!r}; known Vt letters are {', '.join(LEF_NAMES)}")
    if kit.flow_home is None:
        raise LefError("FLOW_HOME is not set; the cell LEF lives under $FLOW_HOME/platforms/asap7/lef")
    path = Path(kit.flow_home) / "platforms" / "asap7" / "lef" / LEF_NAMES[vt]
    if not path.is_file():
        raise LefError(f"cell LEF missing: {path}")
    return path


def _size(path: Path, number: int, text: str) -> Decimal:
    match = SIZE.match(text)
    if not match:
        raise LefError(f"{path}:{number}: cannot read {text!r} as SIZE width BY height ;")
    try:
        width, height = Decimal(match.group(1)), Decimal(match.group(2))
    except InvalidOperation:
        raise LefError(f"{path}:{number}: SIZE {match.group(1)} BY {match.group(2)} holds a value "
                       "that is not a number") from None
    if not (width.is_finite() and height.is_finite() and width > 0 and height > 0):
        raise LefError(f"{path}:{number}: SIZE {width} BY {height} must be positive")
    # Decimal keeps the product exact, so 1.08 BY 0.27 gives 0.2916 and not 0.29160000000000003
    return width * height


def macro_area_um2(lef_path: Path, macro: str) -> float:
    """Area in um^2 from the SIZE line of one MACRO."""
    path = Path(lef_path)
    if not path.is_file():
        raise LefError(f"LEF file missing: {path} (looking for macro {macro})")

    area = None
    inside = False
    opened = 0
    with path.open(encoding="utf-8", errors="replace") as handle:
        for number, line in enumerate(handle, start=1):
            text = line.split("#", 1)[0].strip()
            words = text.split()
            if not words:
                continue

            # Find the macro
            if not inside:
                if words[:2] == ["MACRO", macro]:
                    if opened:
                        raise LefError(f"{path}:{number}: macro {macro} is defined again, first on line {opened}")
                    if len(words) != 2:
                        raise LefError(f"{path}:{number}: cannot read {text!r} as MACRO {macro}")
                    inside = True
                    opened = number
                continue

            # Read its SIZE up to its END
            if words == ["END", macro]:
                inside = False
            elif words[0] == "SIZE":
                if area is not None:
                    raise LefError(f"{path}:{number}: macro {macro} has a second SIZE line")
                area = _size(path, number, text)
            elif words[0] == "MACRO":
                raise LefError(f"{path}:{number}: macro {macro} from line {opened} has no END {macro}")

    if not opened:
        raise LefError(f"macro {macro} not found in {path}")
    if inside:
        raise LefError(f"{path}:{opened}: macro {macro} has no END {macro}")
    if area is None:
        raise LefError(f"{path}:{opened}: macro {macro} has no SIZE line")
    return float(area)
