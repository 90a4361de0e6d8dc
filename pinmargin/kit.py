# Kit access

import os
from dataclasses import dataclass
from pathlib import Path

KNOWN_KITS = ("asap7",)

# Vt letters with a shipped sequential library, and the flavour name in its file name
SHIPPED_VTS = {"R": "RVT", "L": "LVT"}


class KitError(RuntimeError):
    pass


@dataclass(frozen=True)
class Kit:
    name: str
    pdk_root: Path
    flow_home: Path | None

    @property
    def root(self) -> Path:
        return self.pdk_root / self.name

    def netlist(self, vt: str = "R") -> Path:
        return self.require(self.root / "netlist" / f"asap7sc7p5t_28_{vt}.sp")

    def cdl(self, vt: str = "R") -> Path:
        return self.require(self.root / "netlist" / f"asap7sc7p5t_28_{vt}.cdl")

    def models(self, process: str = "tt") -> Path:
        return self.require(self.root / "models" / "ngspice" / f"7nm_{process.upper()}.pm")

    def osdi(self) -> Path:
        return self.require(self.root / "models" / "osdi" / "bsimcmg.osdi")

    def shipped_liberty(self, vt: str, process: str) -> Path:
        if not isinstance(vt, str) or vt not in SHIPPED_VTS:
            raise KitError(f"no shipped sequential library is known for Vt {vt!r}; "
                           f"the known Vts are {', '.join(SHIPPED_VTS)}")
        if self.flow_home is None:
            raise KitError("FLOW_HOME is not set; the shipped Liberty headers live under $FLOW_HOME/platforms/asap7")
        name = f"asap7sc7p5t_SEQ_{SHIPPED_VTS[vt]}_{process.upper()}_nldm_220123.lib"
        return self.require(self.flow_home / "platforms" / "asap7" / "lib" / "NLDM" / name)

    @staticmethod
    def require(path: Path) -> Path:
        if not path.is_file():
            raise KitError(f"kit file missing: {path}")
        return path


def cell_vt(cell: str) -> str:
    """Return the Vt letter of an ASAP7 cell name (R, L or SL)."""
    suffix = cell.rsplit("_", 1)[-1]
    if suffix not in ("R", "L", "SL"):
        raise KitError(f"cannot tell the Vt flavour of cell {cell!r}")
    return suffix


def open_kit(name: str = "asap7", environ=None) -> Kit:
    environ = os.environ if environ is None else environ
    if name not in KNOWN_KITS:
        raise KitError(f"unknown kit {name!r}; this project supports {', '.join(KNOWN_KITS)}")

    pdk_root = environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set; it must point at the folder that holds asap7/")
    root = Path(pdk_root)
    if not (root / name).is_dir():
        raise KitError(f"kit folder missing: {root / name} (from PDK_ROOT)")

    flow_home = environ.get("FLOW_HOME")
    return Kit(name=name, pdk_root=root, flow_home=Path(flow_home) if flow_home else None)


# The supplies and temperatures the kit's model cards are used at here: the corner supplies
# (0.63 to 0.77 V) and the ring stress supplies up to 1.0 V with margin, and -40 to 125 C, the
# span of the corner table. Outside it the BSIM-CMG cards are far from the 0.7 V they were fitted at.
SUPPLY_RANGE_V = (0.5, 1.1)
TEMPERATURE_RANGE_C = (-40.0, 125.0)


def check_condition(vdd: float, temp: float, vdd_option: str, temp_option: str) -> None:
    """Refuse a supply or temperature outside the range the kit's models serve here."""
    low, high = SUPPLY_RANGE_V
    if not low <= vdd <= high:
        raise KitError(f"{vdd_option} = {vdd:g} V lies outside the supply range of the kit models here, "
                       f"{low:g} to {high:g} V")
    low, high = TEMPERATURE_RANGE_C
    if not low <= temp <= high:
        raise KitError(f"{temp_option} = {temp:g} C lies outside the temperature range of the kit models here, "
                       f"{low:g} to {high:g} C")
