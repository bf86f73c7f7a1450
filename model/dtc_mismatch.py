"""DTC bit weights under threshold mismatch drawn from fixed seeds, and the nonlinearity left after per-stage gains."""

import os
import re
import sys
from pathlib import Path

import numpy as np

from model import measure, spice

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT / "benches") not in sys.path:
    sys.path.insert(0, str(ROOT / "benches"))

import dtc as dtc_bench  # noqa: E402

SEEDS = (1, 2, 3)
BITS = dtc_bench.BITS
STAGES = ((0, 1, 2), (3, 4, 5), (6, 7))
FULL = 2 ** BITS - 1
PERIOD = 1 / 4.5e9
BUDGET = 0.6e-12
STEP = 2e-12
SETTLE = 0.5e-9

# Every seed first runs code 0 and the eight bits alone, and the seed whose
# bits give the largest fundamental then runs the rest of its stage codes. A
# stage's codes exceed the sum of its bits by nearly the same amount on every
# seed (within about 0.2 ps at ff, where it is largest), so each other seed is
# estimated from its own bits plus that seed's excess. On the seeds checked
# (three at tt and ff, one at ss) the estimate lay between 9% under and 15%
# over the whole tables' fundamental. A seed whose estimate reaches
# CONTENDER of the largest whole-table fundamental also runs its stage codes,
# which leaves room for an estimate 20% low, and the worst seed is picked on
# whole tables alone.
CONTENDER = 0.8


# Netlist with mismatch

def mismatched_netlist(text, seed, sigma, cell="dtc"):
    """The netlist with every device of `cell` given its own DELVTRAND, drawn from the seed. Returns text and draws."""
    lines = text.splitlines()
    begin, end = spice.subcircuit_span(lines, cell)
    generator = np.random.default_rng(seed)
    draws = {}
    for index in range(begin + 1, end):
        line = lines[index]
        if not line[:1].upper() == "N":
            continue
        body, _, _ = line.partition("$")
        if "delvtrand" in body.lower():
            raise spice.SimulationFailed(f"{body.split()[0]} already carries a DELVTRAND")
        shift = float(generator.normal(0, sigma))
        draws[body.split()[0]] = shift
        lines[index] = f"{body.rstrip()} delvtrand={shift:.6g}"
    if not draws:
        raise spice.SimulationFailed(f"subcircuit {cell} has no devices to draw for")
    return "\n".join(lines) + "\n", draws


def mismatch_sigma():
    return float(spice.environment("SIGNOFF_MISMATCH_VT"))


# One seed on transistors

def seed_netlist(seed):
    """Where a seed's mismatched netlist is written in the bench folder."""
    return spice.folder() / f"netlist_seed{seed}.spice"


def seed_delays(seed, codes, sigma=None):
    """First-edge delay (s) of each code with the seed's mismatch, through the dtc bench's own runs."""
    bench = spice.corner()
    vdd = bench["vdd"]
    sigma = mismatch_sigma() if sigma is None else sigma
    original = os.environ["SIGNOFF_NETLIST"]
    text, draws = mismatched_netlist(Path(original).read_text(), seed, sigma)
    path = seed_netlist(seed)
    path.write_text(text)
    window = dtc_bench.WINDOW[bench["name"]]

    # The bench reads the netlist from the environment, so the seed's copy
    # stands in for it while its runs go. The runs are made shorter than the
    # bench's own. Against 1 ps and 1 ns of settling, 2 ps and 0.5 ns moved
    # seed 2's delays over code 0 by 0.14 ps at most (code 255) and its
    # fundamental from 0.260 to 0.258 ps at tt, and the fundamental from 0.481
    # to 0.489 ps at ff, for half the CPU time.
    os.environ["SIGNOFF_NETLIST"] = str(path)
    kept = dtc_bench.STEP, dtc_bench.SETTLE
    dtc_bench.STEP, dtc_bench.SETTLE = STEP, SETTLE
    try:
        delays = {}
        for code in codes:
            part = dtc_bench.simulate(vdd, code, window)
            delays[code] = dtc_bench.delay(part, vdd, code)
    finally:
        os.environ["SIGNOFF_NETLIST"] = original
        dtc_bench.STEP, dtc_bench.SETTLE = kept
    return delays, draws


# Analysis

def stage_code_list():
    """Code 0 and every code of one stage with the others at zero."""
    codes = [0]
    for stage in STAGES:
        codes += [value << stage[0] for value in range(1, 2 ** len(stage))]
    return codes


