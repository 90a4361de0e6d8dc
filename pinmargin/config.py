# Configuration

import tomllib
from pathlib import Path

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
