from functools import partial
import numpy as np
import pytest

from model import dtc_mismatch, spice
from model.measure import MeasureError

# seconds and noise densities are tiny, so no absolute tolerance
approx = partial(pytest.approx, rel=1e-6, abs=0)

NETLIST = """* cells
.subckt inv a y vdd vss
Nn y a vss vss nmos_lvt l=20n nfin=1
.ends inv
.subckt dtc in out c0 c1 c2 c3 c4 c5 c6 c7 vdd vss
Na1n a1 in vss vss nmos_lvt l=20n nfin=2 $ input
Na1p a1 in vdd vdd pmos_lvt l=20n nfin=2
Cb3 x3 vss {4f*cap_scale}
.ends dtc
"""

# Stage gains in LSB a stage code step: 1, 8 and 64, as the DTC is sized
IDEAL = np.array([1, 2, 4, 8, 16, 32, 64, 128], dtype=float) * 1.5e-12


def stage_weights(gains):
    """Binary weights inside each stage, each stage with its own gain."""
    weights = IDEAL.copy()
    for stage, gain in zip(dtc_mismatch.STAGES, gains):
        weights[list(stage)] *= gain
    return weights


def tables(weights):
    return dtc_mismatch.tables_from_weights(weights)


# Netlist with mismatch

def test_mismatch_goes_on_every_dtc_device_alone():
    text, draws = dtc_mismatch.mismatched_netlist(NETLIST, 1, 0.015)
    assert set(draws) == {"Na1n", "Na1p"}
    lines = text.splitlines()
    assert lines[2] == "Nn y a vss vss nmos_lvt l=20n nfin=1"
    assert all("delvtrand=" in line for line in lines if line.startswith("Na1"))
    assert "$ input" not in text
    assert "Cb3 x3 vss {4f*cap_scale}" in text


def test_seeds_are_fixed_and_differ():
    first = dtc_mismatch.mismatched_netlist(NETLIST, 1, 0.015)[1]
    again = dtc_mismatch.mismatched_netlist(NETLIST, 1, 0.015)[1]
    other = dtc_mismatch.mismatched_netlist(NETLIST, 2, 0.015)[1]
    assert first == again
    assert first != other


def test_netlist_without_the_cell_fails():
    with pytest.raises(spice.SimulationFailed):
        dtc_mismatch.mismatched_netlist(NETLIST.replace("dtc", "other"), 1, 0.015)
    with pytest.raises(spice.SimulationFailed):
        dtc_mismatch.mismatched_netlist(NETLIST.replace(".ends dtc\n", ""), 1, 0.015)
    with pytest.raises(spice.SimulationFailed):
        dtc_mismatch.mismatched_netlist(NETLIST.replace("nfin=2 $", "nfin=2 delvtrand=0.01 $"), 1, 0.015)


# Stage tables and transfer

def test_stage_tables_and_transfer():
    delays = {code: 100e-12 + code * 1.5e-12 for code in dtc_mismatch.stage_code_list()}
    tables = dtc_mismatch.stage_tables(delays)
    assert dtc_mismatch.bit_weights(tables) == approx(IDEAL)
    assert dtc_mismatch.transfer(tables, [0, 5, 255]) == approx([0, 5 * 1.5e-12, 255 * 1.5e-12])
    assert len(dtc_mismatch.stage_code_list()) == 18


def test_stage_that_does_not_add_keeps_its_own_table():
    tables = dtc_mismatch.tables_from_weights(IDEAL)
    tables[0][7] += 1.5e-12
    assert dtc_mismatch.transfer(tables, [7, 15, 8])[0] == approx(8 * 1.5e-12)
    assert dtc_mismatch.transfer(tables, [15])[0] == approx(16 * 1.5e-12)


def test_missing_code_fails():
    delays = {code: 1e-12 * code for code in dtc_mismatch.stage_code_list() if code != 24}
    with pytest.raises(MeasureError):
        dtc_mismatch.stage_tables(delays)
    with pytest.raises(MeasureError):
        dtc_mismatch.transfer([np.zeros(8), np.zeros(8)], [1])


def test_stage_codes():
    assert dtc_mismatch.stage_codes([0b10101101]).tolist() == [[0b101, 0b101, 0b10]]


# Fundamental of the nonlinearity

def test_fundamental_of_a_known_sine():
    residues = np.arange(200) / 200
    values = 0.6e-12 * np.cos(2 * np.pi * residues + 0.4) + 0.2e-12 * np.sin(6 * np.pi * residues) + 3e-12
    assert dtc_mismatch.fundamental(values, residues) == approx(0.6e-12, rel=1e-9)


