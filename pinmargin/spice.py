# ngspice decks, runs and results

import functools
import hashlib
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import jinja2

DECK_DIR = Path(__file__).parent / "decks"
CELL_FILE = "cell.sp"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE_LINE = re.compile(rf"^\s*([A-Za-z_][\w.]*)\s*=\s*({NUMBER})(?:\s|$)")
FAILED_LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*failed", re.IGNORECASE)
ERROR_LINE = re.compile(
    r"(^\s*error\b|\berror:|\bfatal\b|timestep too small|simulation\(s\) aborted|"
    r"circuit not parsed|unknown (subckt|model|parameter)|could not find|no such (vector|file)|"
    r"measure .* failed|singular matrix|gmin stepping failed|source stepping failed)",
    re.IGNORECASE,
)


class SpiceError(RuntimeError):
    pass


@dataclass(frozen=True)
class Deck:
    """A rendered deck with the files it needs beside it in its run folder."""

    name: str
    text: str
    measures: tuple[str, ...]
    files: tuple[tuple[str, str], ...] = ()

    def __post_init__(self):
        title = self.text.split("\n", 1)[0].strip()
        if not title or title.startswith("."):
            raise SpiceError(f"deck {self.name} must start with a title line")


@functools.lru_cache(maxsize=1)
def _environment() -> jinja2.Environment:
    return jinja2.Environment(
        loader=jinja2.FileSystemLoader(str(DECK_DIR)),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
        trim_blocks=True,
        lstrip_blocks=True,
    )


def render(template: str, name: str, measures, files: dict[str, str] | None = None, **values) -> Deck:
    text = _environment().get_template(template).render(**values)
    return Deck(name, text, tuple(measures), tuple(sorted((files or {}).items())))


@dataclass(frozen=True)
class Simulator:
    """The ngspice set-up that every deck shares: binary, OSDI file and .spiceinit."""

    osdi: str
    binary: str = "ngspice"

    @property
    def spiceinit(self) -> str:
        return f"osdi {self.osdi}\nset num_threads=1\n"

    @functools.cached_property
    def version(self) -> str:
        path = shutil.which(self.binary)
        if path is None:
            raise SpiceError(f"{self.binary} is not on PATH")
        result = subprocess.run([path, "-v"], capture_output=True, text=True, stdin=subprocess.DEVNULL)
        lines = [line.strip("* ").strip() for line in result.stdout.splitlines() if "ngspice-" in line.lower()]
        if not lines:
            raise SpiceError(f"{self.binary} -v printed no version")
        return lines[0].split(":")[0].strip()


_INCLUDE = re.compile(r"^\s*\.(?:include|inc|lib)\s+(\"[^\"]+\"|'[^']+'|\S+)", re.IGNORECASE | re.MULTILINE)


def included_files(text: str) -> list[str]:
    return [match.group(1).strip("\"'") for match in _INCLUDE.finditer(text)]


@functools.lru_cache(maxsize=256)
def _file_digest(path: str, mtime_ns: int, size: int) -> tuple[str, str]:
    data = Path(path).read_bytes()
    return hashlib.sha256(data).hexdigest(), data.decode(errors="replace")


def file_digest(path: Path) -> tuple[str, str]:
    stat = path.stat()
    return _file_digest(str(path), stat.st_mtime_ns, stat.st_size)


def simulated_lines(text: str) -> str:
    """The lines of an included SPICE file that ngspice reads, without its comment lines."""
    return "\n".join(line for line in text.splitlines() if not line.lstrip().startswith("*"))


@functools.lru_cache(maxsize=256)
def _include_digest(path: str, mtime_ns: int, size: int) -> tuple[str, str]:
    content = Path(path).read_bytes().decode(errors="replace")
    return hashlib.sha256(simulated_lines(content).encode()).hexdigest(), content


def include_digest(path: Path) -> tuple[str, str]:
    """Hash an included file without its comment lines, so that a provenance header alone keeps the key."""
    stat = path.stat()
    return _include_digest(str(path), stat.st_mtime_ns, stat.st_size)


def deck_key(deck: Deck, simulator: Simulator) -> str:
    """Hash the deck, every file it includes (followed recursively, comment lines left out), the .spiceinit,
    OSDI and ngspice."""
    digest = hashlib.sha256()
    digest.update(deck.text.encode())
    local = dict(deck.files)
    pending = [(name, None) for name in included_files(deck.text)]
    seen: set[str] = set()
    while pending:
        name, parent = pending.pop(0)
        if name in local:
            if name in seen:
                continue
            seen.add(name)
            digest.update(f"\0file {name}\0".encode() + local[name].encode())
            pending.extend((child, None) for child in included_files(local[name]))
            continue
        path = Path(name) if os.path.isabs(name) else (parent or Path.cwd()) / name
        key = str(path)
        if key in seen:
            continue
        seen.add(key)
        if not path.is_file():
            raise SpiceError(f"deck {deck.name} includes {name}, which does not exist")
        hexdigest, content = include_digest(path)
        digest.update(f"\0include {key}\0{hexdigest}".encode())
        pending.extend((child, path.parent) for child in included_files(content))
    for name, content in deck.files:
        if name not in seen:
            digest.update(f"\0file {name}\0".encode() + content.encode())
    digest.update(simulator.spiceinit.encode())
    digest.update(file_digest(Path(simulator.osdi))[0].encode())
    digest.update(simulator.version.encode())
    return digest.hexdigest()


def parse_output(output: str, measures, where: str) -> dict[str, float]:
    """Read name = value lines; any error, failed or missing measure raises."""
    lines = output.splitlines()
    tail = "\n".join(lines[-15:])
    for line in lines:
        failed = FAILED_LINE.match(line)
        if failed:
            raise SpiceError(f"{where}: measure {failed.group(1)} failed\n{tail}")
        if ERROR_LINE.search(line):
            raise SpiceError(f"{where}: ngspice reported: {line.strip()}\n{tail}")
    values: dict[str, float] = {}
    for line in lines:
        match = VALUE_LINE.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    result = {}
    for name in measures:
        if name.lower() not in values:
            raise SpiceError(f"{where}: no value for {name}\n{tail}")
        result[name] = values[name.lower()]
    return result


def run_deck(deck: Deck, folder: Path, simulator: Simulator) -> dict[str, float]:
    """Write the deck and its .spiceinit into a fresh folder and run ngspice in batch mode."""
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(simulator.spiceinit)
    for name, content in deck.files:
        (folder / name).write_text(content)
    path = folder / "deck.sp"
    path.write_text(deck.text)

    binary = shutil.which(simulator.binary)
    if binary is None:
        raise SpiceError(f"{simulator.binary} is not on PATH")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(
        [binary, "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
        stdin=subprocess.DEVNULL, env=environment,
    )
    output = result.stdout + "\n" + result.stderr
    (folder / "ngspice.out").write_text(output)
    if result.returncode != 0:
        tail = "\n".join(output.strip().splitlines()[-15:])
        raise SpiceError(f"{path}: ngspice exited with {result.returncode}\n{tail}")
    return parse_output(output, deck.measures, str(path))
