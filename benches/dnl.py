#!/usr/bin/env python3
import os
import sys

import numpy as np

CODES = 128
BITS = 7

# The sum of the bits stands for every code only while it meets codes 63 and 127 this closely.
SUPERPOSITION_LIMIT = 0.02


def read_columns(path, rows):
    """Rows of (scale, current) written by wrdata with vector names."""
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if lines and lines[0][0] in ("v-sweep", "code", "done"):
        lines = lines[1:]
    if len(lines) != rows:
        raise ValueError(f"{path}: {len(lines)} rows, expected {rows}")
    try:
        table = np.array([[float(field) for field in line] for line in lines])
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    if table.ndim != 2 or table.shape[1] != 2 or not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: expected two finite columns")
    return table


def linearity(currents):
    """Largest DNL magnitude in LSB, LSB and full scale from the sink current of every code."""
    currents = np.asarray(currents, dtype=float)
    if currents.shape != (CODES,) or not np.all(np.isfinite(currents)):
        raise ValueError(f"expected {CODES} finite currents")
    lsb = (currents[-1] - currents[0]) / (CODES - 1)
    if not lsb > 0:
        raise ValueError("the sink current does not rise with the code")
    dnl = np.diff(currents) / lsb - 1
    return float(np.max(np.abs(dnl))), float(lsb), float(currents[-1])


def bit_weights(currents):
    """Current of code 2**k above code 0, for each bit k, from the sink current of every code."""
    currents = np.asarray(currents, dtype=float)
    if currents.shape != (CODES,) or not np.all(np.isfinite(currents)):
        raise ValueError(f"expected {CODES} finite currents")
    return [float(currents[1 << bit] - currents[0]) for bit in range(BITS)]


def superposition_error(currents, simulated):
    """Largest difference in LSB between the summed bits and the codes simulated as they are."""
    currents = np.asarray(currents, dtype=float)
    lsb = (currents[-1] - currents[0]) / (CODES - 1)
    return max(abs(currents[int(code)] - current) / lsb for code, current in simulated)


def load(folder, checked=True):
    codes = read_columns(os.path.join(folder, "dac_codes.txt"), CODES)
    if not np.array_equal(codes[:, 0], np.arange(CODES)):
        raise ValueError("dac_codes.txt: codes are not 0 to 127 in order")
    half = read_columns(os.path.join(folder, "dac_half.txt"), 2)
    if not np.array_equal(half[:, 0], [0, 1]):
        raise ValueError("dac_half.txt: expected DONE at 0, then at 1")
    if not checked:
        return codes[:, 1], half[0, 1] - half[1, 1], None
    simulated = read_columns(os.path.join(folder, "dac_simulated.txt"), 2)
    if not np.array_equal(simulated[:, 0], [63, 127]):
        raise ValueError("dac_simulated.txt: expected codes 63 and 127")
    return codes[:, 1], half[0, 1] - half[1, 1], simulated


def write_linearity(path, currents):
    """Every code's current with its DNL and INL against the end-point LSB, for the datasheet."""
    currents = np.asarray(currents, dtype=float)
    lsb = (currents[-1] - currents[0]) / (CODES - 1)
    dnl = np.concatenate(([0.0], np.diff(currents) / lsb - 1))
    inl = (currents - currents[0]) / lsb - np.arange(CODES)
    with open(path, "w") as handle:
        handle.write("code,current_a,dnl_lsb,inl_lsb\n")
        for code in range(CODES):
            handle.write(f"{code},{currents[code]:.6e},{dnl[code]:.5f},{inl[code]:.5f}\n")


def main(arguments):
    # --array: the array testbench holds every drain, so its codes are the sum of its bits by
    # construction and there is no simulated code to check the sum against.
    if arguments not in ([], ["--array"]):
        print("usage: dnl.py [--array]", file=sys.stderr)
        return 2
    checked = arguments == []
    folder = os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise ValueError("SIGNOFF_DIR is not set")
        currents, half, simulated = load(folder, checked)
        dnl, lsb, full_scale = linearity(currents)
        weights = bit_weights(currents)
        if checked:
            error = superposition_error(currents, simulated)
            if error > SUPERPOSITION_LIMIT:
                raise ValueError(f"the summed bits miss a simulated code by {error:.4f} LSB")
        write_linearity(os.path.join(folder, "dac_linearity.csv"), currents)
    except (OSError, ValueError) as error:
        print(f"ERROR: {error}", file=sys.stderr)
        return 1
    print(f"dnl_lsb = {dnl:.4f}")
    print(f"full_scale_na = {full_scale * 1e9:.3f}")
    print(f"lsb_na = {lsb * 1e9:.4f}")
    print(f"half_lsb = {half / lsb:.4f}")
    if checked:
        print(f"superposition_lsb = {error:.5f}")

    # weights for the channel model
    for bit, weight in enumerate(weights):
        print(f"weight_b{bit}_na = {weight * 1e9:.5f}")
    print(f"half_unit_na = {half * 1e9:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