def stage_tables(delays):
    """Each stage's delay over code 0 against its own code, from {code: delay} of stage_code_list()."""
    missing = [code for code in stage_code_list() if code not in delays]
    if missing:
        raise measure.MeasureError(f"delays lack codes {missing[:4]}")
    if not all(np.isfinite(delays[code]) for code in stage_code_list()):
        raise measure.MeasureError("delays hold non-finite values")
    return [np.array([delays[value << stage[0]] - delays[0] for value in range(2 ** len(stage))])
            for stage in STAGES]


def tables_from_weights(weights):
    """Stage tables of a DTC whose bits add exactly."""
    weights = np.asarray(weights, dtype=float)
    if weights.shape != (BITS,):
        raise measure.MeasureError(f"need {BITS} bit weights, got {weights.shape}")
    return [np.array([sum(weights[bit] for place, bit in enumerate(stage) if value >> place & 1)
                      for value in range(2 ** len(stage))]) for stage in STAGES]


def bit_weights(tables):
    """Delay of each single bit over code 0."""
    return np.array([table[1 << place] for stage, table in zip(STAGES, tables) for place in range(len(stage))])


def stage_codes(codes):
    """Each stage's own code, the bits of the stage read as a binary number."""
    codes = np.asarray(codes)
    return np.column_stack([sum(((codes >> bit) & 1) << place for place, bit in enumerate(stage))
                            for stage in STAGES])


def transfer(tables, codes=None):
    """Delay over code 0 of each code, as the sum of its stages' delays. Restoring inverters
    isolate the stages, so their delays add (within 0.2 ps over the nominal dtc bench's codes
    at tt). Eight bit weights in place of the tables are taken as a DTC whose bits add."""
    if len(tables) == BITS and np.ndim(tables) == 1:
        tables = tables_from_weights(tables)
    if len(tables) != len(STAGES) or any(len(table) != 2 ** len(stage) for table, stage in zip(tables, STAGES)):
        raise measure.MeasureError("one table of the right length is needed for each stage")
    codes = np.arange(FULL + 1) if codes is None else np.asarray(codes)
    split = stage_codes(codes)
    return sum(np.asarray(table, dtype=float)[split[:, index]] for index, table in enumerate(tables))


def span_codes(tables, period=PERIOD):
    """Codes that one period of the output spans, at the mean LSB of the DTC."""
    lsb = transfer(tables, [FULL])[0] / FULL
    if not lsb > 0:
        raise measure.MeasureError("the stages do not add up to a positive range")
    span = int(round(period / lsb))
    if span > FULL:
        raise measure.MeasureError(f"one period spans {span} codes, beyond the DTC's {FULL}")
    return span


def residual_inl(delays, codes, per_stage=True):
    """What is left of the delays over the codes after the best fit of one gain per stage (or one gain)."""
    codes = np.asarray(codes)
    delays = np.asarray(delays, dtype=float)
    if delays.shape != codes.shape or codes.ndim != 1:
        raise measure.MeasureError("delays and codes must match")
    if not np.all(np.isfinite(delays)):
        raise measure.MeasureError("delays hold non-finite values")
    if per_stage:
        regressors = stage_codes(codes)
    else:
        regressors = codes[:, None]
    regressors = regressors[:, np.any(regressors != regressors[0], axis=0)]
    basis = np.column_stack([np.ones(codes.size), regressors])
    coefficients, *_ = np.linalg.lstsq(basis, delays, rcond=None)
    return delays - basis @ coefficients


def fundamental(values, residues):
    """Amplitude of the first harmonic of values sampled at residues spread evenly over one cycle."""
    values = np.asarray(values, dtype=float)
    residues = np.asarray(residues, dtype=float)
    if values.shape != residues.shape or values.ndim != 1:
        raise measure.MeasureError("values and residues must match")
    if values.size < 4:
        raise measure.MeasureError(f"{values.size} points are too few for a harmonic")
    if not (np.all(np.isfinite(values)) and np.all(np.isfinite(residues))):
        raise measure.MeasureError("values or residues hold non-finite values")
    if np.any(residues < 0) or np.any(residues >= 1):
        raise measure.MeasureError("residues must lie in [0, 1)")
    spacing = np.diff(np.sort(residues))
    if np.any(spacing <= 0) or np.ptp(spacing) > 1e-9 * spacing.mean():
        raise measure.MeasureError("residues must be evenly spaced and distinct")
    return float(2 * np.abs(np.mean(values * np.exp(-2j * np.pi * residues))))


def nonlinearity(tables, period=PERIOD, per_stage=True):
    """Fundamental (s) of the residual INL against the residue, over the codes that one period spans."""
    span = span_codes(tables, period)
    codes = np.arange(span)
    residual = residual_inl(transfer(tables, codes), codes, per_stage)
    return fundamental(residual, codes / span)


