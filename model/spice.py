"""ngspice runs for the command benches, on the header and netlist that signoff hands over."""

import os
import re
import resource
import subprocess
import time
from pathlib import Path

import numpy as np

ABORTS = re.compile(r"(?im)^\s*(error\b|fatal\b|.*simulation\(s\) aborted|.*timestep too small|"
                    r".*interrupted due to error|.*no such vector|.*unable to open)")


class SimulationFailed(RuntimeError):
    pass


class TimedOut(SimulationFailed):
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


# Newton needs more than its default 100 iterations for the bias block's operating point at ff, where ref
# rests and the switched-capacitor node x is held only by junctions
BIAS_NEWTON = ".option itl1=500"


def run(deck, name, minutes=30):
    """Run one deck in the bench folder and return its log. Any abort raises, since ngspice still exits 0."""
    return start(deck, name).wait(minutes)


def run_together(decks, minutes=30):
    """Run a few decks {name: text} side by side, one ngspice process each, and return {name: log}."""
    runs = [start(deck, name) for name, deck in decks.items()]
    logs, failures = {}, []
    for index, job in enumerate(runs):
        try:
            logs[job.name] = job.wait(minutes)
        except TimedOut:
            for other in runs[index + 1:]:
                other.process.kill()
            raise
        except SimulationFailed as error:
            failures.append(str(error))
    if failures:
        raise SimulationFailed("; ".join(failures))
    return logs


class Run:
    """One ngspice process working in the bench folder."""

    def __init__(self, deck, name):
        self.name = name
        place = folder()
        path = place / f"{name}.sp"
        path.write_text(deck if deck.rstrip().endswith(".end") else deck + "\n.end\n")
        self.log = place / f"{name}.log"
        self.began = time.monotonic()

        # Output goes straight to the log, because a pipe read only at wait() stalls ngspice once it fills
        with open(self.log, "w") as log:
            self.process = subprocess.Popen(["ngspice", "-b", str(path)], cwd=place, text=True,
                                            stdout=log, stderr=subprocess.STDOUT)
        print(f"* ngspice {name} started", flush=True)

    def wait(self, minutes=30):
        try:
            self.process.wait(timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            self.process.kill()
            self.process.wait()
            raise TimedOut(f"{self.name}: ngspice ran past {minutes} minutes") from None
        text = self.log.read_text(errors="replace")
        print(f"* ngspice {self.name} ended after {time.monotonic() - self.began:.0f} s", flush=True)
        bad = [line.strip() for line in text.splitlines() if ABORTS.match(line)]
        if self.process.returncode != 0 or bad:
            raise SimulationFailed(f"{self.name}: ngspice failed "
                                   f"({bad[:2] or 'exit code ' + str(self.process.returncode)}); see {self.log}")
        return text


def start(deck, name):
    """Start one deck and return its Run, whose wait() gives the log."""
    return Run(deck, name)


def node_names(netlist, name):
    """Every node voltage of a netlist (no .control, no .end), from a one-step run that lists them.

    Device-internal nodes (with #) are left out, because .ic cannot set them.
    """
    text = run(netlist + "\n.control\ntran 1p 1p 0 1p uic\ndisplay\nquit\n.endc\n", name, minutes=10)
    return listed_nodes(text, name)


def listed_nodes(text, name):
    """Node voltages in the vector list that ngspice's display prints, device-internal nodes left out."""
    names = re.findall(r"(?m)^\s+(\S+)\s*: voltage, real", text)
    names = [node for node in names if "#" not in node]
    if not names:
        raise SimulationFailed(f"{name}: ngspice listed no node voltages")
    return names


def snapshot_lines(nodes, table):
    """.control lines that write every node's voltage at the last time point, one "v(node)[last] = value" a line."""
    lines = ["let last = length(time) - 1"]
    for index in range(0, len(nodes), 40):
        chunk = " ".join(f"v({node})[last]" for node in nodes[index:index + 40])
        lines.append(f"print {chunk} {'>' if index == 0 else '>>'} {table}")
    return lines


def read_snapshot(path, nodes):
    """The node voltages that snapshot_lines wrote, as {node: volts}. Fails unless every node is there."""
    path = Path(path)
    if not path.exists():
        raise SimulationFailed(f"{path} was not written")
    values = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"\s*v\((.+)\)\[last\]\s*=\s*(\S+)\s*", line)
        if match:
            values[match[1]] = float(match[2])
    missing = [node for node in nodes if node.lower() not in {key.lower() for key in values}]
    if missing:
        raise SimulationFailed(f"{path} lacks {len(missing)} nodes, among them {missing[:3]}")
    return values


def initial_conditions(values, per_line=12):
    """.ic lines for {node: volts}."""
    items = [f"v({node})={value:.9g}" for node, value in values.items()]
    return "\n".join(".ic " + " ".join(items[index:index + per_line]) for index in range(0, len(items), per_line))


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

    # wrdata prints time to numdgt digits, so two steps closer than that print the same time; the later is kept
    keep = np.append(data[1:, 0] != data[:-1, 0], True)
    data = data[keep]
    return data[:, 0], [data[:, 2 * index + 1] for index in range(columns)]


def cpu_minutes():
    """CPU time of every ngspice run of this bench so far, in minutes."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60


def subcircuit_span(lines, cell):
    """First and last line index of subcircuit cell in a netlist's lines (its .subckt and .ends)."""
    opening = re.compile(rf"(?i)^\s*\.subckt\s+{cell}\s")
    begin = next((index for index, line in enumerate(lines) if opening.match(line)), None)
    if begin is None:
        raise SimulationFailed(f"the netlist holds no subcircuit {cell}")
    end = next((index for index in range(begin, len(lines)) if lines[index].strip().lower().startswith(".ends")), None)
    if end is None:
        raise SimulationFailed(f"subcircuit {cell} has no .ends")
    return begin, end
