"""ngspice runs for the command benches, on the header and netlist that signoff hands over."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

ABORTS = re.compile(r"(?im)^\s*(error\b|fatal\b|.*simulation\(s\) aborted|.*timestep too small|"
                    r".*interrupted due to error|.*no such vector|.*unable to open)")


class SimulationFailed(RuntimeError):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SimulationFailed(f"{name} is not set: run this bench through signoff")
    return value


def corner():
    """The corner's name, supply, temperature and parameters as signoff sets them."""
    return {
        "name": environment("SIGNOFF_CORNER"),
        "vdd": float(environment("SIGNOFF_VDD")),
        "temp": float(environment("SIGNOFF_TEMP")),
        "res_scale": float(environment("SIGNOFF_RES_SCALE")),
        "cap_scale": float(environment("SIGNOFF_CAP_SCALE")),
        "seed": os.environ.get("SIGNOFF_SEED", ""),
    }


def folder():
    return Path(environment("SIGNOFF_DIR"))


def preamble():
    """Lines that load the corner's models and parameters, then the cells under test."""
    header = Path(environment("SIGNOFF_HEADER"))
    netlist = Path(environment("SIGNOFF_NETLIST"))
    return f'.include "{header}"\n.include "{netlist}"\n'


def run(deck, name, minutes=30):
    """Run one deck in the bench folder and return its log. Any abort raises, since ngspice still exits 0."""
    return run_together({name: deck}, minutes)[name]


def run_together(decks, minutes=30):
    """Run a few decks {name: text} side by side, one ngspice process each, and return {name: log}."""
    place = folder()
    started = {}
    for name, deck in decks.items():
        path = place / f"{name}.sp"
        path.write_text(deck if deck.rstrip().endswith(".end") else deck + "\n.end\n")
        started[name] = subprocess.Popen(["ngspice", "-b", str(path)], cwd=place, text=True,
                                         stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    logs, failures = {}, []
    for name, process in started.items():
        try:
            text, _ = process.communicate(timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            for other in started.values():
                other.kill()
            raise SimulationFailed(f"{name}: ngspice ran past {minutes} minutes") from None
        log = place / f"{name}.log"
        log.write_text(text)
        bad = [line.strip() for line in text.splitlines() if ABORTS.match(line)]
        if process.returncode != 0 or bad:
            failures.append(f"{name}: ngspice failed ({bad[:2] or 'exit code ' + str(process.returncode)}); see {log}")
        logs[name] = text
    if failures:
        raise SimulationFailed("; ".join(failures))
    return logs


def read_table(path, columns):
    """Columns written by wrdata (value pairs of scale and vector). Fails on a missing, short or ragged file."""
    path = Path(path)
    if not path.exists():
        raise SimulationFailed(f"{path} was not written")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SimulationFailed(f"{path} is garbled: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != 2 * columns:
        raise SimulationFailed(f"{path} holds {data.shape} values, not {columns} vectors")
    return data[:, 0], [data[:, 2 * index + 1] for index in range(columns)]
