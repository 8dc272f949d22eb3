import math

import numpy as np

DROP_DB = 6.0
COLUMNS = ("v-sweep", "v(out)", "v(vcm)", "v(inn)", "v(vdd)")


class SwingError(Exception):
    pass


def read_sweep(path):
    """OUT, the OTA's input difference and the supply from the output sweep of swing.sp."""
    try:
        with open(path) as handle:
            header = tuple(handle.readline().split())
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise SwingError(f"cannot read {path}: {error}") from None
    if header != COLUMNS:
        raise SwingError(f"{path}: columns {' '.join(header) or 'none'} are not {' '.join(COLUMNS)}")
    if len(rows) < 3:
        raise SwingError(f"{path} holds fewer than three points")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise SwingError(f"{path} has a line that is not numbers") from None
    if data.ndim != 2 or data.shape[1] != len(COLUMNS):
        raise SwingError(f"{path} has a row of the wrong length")
    if not np.all(np.isfinite(data)):
        raise SwingError(f"{path} holds a value that is not finite")
    out, difference, supply = data[:, 1], data[:, 2] - data[:, 3], data[:, 4]
    return out, difference, float(np.median(supply))


def linear_range(out, difference, supply):
    """Lowest and highest OUT with the open-loop gain within 6 dB of its value at half the supply.

    The gain of each step of the sweep belongs to the middle of the step. Each end lies where the
    gain crosses 6 dB below mid-range, interpolated between the two steps either side of it.
    """
    out = np.asarray(out, dtype=float)
    difference = np.asarray(difference, dtype=float)
    order = np.argsort(out)
    out, difference = out[order], difference[order]
    step_out, step_difference = np.diff(out), np.diff(difference)
    if np.any(step_out <= 0) or np.any(step_difference == 0):
        raise SwingError("OUT or the input difference stands still between two points")

    middle = 0.5 * (out[1:] + out[:-1])
    gain_db = 20 * np.log10(np.abs(step_out / step_difference))
    half = 0.5 * supply
    if not middle[0] < half < middle[-1]:
        raise SwingError(f"the sweep ({out[0]:.3f} to {out[-1]:.3f} V) does not hold half the supply")
    limit_db = float(np.interp(half, middle, gain_db)) - DROP_DB

    centre = int(np.searchsorted(middle, half))
    ends = []
    for indices in (range(centre - 1, -1, -1), range(centre, len(middle))):
        previous = None
        for index in indices:
            if gain_db[index] < limit_db:
                if previous is None:
                    raise SwingError("the gain is already 6 dB down next to half the supply")
                fraction = (gain_db[previous] - limit_db) / (gain_db[previous] - gain_db[index])
                ends.append(float(middle[previous] + fraction * (middle[index] - middle[previous])))
                break
            previous = index
        else:
            raise SwingError("the sweep ends before the gain falls 6 dB")
    floor, top = ends
    if not (math.isfinite(floor) and math.isfinite(top)):
        raise SwingError("no finite end of the linear range")
    return floor, top
