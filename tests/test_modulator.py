"""Modulator in Icarus against the accumulator's known answers."""

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "tests" / "cases" / "modulator_tb.sv"
SOURCE = ROOT / "rtl" / "modulator.sv"
GAIN_116 = 29696


def simulate(folder, n=23, frac=19661, gain=GAIN_116, acc_preset=0, p_latency=0, cycles=65536):
    """Run the testbench and return its reset samples, cycle samples and asynchronous reset sample."""
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not installed"
    settings = {"N": n, "FRAC": frac, "GAIN": gain, "ACC_PRESET": acc_preset, "P_LATENCY": p_latency,
                "CYCLES": cycles}
    name = "_".join(f"{key.lower()}{value}" for key, value in settings.items())
    vvp = Path(folder) / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-s", "modulator_tb", "-o", str(vvp)]
    command += [f"-Pmodulator_tb.{key}={value}" for key, value in settings.items()]
    subprocess.run(command + [str(BENCH), str(SOURCE)], check=True, capture_output=True, text=True)
    done = subprocess.run(["vvp", "-n", str(vvp)], check=True, capture_output=True, text=True, timeout=60)

    samples = {"reset": [], "cycle": [], "async": []}
    for line in done.stdout.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] in samples:
            assert set(fields[1] + fields[2]) <= {"0", "1"}, f"unknown output: {line}"
            samples[fields[0]].append((int(fields[1], 2), int(fields[2], 2)))
    assert len(samples["reset"]) == 2 and len(samples["async"]) == 1, done.stdout[-500:]
    assert len(samples["cycle"]) == cycles, f"{len(samples['cycle'])} of {cycles} cycles"
    cycle = np.array(samples["cycle"])
    return samples["reset"], cycle[:, 0], cycle[:, 1], samples["async"][0]


def accumulator(frac, acc_preset, cycles):
    """Carry and content after each add, from the closed form acc_k = preset + k frac."""
    total = acc_preset + frac * np.arange(1, cycles + 1, dtype=np.int64)
    previous = acc_preset + frac * np.arange(0, cycles, dtype=np.int64)
    return total // 65536 - previous // 65536, total % 65536


def ideal_code(gain, residue):
    return gain / 256 * (1 - residue / 65536)


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    return tmp_path_factory.mktemp("modulator")


@pytest.fixture(scope="module")
def run_19661(folder):
    return simulate(folder)


def test_mean_modulus_is_exact(run_19661):
    _, p, _, _ = run_19661
    assert set(p) == {7, 8}
    assert p.sum() == 65536 * (23 - 16) + 19661


def test_carry_pattern(run_19661):
    _, p, _, _ = run_19661
    carry, _ = accumulator(19661, 0, 65536)
    assert np.array_equal(p, 7 + carry)


def test_half_fraction_alternates(folder):
    _, p, _, _ = simulate(folder, n=20, frac=32768, cycles=64)
    assert list(p) == [4, 5] * 32


def test_code_follows_gain_times_complement(run_19661):
    _, _, code, _ = run_19661
    _, residue = accumulator(19661, 0, 65536)
    error = code - ideal_code(GAIN_116, residue)
    assert np.abs(error).max() < 1
    assert abs(error.mean()) < 0.02
    # a dithered floor has an error variance of f (1 - f), 1/6 on average, against 1/12 for rounding
    assert 0.38 < np.std(error) < 0.44


def test_dither_leaves_no_spur(folder):
    # frac = 1/16 repeats the residue every 16 cycles, so an undithered error would be 16 tones
    cycles = 4096
    _, _, code, _ = simulate(folder, frac=4096, cycles=cycles)
    _, residue = accumulator(4096, 0, cycles)
    error = code - ideal_code(GAIN_116, residue)
    error = error - error.mean()
    power = np.abs(np.fft.rfft(error)[1:]) ** 2
    assert power.max() < 25 * power.mean()


def test_pairing_without_latency(run_19661):
    _, p, code, _ = run_19661
    carry, residue = accumulator(19661, 0, 65536)
    paired = np.abs(code - ideal_code(GAIN_116, residue))
    shifted = np.abs(code[1:] - ideal_code(GAIN_116, residue[:-1]))
    assert paired.max() < 1 and shifted.mean() > 20
    # a carry leaves a residue under frac, so the DTC delay is then near its largest
    assert code[p == 8].min() >= int(116 * (1 - 19661 / 65536))


def test_pairing_with_latency(folder, run_19661):
    p_plain = run_19661[1]
    _, p, code, _ = simulate(folder, p_latency=1)
    carry, residue = accumulator(19661, 0, 65536)
    assert np.array_equal(p, p_plain)
    lagged = np.abs(code[1:] - ideal_code(GAIN_116, residue[:-1]))
    same = np.abs(code - ideal_code(GAIN_116, residue))
    assert lagged.max() < 1 and same.mean() > 20
    assert code[0] == 116


def test_clamp_high(folder):
    # 255.996 x 1 plus dither reaches 256, which would wrap to 0 without the clamp
    _, _, code, _ = simulate(folder, frac=0, gain=65535, cycles=64)
    assert set(code) == {255}


def test_clamp_low(folder):
    _, p, code, _ = simulate(folder, n=18, gain=0, cycles=256)
    assert set(code) == {0}
    assert set(p) == {2, 3}
    _, _, code, _ = simulate(folder, frac=0, acc_preset=65535, cycles=256)
    assert set(code) <= {0, 1} and code.mean() < 0.05


def test_reset_and_preset(folder):
    reset, p, code, asynchronous = simulate(folder, n=28, frac=19661, acc_preset=60000, cycles=16)
    preset_code = ideal_code(GAIN_116, 60000)
    for sample in reset + [asynchronous]:
        assert sample[0] == 12
        assert abs(sample[1] - preset_code) < 1
    # 60000 + 19661 carries and leaves 14125
    assert p[0] == 13
    assert abs(code[0] - ideal_code(GAIN_116, 14125)) < 1
    carry, residue = accumulator(19661, 60000, 16)
    assert np.array_equal(p, 12 + carry)


def test_reset_values_from_zero(run_19661):
    reset, _, _, asynchronous = run_19661
    assert reset == [(7, 116), (7, 116)]
    assert asynchronous == (7, 116)
