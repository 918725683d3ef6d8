# ============================================================================
# ngspice.py    running a deck under signoff's header and netlist
# ============================================================================

import os
import re
import resource
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# Lines of an ngspice log that void a run
FATAL = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                   r"no such vector|unable to open|cannot open|could not find", re.I | re.M)

# d_cosim cannot abandon a time step, so Icarus reports the analog step that
# ngspice rejects after an input event as a time reversal of some tens of ps.
# These lines are counted, not fatal; the DWA check of every period judges
# whether the logic's outputs stayed right.
REVERSAL = re.compile(r"^Error: time reversal \(\S+\) in Icarus Shim VPI!$", re.M)


class SimulationError(RuntimeError):
    """An ngspice run that failed or wrote a log with an error in it."""


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"{name} is not set: run this bench through signoff")
    return value


def deck_body(path, replace=None):
    """The deck without its title and .end, its includes made absolute."""
    path = Path(path)
    lines = path.read_text().split("\n")[1:]
    body = []
    for line in lines:
        match = re.match(r"(?i)^\s*\.include\s+(\S+)", line)
        if match:
            line = f".include {(path.parent / match[1]).resolve()}"
        if line.strip().lower() == ".end":
            continue
        for name, value in (replace or {}).items():
            line = re.sub(rf"(?i)^(\.param\s+{name}\s*=\s*)\S+", rf"\g<1>{value}", line)
        body.append(line)
    return "\n".join(body)


def deck_parameter(path, name):
    """A plain number given to name on a .param line of the deck."""
    text = Path(path).read_text()
    match = re.search(rf"(?im)^\.param\s+{name}\s*=\s*([-+\d.eE]+)([a-z]*)\s*$", text)
    if not match:
        raise SimulationError(f"{path}: no .param {name} with a plain value")
    scale = {"": 1, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}.get(match[2].lower())
    if scale is None:
        raise SimulationError(f"{path}: .param {name} has an unknown suffix {match[2]}")
    return float(match[1]) * scale


def run(deck_text, folder, name):
    """Run one deck in folder; returns (log text, CPU seconds of ngspice)."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = log.read_text(errors="replace")
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    if done.returncode != 0:
        raise SimulationError(f"ngspice exited with {done.returncode}; see {log}")
    if found := FATAL.search(REVERSAL.sub("", text)):
        raise SimulationError(f"ngspice: {found.group(0).strip()}; see {log}")
    return text, cpu


def reversals(text):
    """How many time reversals Icarus reported in a log."""
    return len(REVERSAL.findall(text))


def measures(text):
    """{name: value} of the 'name = number' lines that meas and print wrote."""
    found = {}
    for name, value in re.findall(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\b", text):
        found[name.lower()] = float(value)
    for name in re.findall(r"(?im)^\s*(?:error: measure\s+|\.?meas\w*\s+\w+\s+)(\w+).*failed", text):
        found.pop(name.lower(), None)
    return found
