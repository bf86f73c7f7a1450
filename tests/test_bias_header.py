from model import bias


def header():
    return {line.split()[0]: line.split() for line in bias.header_lines()}


def fins(device):
    return next(int(word.split("=")[1]) for word in device if word.startswith("nfin="))


def test_header_holds_the_diode_filter_and_fast_start():
    devices = header()
    assert devices["Nd_vco"][1:3] == ["ivcoload", "ivcoload"]
    assert devices["Rhold_vco"][1:3] == ["ivcoload", "hold_vco"]
    assert {"Chold_vco", "Ncomp_vco", "Nbypassn_vco", "Nbypassp_vco", "Ntimer_vco"} <= set(devices)


def test_header_mirror_drives_its_own_drain_from_the_filter():
    devices = header()
    legs = [devices[name] for name in ("Nf_vco", "Nfdown_vco")]
    assert all(leg[1:3] == ["headerdrain", "hold_vco"] for leg in legs)
    assert sum(fins(leg) for leg in legs) == 50 * fins(devices["Nd_vco"])
    assert "Nfup_vco" not in devices


def test_header_leaves_the_ring_and_band_bits_out():
    lines = " ".join(bias.header_lines()).split()
    for net in ("vring", "ctrl", "n1", "b0", "bb0", "out"):
        assert net not in lines
    assert not any(name.startswith(("Nc_", "Nrn", "Nrp", "Nbn")) for name in header())


def test_header_renames_every_inside_net():
    nets = set()
    for line in bias.header_lines():
        words = line.split()
        nets.update(words[1:5] if words[0][0] == "N" else words[1:3])
    assert {net for net in nets if not net.endswith("_vco")} == {"ivcoload", "headerdrain", "vdd", "vss"}


def ohms(resistor):
    return float(resistor[3].strip("{}").split("*")[0])


def test_header_legs_keep_the_diode_degeneration():
    devices = header()
    resistors = {line[2]: line for name, line in devices.items() if name.startswith("R") and line[1] == "vdd"}
    diode = devices["Nd_vco"]
    for name in ("Nf_vco", "Nfdown_vco"):
        leg = devices[name]
        product = ohms(resistors[leg[3]]) * fins(leg)
        assert abs(product / (ohms(resistors[diode[3]]) * fins(diode)) - 1) < 1e-3
