import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import dnl  # noqa: E402

LSB = 0.75e-9


def ramp(odd_steps):
    """Sink currents with the given steps (in LSB) at the given codes, the rest evened out so that
    the end-point LSB stays exactly LSB."""
    steps = np.ones(127)
    for code, size in odd_steps.items():
        steps[code - 1] = size
    rest = [k for k in range(127) if k + 1 not in odd_steps]
    steps[rest] = (127 - sum(odd_steps.values())) / len(rest)
    return 2e-12 + LSB * np.concatenate(([0.0], np.cumsum(steps)))


def binary_dac(bit_weights, offset=2e-12):
    """Sink currents of a DAC whose bits carry the given weights."""
    return np.array([offset + sum(weight for bit, weight in enumerate(bit_weights) if code >> bit & 1)
                     for code in range(128)])


def write_run(folder, currents, half=0.5 * LSB, simulated_shift=0.0):
    with open(folder / "dac_codes.txt", "w") as handle:
        handle.write(" code           sink\n")
        for code, current in enumerate(currents):
            handle.write(f" {code:.10e}  {current:.10e}\n")
    with open(folder / "dac_half.txt", "w") as handle:
        handle.write(" done           sink\n")
        handle.write(f" 0.0  {currents[64] + half:.10e}\n")
        handle.write(f" 1.0  {currents[64]:.10e}\n")
    with open(folder / "dac_simulated.txt", "w") as handle:
        handle.write(" code           sink\n")
        handle.write(f" 63.0  {currents[63] + simulated_shift:.10e}\n")
        handle.write(f" 127.0  {currents[-1]:.10e}\n")


def run_script(folder, *arguments):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "dnl.py"), *arguments],
                          capture_output=True, text=True, env=env)


# KNOWN ANSWERS

def test_one_wide_step():
    worst, lsb, full_scale = dnl.linearity(ramp({64: 1.4}))
    assert worst == pytest.approx(0.4, abs=1e-6)
    assert lsb == pytest.approx(LSB, rel=1e-9)
    assert full_scale == pytest.approx(2e-12 + 127 * LSB, rel=1e-9)


def test_ideal_ramp():
    worst, lsb, _ = dnl.linearity(ramp({}))
    assert worst == pytest.approx(0.0, abs=1e-9)
    assert lsb == pytest.approx(LSB, rel=1e-9)


# BIT WEIGHTS
# Unequal weights, each a few percent off its ideal, so that a bit read from the wrong code, a
# factor of 2 or a swapped sign shows.
UNEVEN = [0.74e-9, 1.53e-9, 2.96e-9, 6.08e-9, 11.85e-9, 24.3e-9, 47.6e-9]


def test_weights_of_uneven_bits():
    assert dnl.bit_weights(binary_dac(UNEVEN)) == pytest.approx(UNEVEN, rel=1e-9)


def test_weights_of_ideal_ramp():
    weights = dnl.bit_weights(ramp({}))
    assert weights == pytest.approx([LSB * 2 ** bit for bit in range(7)], rel=1e-9)


def test_weights_reject_short_sweep():
    with pytest.raises(ValueError):
        dnl.bit_weights(ramp({})[:64])


# WORST OF UNEQUAL STEPS

@pytest.mark.parametrize("steps", [
    {20: 1.3, 90: 0.55},
    {20: 0.55, 90: 1.3},
    {20: 1.45, 90: 0.7},
    {20: 0.7, 90: 1.45},
])
def test_worst_step_either_order(steps):
    worst, _, _ = dnl.linearity(ramp(steps))
    assert worst == pytest.approx(0.45, abs=1e-6)


# WHOLE SCRIPT

def test_script_prints_figures(tmp_path):
    write_run(tmp_path, ramp({64: 1.4}))
    result = run_script(tmp_path)
    assert result.returncode == 0
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["dnl_lsb"]) == pytest.approx(0.4, abs=1e-3)
    assert float(figures["full_scale_na"]) == pytest.approx(95.252, abs=1e-3)
    assert float(figures["lsb_na"]) == pytest.approx(0.75, abs=1e-4)
    assert float(figures["half_lsb"]) == pytest.approx(0.5, abs=1e-4)
    # the other 126 steps share 125.6 LSB
    assert float(figures["weight_b0_na"]) == pytest.approx(0.75 * 125.6 / 126, abs=1e-4)
    assert float(figures["weight_b6_na"]) == pytest.approx(0.75 * (63 * 125.6 / 126 + 1.4), abs=1e-4)
    assert float(figures["half_unit_na"]) == pytest.approx(0.375, abs=1e-4)