def worst(values):
    """Largest magnitude, with its index."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise measure.MeasureError("no finite values to pick the worst from")
    index = int(np.argmax(np.abs(values)))
    return float(abs(values[index])), index


def bit_code_list():
    """Code 0 and each bit alone."""
    return [0] + [1 << bit for bit in range(BITS)]


def seed_entry(seed, delays, draws, period):
    """Tables, bit weights and fundamental of one seed, from whole stage tables where its delays hold them."""
    complete = all(code in delays for code in stage_code_list())
    if complete:
        tables = stage_tables(delays)
    else:
        missing = [code for code in bit_code_list() if code not in delays]
        if missing:
            raise measure.MeasureError(f"seed {seed} lacks codes {missing[:4]}")
        tables = tables_from_weights([delays[code] - delays[0] for code in bit_code_list()[1:]])
    entry = {
        "seed": seed,
        "delay0": delays[0],
        "tables": tables,
        "weights": bit_weights(tables),
        "transfer": transfer(tables),
        "fundamental": nonlinearity(tables, period),
        "fundamental_one_gain": nonlinearity(tables, period, per_stage=False),
        "devices": len(draws),
        "complete": complete,
    }
    if complete and FULL in delays:
        entry["addition_error"] = delays[FULL] - delays[0] - transfer(tables, [FULL])[0]
    return entry


def over_seeds(seeds=SEEDS, period=PERIOD):
    """Stage tables, bit weights and fundamental for each seed at the corner that signoff sets."""
    measured, draws = {}, {}
    for seed in seeds:
        print(f"* dtc mismatch seed {seed}, bits", flush=True)
        measured[seed], draws[seed] = seed_delays(seed, bit_code_list())
    weights = np.array([[measured[seed][code] for code in bit_code_list()] for seed in seeds])
    if len(seeds) > 1 and np.allclose(weights, weights[0], rtol=0, atol=1e-16):
        raise measure.MeasureError("every seed gave the same weights, so the threshold offsets did not act")

    def complete(seed):
        print(f"* dtc mismatch seed {seed}, stage codes", flush=True)
        rest = [code for code in stage_code_list() if code not in measured[seed]]
        measured[seed].update(seed_delays(seed, rest)[0])
        return seed_entry(seed, measured[seed], draws[seed], period)

    # Whole tables for the seed that its bits put first, then for every seed that its estimate puts near
    bits_only = {seed: seed_entry(seed, measured[seed], draws[seed], period)["fundamental"] for seed in seeds}
    first = max(seeds, key=bits_only.get)
    whole = {first: complete(first)}
    excess = [table - added for table, added in zip(whole[first]["tables"], tables_from_weights(whole[first]["weights"]))]
    estimates = {}
    for seed in seeds:
        if seed != first:
            bits = tables_from_weights(seed_entry(seed, measured[seed], draws[seed], period)["weights"])
            estimates[seed] = nonlinearity([added + extra for added, extra in zip(bits, excess)], period)
    for seed in sorted(estimates, key=estimates.get, reverse=True):
        if estimates[seed] >= CONTENDER * max(entry["fundamental"] for entry in whole.values()):
            whole[seed] = complete(seed)
    worst_seed = max(whole, key=lambda seed: whole[seed]["fundamental"])
    measured[worst_seed].update(seed_delays(worst_seed, [FULL])[0])

    results = [seed_entry(seed, measured[seed], draws[seed], period) for seed in seeds]
    chosen = next(entry for entry in results if entry["seed"] == worst_seed)
    return {"seeds": results, "period": period, "sigma": mismatch_sigma(),
            "worst_fundamental": chosen["fundamental"], "worst_seed": worst_seed, "budget": BUDGET,
            "bits_only": bits_only, "estimates": estimates}


def summary(result):
    rows = {}
    for entry in result["seeds"]:
        row = {
            "delay0_ps": entry["delay0"] * 1e12,
            "weights_ps": [round(value * 1e12, 3) for value in entry["weights"]],
            "stage_tables_ps": [[round(value * 1e12, 3) for value in table] for table in entry["tables"]],
            "fundamental_ps": entry["fundamental"] * 1e12,
            "fundamental_one_gain_ps": entry["fundamental_one_gain"] * 1e12,
        }
        if "addition_error" in entry:
            row["addition_error_ps"] = entry["addition_error"] * 1e12
        rows[f"seed{entry['seed']}"] = row
        if entry["complete"]:
            rows[f"seed{entry['seed']}_fundamental_ps"] = entry["fundamental"] * 1e12
        else:
            rows[f"seed{entry['seed']}_estimate_ps"] = result["estimates"][entry["seed"]] * 1e12
    rows["worst_fundamental_ps"] = result["worst_fundamental"] * 1e12
    rows["worst_seed"] = result["worst_seed"]
    return rows
