import math
import os
import sys

import numpy as np

CHANNELS = {0: "1", 1: "30", 2: "60"}
LANES = {0: "lane0", 1: "lane1", 2: "lane2"}
BLOCKADE_NA_PER_V = 1.0
FIRST_DECISION_CHANNELS = (1, 2)


class WaveformError(Exception):
    pass


def read_waveforms(path):
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error}")
    if not header or not rows:
        raise WaveformError(f"{path} holds no waveforms")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise WaveformError(f"{path} has a line that is not numbers")
    if data.ndim != 2 or data.shape[1] != len(header):
        raise WaveformError(f"{path} has {len(header)} names but rows of another length")
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path} holds a value that is not finite")
    names = [name.lower().replace("v(", "").replace("i(", "").rstrip(")") for name in header]
    waves = dict(zip(names, data.T))
    if np.any(np.diff(waves["time"]) <= 0):
        raise WaveformError(f"{path}: time does not increase")
    return waves


def crossings(time, signal, level, rising=True):
    above = signal > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def window_mean(time, signal, start, stop):
    if not time[0] <= start < stop <= time[-1]:
        raise WaveformError(f"window {start:.3g} to {stop:.3g} s lies outside the run")
    grid = np.linspace(start, stop, 2001)
    return float(np.mean(np.interp(grid, time, signal)))


def clock_spur(time, signal, start, period, cycles=2):
    """Peak to peak, rms and the clock-frequency amplitude of a signal over whole clock periods."""
    stop = start + cycles * period
    if not time[0] <= start < stop <= time[-1]:
        raise WaveformError(f"window {start:.3g} to {stop:.3g} s lies outside the run")
    inside = (time >= start) & (time <= stop)
    grid = np.linspace(start, stop, 200 * cycles, endpoint=False)
    level = np.interp(grid, time, signal)
    swing = np.concatenate([signal[inside], level])
    ripple = level - np.mean(level)
    fundamental = 2 * abs(np.mean(ripple * np.exp(-2j * np.pi * grid / period)))
    return float(np.max(swing) - np.min(swing)), float(np.sqrt(np.mean(ripple ** 2))), float(fundamental)


def code_at(waves, channel, moment, threshold):
    bits = [np.interp(moment, waves["time"], waves[f"b{channel}_{i}"]) > threshold for i in range(7)]
    return sum(int(bit) << i for i, bit in enumerate(bits))


def search_timing(waves, names=CHANNELS):
    """Rising clock edges, the clock period, the last release of RST_N and each channel's DONE."""
    time = waves["time"]
    half = 0.5 * float(np.max(waves["clk"]))

    edges = crossings(time, waves["clk"], half)
    if len(edges) < 3:
        raise WaveformError("fewer than three clock edges")
    period = float(np.median(np.diff(edges)))
    # A search cut short by a second reset counts from the last release.
    releases = crossings(time, waves["rst_n"], half)
    if len(releases) == 0:
        raise WaveformError("reset is never released")
    release = releases[-1]

    done = {}
    for channel, name in names.items():
        rises = crossings(time, waves[f"done{channel}"], half)
        rises = rises[rises > release]
        if len(rises) == 0:
            raise WaveformError(f"channel {name} never finishes")
        done[channel] = rises[0]
    return edges, period, release, done


def figures(waves, names=CHANNELS, first_decisions=FIRST_DECISION_CHANNELS):
    time = waves["time"]
    half = 0.5 * float(np.max(waves["clk"]))
    edges, period, release, done = search_timing(waves, names)

    result = {}
    result["cal_clocks"] = max(math.ceil((moment - release) / period - 1e-6) for moment in done.values())

    steps = crossings(time, waves["blk"], 0.5 * float(np.max(waves["blk"])))
    if len(steps) != 1:
        raise WaveformError("the blockade step is missing")
    step = steps[0]
    settled = max(done.values()) + period
    if settled + period > step:
        raise WaveformError("the blockade step comes before the code has settled")

    before = window_mean(time, waves["vout2"], step - period, step)
    # VOUT has settled one period after the step: the second period after it differs from the
    # first by at most 0.005% at the three corners (channel testbench on the design of 4baff48).
    after = window_mean(time, waves["vout2"], step + period, step + 2 * period)
    blockade = (window_mean(time, waves["blk"], step + period, step + 2 * period)
                - window_mean(time, waves["blk"], step - period, step)) * BLOCKADE_NA_PER_V * 1e-9
    if blockade <= 0:
        raise WaveformError("the blockade step has no size")
    gain = (after - before) / blockade
    result["gain_mohm"] = gain * 1e-6
    if gain <= 0:
        raise WaveformError("the output moves against the blockade")

    for channel, name in names.items():
        drop = window_mean(time, waves[f"iin{channel}"] - waves[f"vout{channel}"], settled, settled + period)
        result[f"residual_{name}"] = drop / gain * 1e9

    # CLOCK SPUR AFTER DONE
    # The comparator keeps its clock while events are measured. VOUT is read over the same period
    # as the residual, and referred to IIN through the gain, as the reader would read it.
    spurs = [clock_spur(time, waves[f"vout{channel}"], settled, period, cycles=1) for channel in names]
    peak, rms, fundamental = (max(spur[index] for spur in spurs) for index in range(3))
    result["spur_vout_pp_mv"] = peak * 1e3
    result["spur_vout_rms_mv"] = rms * 1e3
    result["spur_vout_fclk_mv"] = fundamental * 1e3
    result["spur_iin_rms_pa"] = rms / gain * 1e12
    result["spur_iin_pp_pa"] = peak / gain * 1e12

    result["idd_ua"] = max(
        -window_mean(time, waves[f"vdd{channel}"], settled, settled + period) * 1e6 for channel in names)

    for channel in first_decisions:
        codes_after = [code_at(waves, channel, moment + 0.25 * period, half) for moment in edges
                       if moment > release]
        changes = [code for code in codes_after if code != 64]
        if not changes:
            raise WaveformError(f"channel {names[channel]} never leaves code 64")
        result[f"first_code_{names[channel]}"] = changes[0]
    for channel, name in names.items():
        result[f"final_code_{name}"] = code_at(waves, channel, settled, half)

    result["vout_reset_60"] = window_mean(time, waves["vout2"], release - 0.5 * period, release)
    return result


def main(arguments):
    # --lanes names the figures by lane, for pore cases other than 1, 30 and 60 nA.
    if arguments not in ([], ["--lanes"]):
        print("usage: channel.py [--lanes]", file=sys.stderr)
        return 2
    lanes = arguments == ["--lanes"]
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        waves = read_waveforms(os.path.join(folder, "channel.dat"))
        result = figures(waves, LANES, ()) if lanes else figures(waves)
    except (WaveformError, KeyError) as error:
        print(f"channel.py: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