def test_script_prints_uneven_weights(tmp_path):
    write_run(tmp_path, binary_dac(UNEVEN), half=0.41e-9)
    result = run_script(tmp_path)
    assert result.returncode == 0
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    printed = [float(figures[f"weight_b{bit}_na"]) for bit in range(7)]
    assert printed == pytest.approx([weight * 1e9 for weight in UNEVEN], abs=1e-5)
    assert float(figures["half_unit_na"]) == pytest.approx(0.41, abs=1e-5)


def test_script_writes_linearity(tmp_path):
    write_run(tmp_path, ramp({64: 1.4}))
    assert run_script(tmp_path).returncode == 0
    lines = (tmp_path / "dac_linearity.csv").read_text().splitlines()
    assert lines[0] == "code,current_a,dnl_lsb,inl_lsb"
    rows = [[float(field) for field in line.split(",")] for line in lines[1:]]
    assert len(rows) == 128
    assert rows[64][2] == pytest.approx(0.4, abs=1e-4)
    assert rows[63][2] == pytest.approx(125.6 / 126 - 1, abs=1e-4)
    # INL at 64 is the sum of the first 64 steps less 64
    assert rows[64][3] == pytest.approx(63 * 125.6 / 126 + 1.4 - 64, abs=1e-4)
    assert rows[0][2] == 0 and rows[0][3] == 0


def test_superposition_within_limit(tmp_path):
    write_run(tmp_path, binary_dac(UNEVEN), simulated_shift=0.01 * LSB)
    result = run_script(tmp_path)
    assert result.returncode == 0
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["superposition_lsb"]) > 0.005


def test_array_needs_no_simulated_codes(tmp_path):
    write_run(tmp_path, binary_dac(UNEVEN))
    os.remove(tmp_path / "dac_simulated.txt")
    result = run_script(tmp_path, "--array")
    assert result.returncode == 0
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert "superposition_lsb" not in figures
    assert float(figures["weight_b6_na"]) == pytest.approx(UNEVEN[6] * 1e9, abs=1e-5)


# BAD INPUT

def test_unknown_option(tmp_path):
    write_run(tmp_path, ramp({}))
    result = run_script(tmp_path, "--arrays")
    assert result.returncode != 0
    assert " = " not in result.stdout

def test_superposition_missed(tmp_path):
    write_run(tmp_path, binary_dac(UNEVEN), simulated_shift=0.05 * LSB)
    assert_fails(tmp_path)


def test_missing_simulated_codes(tmp_path):
    write_run(tmp_path, ramp({}))
    os.remove(tmp_path / "dac_simulated.txt")
    assert_fails(tmp_path)

def assert_fails(tmp_path):
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_missing_file(tmp_path):
    assert_fails(tmp_path)


def test_missing_half_file(tmp_path):
    write_run(tmp_path, ramp({}))
    os.remove(tmp_path / "dac_half.txt")
    assert_fails(tmp_path)


def test_short_file(tmp_path):
    write_run(tmp_path, ramp({})[:100])
    assert_fails(tmp_path)


def test_garbled_file(tmp_path):
    write_run(tmp_path, ramp({}))
    text = (tmp_path / "dac_codes.txt").read_text().replace("e-08", "e-0x", 1)
    (tmp_path / "dac_codes.txt").write_text(text)
    assert_fails(tmp_path)


def test_codes_out_of_order(tmp_path):
    write_run(tmp_path, ramp({}))
    lines = (tmp_path / "dac_codes.txt").read_text().splitlines()
    lines[5], lines[6] = lines[6], lines[5]
    (tmp_path / "dac_codes.txt").write_text("\n".join(lines) + "\n")
    assert_fails(tmp_path)


def test_falling_transfer():
    with pytest.raises(ValueError):
        dnl.linearity(ramp({})[::-1])


def test_not_a_number():
    currents = ramp({})
    currents[10] = np.nan
    with pytest.raises(ValueError):
        dnl.linearity(currents)
