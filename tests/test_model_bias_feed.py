import numpy as np
import pytest

from model import bias, measure, ring_noise, spice

NETLIST = """* cells
.subckt vco ctrl b0 b1 b2 b3 stepup stepdown ivco out vdd vss
Nd ivco ivco vdd vdd pmos_lvt l=40n nfin=32 $ diode
Nf vring hold vdd vdd pmos_lvt l=40n nfin=5120
Nc vring ctrl vdd vdd pmos_lvt l=40n nfin=850
Rhold ivco hold {80e3*res_scale}
Chold hold vdd {30e-12*cap_scale}
Nrp1 n1 n3 vring vdd pmos_lvt l=40n nfin=3000
Nrn1 n1 n3 vss vss nmos_lvt l=40n nfin=2000
Non out n3 vss vss nmos_lvt l=20n nfin=12
.ends vco
.subckt bias en ref ivco vdd vss
Nivco ivco mirror vss vss nmos_lvt l=20n nfin=16
.ends bias
"""


def test_header_devices_split_the_fixed_path_from_the_control():
    groups = ring_noise.header_devices(NETLIST)
    assert groups == {"fixed": ["n.xvco.nd", "n.xvco.nf", "r.xvco.rhold"], "control": ["n.xvco.nc"]}


def test_header_devices_leave_out_ring_nodes_and_other_cells():
    names = sum(ring_noise.header_devices(NETLIST).values(), [])
    assert not any(name.endswith(("nrp1", "nrn1", "non", "nivco")) for name in names)


def test_header_devices_of_a_vco_without_its_diode_fail():
    with pytest.raises(measure.MeasureError):
        ring_noise.header_devices(NETLIST.replace("Nd ivco ivco", "Ndiode ivco ivco"))
    with pytest.raises(measure.MeasureError):
        ring_noise.header_devices("* no cells\n")


def test_own_noise_takes_the_counted_parts_out_in_power():
    total = np.array([5.0, 13.0])
    counted = np.array([[3.0, 5.0], [0.0, 0.0]])
    assert bias.own_noise(total, counted) == pytest.approx([4.0, 12.0])


def test_own_noise_refuses_parts_over_the_total_or_garbled():
    with pytest.raises(spice.SimulationFailed):
        bias.own_noise(np.array([1.0, 1.0]), np.array([[2.0, 0.5]]))
    with pytest.raises(spice.SimulationFailed):
        bias.own_noise(np.array([1.0, 1.0]), np.array([[0.5, np.nan]]))
    with pytest.raises(spice.SimulationFailed):
        bias.own_noise(np.array([1.0, 1.0]), np.array([[0.5, 0.5, 0.5]]))


HELD_LOG = """No. of Data Rows : 1
ivco = 3.1000000000e-01
ivcoload = 3.1000000000e-01
hold_vco = 3.0500000000e-01
timer_vco = 7.0000000000e-01
n.xbias.nsink#di = 1.0e-01
xbias.gate = 4.1000000000e-01
headerdrain = 4.4800000000e-01
vring#branch = -4.0e-04
"""


@pytest.fixture
def corner(tmp_path, monkeypatch):
    for name, value in {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "0.7", "SIGNOFF_TEMP": "27",
                        "SIGNOFF_RES_SCALE": "1", "SIGNOFF_CAP_SCALE": "1", "SIGNOFF_DIR": str(tmp_path),
                        "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
                        "SIGNOFF_NETLIST": str(tmp_path / "cells.spice")}.items():
        monkeypatch.setenv(name, value)
    monkeypatch.setattr(bias, "header_lines", lambda: ["Nd_vco ivcoload ivcoload vdd vdd pmos_lvt",
                                                       "Rhold_vco ivcoload hold_vco 80e3"])


def test_held_state_renames_the_header_copy_into_the_vco(corner, monkeypatch):
    monkeypatch.setattr(spice, "run", lambda deck, name, minutes=30: HELD_LOG)
    point = bias.Settled(8, 0, 0.41, 12e-6, 400e-6, 0.31)
    state = bias.held_state(point)
    assert state == {"ivco": pytest.approx(0.31), "xvco.hold": pytest.approx(0.305),
                     "xvco.timer": pytest.approx(0.7), "xbias.gate": pytest.approx(0.41)}


def test_held_state_without_voltages_fails(corner, monkeypatch):
    monkeypatch.setattr(spice, "run", lambda deck, name, minutes=30: "doAnalyses: iteration limit reached\n")
    with pytest.raises(spice.SimulationFailed):
        bias.held_state(bias.Settled(8, 0, 0.41, 12e-6, 400e-6, 0.31))


def test_bias_block_lines_keep_the_pump_off_the_bias_supply():
    lines = bias.block_lines(0.7, 8, 0, bias.held_reference(0.7), 12e-6)
    pump = next(line for line in lines if line.startswith("Xcp "))
    assert pump.split()[9] == "vddpump"
    assert "Iinject vdd xbias.x 1.200000000e-05" in lines


def test_bias_block_lines_with_the_pump_replica_load_ibias_through_its_meter():
    lines = bias.block_lines(0.7, 8, 0, bias.held_reference(0.7), 12e-6, replica=True)
    assert not any(line.startswith("Xcp ") for line in lines)
    diode = [line for line in lines if line.lower().startswith("nref")]
    assert diode and all(" ibias " not in f" {line} " for line in diode)
    assert any(" pumpload " in f" {line} " for line in diode)