@pytest.mark.parametrize("change", ["uneven", "nan", "short", "outside"])
def test_garbled_residues_fail(change):
    residues = np.arange(100) / 100
    values = np.cos(2 * np.pi * residues)
    if change == "uneven":
        residues = residues ** 1.1
    elif change == "nan":
        values[4] = np.nan
    elif change == "short":
        residues, values = residues[:3], values[:3]
    else:
        residues = residues + 0.5
    with pytest.raises(MeasureError):
        dtc_mismatch.fundamental(values, residues)


def test_per_stage_gains_leave_no_nonlinearity():
    weights = stage_weights([1.00, 1.06, 0.95])
    assert dtc_mismatch.nonlinearity(tables(weights)) < 1e-16

    # one gain for all stages leaves the stages' misfit
    assert dtc_mismatch.nonlinearity(tables(weights), per_stage=False) > 0.1e-12


def test_error_inside_a_stage_remains_and_scales():
    small = stage_weights([1, 1, 1])
    small[1] += 0.1e-12
    large = stage_weights([1, 1, 1])
    large[1] += 0.2e-12
    first = dtc_mismatch.nonlinearity(tables(small))
    assert first > 0
    assert dtc_mismatch.nonlinearity(tables(large)) == approx(2 * first, rel=0.05)


def test_period_beyond_the_range_fails():
    with pytest.raises(MeasureError):
        dtc_mismatch.span_codes(tables(IDEAL), period=500e-12)


@pytest.mark.parametrize("values, index", [([0.1, -0.5, 0.3], 1), ([0.5, 0.1, -0.3], 0), ([0.1, 0.3, -0.5], 2)])
def test_worst_in_any_place(values, index):
    assert dtc_mismatch.worst(values) == (0.5, index)


def test_weights_stand_for_tables_that_add():
    assert dtc_mismatch.transfer(IDEAL, [0, 7, 200]) == approx([0, 7 * 1.5e-12, 200 * 1.5e-12])


# Seeds

def seed_tables(seed):
    """Stage tables of three made-up seeds: seed 1 and 2 close, seed 2 with a stage 2 that does not add."""
    weights = IDEAL.copy()
    weights[4] *= {1: 1.05, 2: 1.045, 3: 1.005}[seed]
    tables = dtc_mismatch.tables_from_weights(weights)
    if seed == 2:
        tables[1][3] += 0.6e-12
    return tables


@pytest.fixture
def seeds(monkeypatch):
    runs = []

    def seed_delays(seed, codes, sigma=None):
        runs.append((seed, list(codes)))
        values = dtc_mismatch.transfer(seed_tables(seed), codes)
        return {code: 100e-12 + value for code, value in zip(codes, values)}, {"Na1n": 0.001 * seed}

    monkeypatch.setattr(dtc_mismatch, "seed_delays", seed_delays)
    monkeypatch.setattr(dtc_mismatch, "mismatch_sigma", lambda: 0.015)
    return runs


def test_worst_seed_is_picked_on_whole_tables(seeds):
    result = dtc_mismatch.over_seeds()
    whole = {seed: dtc_mismatch.nonlinearity(seed_tables(seed)) for seed in dtc_mismatch.SEEDS}
    assert result["worst_seed"] == max(whole, key=whole.get) == 2
    assert result["worst_fundamental"] == approx(whole[2])
    worst = next(entry for entry in result["seeds"] if entry["seed"] == 2)
    assert worst["transfer"] == approx(dtc_mismatch.transfer(seed_tables(2)))


def test_only_contenders_run_their_stage_codes(seeds):
    result = dtc_mismatch.over_seeds()
    codes = {seed: sorted(code for number, listed in seeds if number == seed for code in listed)
             for seed in dtc_mismatch.SEEDS}
    assert codes[3] == dtc_mismatch.bit_code_list()
    assert codes[1] == sorted(dtc_mismatch.stage_code_list())
    assert codes[2] == sorted(dtc_mismatch.stage_code_list() + [dtc_mismatch.FULL])
    complete = {entry["seed"]: entry["complete"] for entry in result["seeds"]}
    assert complete == {1: True, 2: True, 3: False}
    assert "addition_error" in result["seeds"][1]
    assert result["seeds"][1]["addition_error"] == pytest.approx(0, abs=1e-18)


def test_seeds_that_do_not_differ_fail(seeds, monkeypatch):
    monkeypatch.setattr(dtc_mismatch, "seed_delays", lambda seed, codes, sigma=None: (
        {code: 100e-12 + code * 1.5e-12 for code in codes}, {"Na1n": 0.0}))
    with pytest.raises(MeasureError, match="same weights"):
        dtc_mismatch.over_seeds()
