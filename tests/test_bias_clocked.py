import re

import pytest

from model import bias, spice

SETTLED_LOG = """gate_mean           =  3.155641e-01 from=  1.000000e-09 to=  2.100050e-08
gate_mean           =  3.140309e-01 from=  2.100000e-08 to=  4.100050e-08
ibias_mean          =  5.017013e-06 from=  2.100000e-08 to=  4.100050e-08
gate_mean           =  3.139981e-01 from=  6.100000e-08 to=  8.100050e-08
ibias_mean          =  5.017012e-06 from=  6.100000e-08 to=  8.100050e-08
windows = 4.0000000000e+00
settled = 1.0000000000e+00
gate_mean = 3.1399810000e-01
ibias_mean = 5.0170120000e-06
"""


@pytest.fixture
def corner(tmp_path, monkeypatch):
    for name, value in {"SIGNOFF_CORNER": "ss", "SIGNOFF_VDD": "0.665", "SIGNOFF_TEMP": "125",
                        "SIGNOFF_RES_SCALE": "1.2", "SIGNOFF_CAP_SCALE": "1.2", "SIGNOFF_DIR": str(tmp_path),
                        "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
                        "SIGNOFF_NETLIST": str(tmp_path / "cells.spice")}.items():
        monkeypatch.setenv(name, value)


def fake_run(log, decks):
    def run(deck, name, minutes=30):
        decks.append(deck)
        return log
    return run


def test_clocked_run_starts_from_the_injected_mean(corner, monkeypatch):
    decks = []
    monkeypatch.setattr(spice, "run", fake_run(SETTLED_LOG, decks))
    gate, current = bias.clocked(0.665, 8, 0)
    assert gate == pytest.approx(0.313998)
    assert current == pytest.approx(5.017012e-6)

    # The injected current holds through the operating point and ends at the first reference edge
    injected = re.search(r"(?m)^Iinject vdd xbias\.x pwl\((.*)\)$", decks[0]).group(1).split()
    nominal = bias.SWITCHED_CAPACITANCE * 1.2 * 0.665 * bias.FREF
    assert [float(value) for value in injected] == pytest.approx(
        [0, nominal, bias.CLOCKED_START, nominal, bias.CLOCKED_START + bias.EDGE, 0])


def test_clocked_windows_hold_whole_reference_cycles(corner, monkeypatch):
    decks = []
    monkeypatch.setattr(spice, "run", fake_run(SETTLED_LOG, decks))
    bias.clocked(0.665, 8, 0)
    window = float(re.search(r"let closing = opening \+ (\S+)", decks[0]).group(1))
    assert window * bias.FREF == pytest.approx(bias.CLOCKED_WINDOW)
    stop = float(re.search(r"(?m)^tran 5p (\S+)", decks[0]).group(1))
    assert stop > bias.CLOCKED_START + bias.CLOCKED_WINDOWS * window


def test_clocked_run_that_never_settles_fails(corner, monkeypatch):
    log = SETTLED_LOG.replace("settled = 1.0000000000e+00", "settled = 0.0000000000e+00")
    monkeypatch.setattr(spice, "run", fake_run(log, []))
    with pytest.raises(spice.SimulationFailed, match="still moved"):
        bias.clocked(0.665, 8, 0)


def test_clocked_run_without_its_readings_fails(corner, monkeypatch):
    monkeypatch.setattr(spice, "run", fake_run("windows = 2.0\n", []))
    with pytest.raises(spice.SimulationFailed, match="missing"):
        bias.clocked(0.665, 8, 0)


def test_clocked_run_keeps_only_what_it_averages(corner, monkeypatch):
    decks = []
    monkeypatch.setattr(spice, "run", fake_run(SETTLED_LOG, decks))
    bias.clocked(0.665, 8, 0)
    assert "save xbias.gate vpump#branch" in decks[0]
    assert decks[0].index("save xbias.gate") < decks[0].index("tran 5p")
