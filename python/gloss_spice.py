"""Decks of the command benches, written into the run folder with the corner's header and netlist, and run."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PROJECT_INCLUDE = re.compile(r"^\.include\s+\$ROOT/(\S+)\s*$", re.MULTILINE | re.IGNORECASE)
LOG_ERROR = re.compile(r"^\s*error\b|timestep too small|no such vector|fatal", re.IGNORECASE | re.MULTILINE)


class DeckError(Exception):
    pass


def _inline(text, depth=0):
    # d_cosim reads its sim_args as they stand, so a project file holding $ROOT is inlined
    if depth > 4:
        raise DeckError("includes nested too deep")

    def expand(match):
        path = ROOT / match.group(1)
        if not path.is_file():
            raise DeckError(f"missing include: {path}")
        return _inline(path.read_text(), depth + 1).rstrip("\n")

    return PROJECT_INCLUDE.sub(expand, text).replace("$ROOT", str(ROOT))


def write_deck(source, folder, header, netlist, replacements=()):
    """The deck with the corner's header and netlist in place of header.spice and cells.spice."""
    text = Path(source).read_text()
    for placeholder in (".include header.spice", ".include cells.spice"):
        if placeholder not in text:
            raise DeckError(f"{source} has no line {placeholder!r}")
    text = text.replace(".include header.spice", f".include {header}")
    text = text.replace(".include cells.spice", f".include {netlist}")
    for old, new in replacements:
        if old not in text:
            raise DeckError(f"{source} has no {old!r} to replace")
        text = text.replace(old, new)
    text = _inline(text).replace("$PDK_ROOT", os.environ["PDK_ROOT"])
    deck = Path(folder) / Path(source).name
    deck.write_text(text)
    return deck


def simulate(deck):
    """Runs ngspice on a written deck in its folder; the log's lines, or DeckError on any failure."""
    deck = Path(deck)
    log = deck.with_suffix(".log")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True)
    text = result.stdout + result.stderr
    log.write_text(text)
    if result.returncode != 0:
        raise DeckError(f"ngspice exited {result.returncode} on {deck.name} (log in {log})")
    error = LOG_ERROR.search(text)
    if error:
        line = text[error.start():text.find("\n", error.start())]
        raise DeckError(f"{deck.name}: {line.strip()} (log in {log})")
    return text.splitlines()
