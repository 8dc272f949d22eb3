import os
import sys

import channel
import command

sys.path.insert(0, os.path.join(command.ROOT, "model"))

import run_model  # noqa: E402

BASELINES = {"1": 1e-9, "30": 30e-9, "60": 60e-9}

# The reference is the channel testbench cut short after the search, with no blockade step. It
# runs beside the lane and cmp_offset testbenches.
SHORTEN = {".param tblk=162u tstop=193u": ".param tblk=1 tstop=165u"}


def transistor_residuals(folder, rf):
    """Residual of each lane of the channel testbench, as the Rf current over the lane's Rf."""
    waves = channel.read_waveforms(os.path.join(folder, "channel.dat"))
    _, period, _, done = channel.search_timing(waves)
    settled = max(done.values()) + period

    result = {}
    for lane, name in channel.CHANNELS.items():
        drop = channel.window_mean(waves["time"], waves[f"iin{lane}"] - waves[f"vout{lane}"], settled,
                                   settled + 2 * period)
        result[name] = drop / rf
    return result


def main():
    reference = None
    try:
        folder = command.environment("SIGNOFF_DIR")
        reference = command.start(os.path.join(command.ROOT, "benches", "channel.sp"), folder, "channel", SHORTEN)
        path, values, _, _ = command.block_parameters(folder)
        rows = run_model.run_model(path, list(BASELINES.values()), seed=1, work=os.path.join(folder, "model"))
        command.finish(reference)
        transistors = transistor_residuals(folder, values["rf_ohm"])
    except (command.SimulationError, run_model.ModelError, channel.WaveformError, KeyError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    finally:
        if reference is not None and reference[2].poll() is None:
            reference[2].kill()

    model = {}
    for (name, _), row in zip(BASELINES.items(), rows):
        if row["status"] != "ok":
            print(f"model: the model never finished at {name} nA ({row['status']})", file=sys.stderr)
            return 1
        model[name] = row["residual_a"]

    for name in BASELINES:
        print(f"model_residual_{name} = {model[name] * 1e9:.4f}")
        print(f"transistor_residual_{name} = {transistors[name] * 1e9:.4f}")
    print(f"residual_30 = {model['30'] * 1e9:.4f}")
    error = max(abs(model[name] - transistors[name]) for name in BASELINES)
    print(f"error = {error * 1e9:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
