# Configuration

import tomllib
from pathlib import Path

from .kit import check_condition

DEFAULT = Path(__file__).resolve().parent.parent / "config" / "asap7.toml"


class ConfigError(ValueError):
    pass


def load(path: Path | None = None) -> dict:
    path = Path(path) if path else DEFAULT
    if not path.is_file():
        raise ConfigError(f"configuration file missing: {path}")
    try:
        config = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ConfigError(f"{path}: {error}") from None
    for section in ("bti", "ring", "inverter"):
        if section not in config:
            raise ConfigError(f"{path}: section [{section}] missing")
    return config


def require(table: dict, key: str, where: str):
    if key not in table:
        raise ConfigError(f"[{where}] has no {key}")
    return table[key]


def sample_table(config: dict, name: str) -> dict:
    samples = config.get("sample", {})
    if name not in samples:
        raise ConfigError(f"no [sample.{name}] in the configuration; samples: {', '.join(samples) or 'none'}")
    return samples[name]


def sample_cells(config: dict, name: str) -> list[str]:
    return list(require(sample_table(config, name), "cells", f"sample.{name}"))


def check_corner(corner: dict) -> None:
    check_condition(float(corner["vdd"]), float(corner["temp"]), f"corner {corner['name']} vdd",
                    f"corner {corner['name']} temp")


def kit_corners(config: dict, corners) -> list[str]:
    """The fresh corners among these that the kit's shipped tables describe: those without unlike_kit."""
    known = {corner["name"]: corner for corner in config.get("corner", [])}
    found = []
    for name in corners:
        if name not in known:
            raise ConfigError(f"no corner {name} in the configuration; corners: {', '.join(known)}")
        corner = known[name]
        if corner.get("netlist") == "fresh" and "unlike_kit" not in corner:
            found.append(name)
    return found
