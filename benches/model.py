import os
import sys

import numpy as np

import channel
import command

sys.path.insert(0, os.path.join(command.ROOT, "model"))

import run_model  # noqa: E402

BASELINES = {"1": 1e-9, "30": 30e-9, "60": 60e-9}
DECISIONS = 9
LAST_DECISIONS = 4
EARLY_S = 50e-9  # VOUT - VCMF is read this long before a rising edge
CODE_DELAY = 0.75  # periods after a rising edge, past the falling edge that moves the code
PORE_BIAS_V = 0.1

# The reference is the channel testbench cut short after the search, with no blockade step. It
# runs beside the lane and cmp_offset testbenches.
STOP_LINE = ".param tblk=142u tstop=163u"
SHORTEN = {STOP_LINE: ".param tblk=1 tstop=143u"}

# CASES AT TT
# Two baselines 0.03 LSB from a decision threshold and one that holds VOUT on the output's floor
# at reset run as one more copy of the channel testbench. It stops at 130 us, a period after DONE
# (120 us), since only the decisions are compared: the last code is read 7.5 us after the last
# rising edge before DONE.
CASE_LINE = ".param base0=1n base1=30n base2=60n"
CASE_STOP = {STOP_LINE: ".param tblk=1 tstop=130u", "wrdata channel.dat": "wrdata cases.dat"}
CASE_CORNER = "tt"
THRESHOLD_OFFSET_LSB = 0.03
CLIP_DEPTH_LSB = 10


class TraceError(Exception):
    pass


# DECISION TRACES
def transistor_traces(waves, names):
    """VOUT - VCMF just before each decision's rising edge and the code after it, for each lane.

    The decisions are the nine rising edges ahead of the rise of DONE. Times count from the last
    release of RST_N.
    """
    edges, period, release, done = channel.search_timing(waves, names)
    time = waves["time"]
    half = 0.5 * float(np.max(waves["clk"]))
    traces = {}
    for lane, name in names.items():
        used = [edge for edge in edges if release < edge < done[lane]][-DECISIONS:]
        if len(used) < DECISIONS:
            raise TraceError(f"lane {name} has {len(used)} rising edges between release and DONE")
        difference = waves[f"vout{lane}"] - waves[f"xch{lane}.vcmf"]
        traces[name] = [(edge - release, float(np.interp(edge - EARLY_S, time, difference)),
                         channel.code_at(waves, lane, edge + CODE_DELAY * period, half)) for edge in used]
    return traces


def model_trace(row, vcmf_offset_v):
    """The model's last nine edges before DONE, with VOUT - VCM turned into VOUT - VCMF."""
    if row["status"] != "ok":
        raise TraceError(f"the model never finished at {row['baseline_a'] * 1e9:.3f} nA ({row['status']})")
    edges = row.get("edges", [])
    if len(edges) < DECISIONS:
        raise TraceError(f"the model shows {len(edges)} edges at {row['baseline_a'] * 1e9:.3f} nA")
    return [(moment, level - vcmf_offset_v, code) for moment, level, code in edges[-DECISIONS:]]


def compare(model, transistor, period=10e-6):
    """Decisions whose codes differ, the worst VOUT - VCMF difference and that of the last four."""
    if len(model) != DECISIONS or len(transistor) != DECISIONS:
        raise TraceError(f"traces of {len(model)} and {len(transistor)} decisions, not {DECISIONS}")
    for (model_time, _, _), (transistor_time, _, _) in zip(model, transistor):
        if abs(model_time - transistor_time) > 0.1 * period:
            raise TraceError(f"a decision at {model_time * 1e6:.2f} us in the model and at "
                             f"{transistor_time * 1e6:.2f} us on transistors")
    codes = sum(1 for (_, _, ours), (_, _, theirs) in zip(model, transistor) if ours != theirs)
    errors = [abs(ours - theirs) for (_, ours, _), (_, theirs, _) in zip(model, transistor)]
    return codes, max(errors), max(errors[-LAST_DECISIONS:])


def print_trace(name, model, transistor, stream=sys.stdout):
    print(f"decisions at {name}: code model, transistors; VOUT - VCMF before it, model, transistors (mV)",
          file=stream)
    for number, (ours, theirs) in enumerate(zip(model, transistor), 1):
        mark = "  codes differ" if ours[2] != theirs[2] else ""
        print(f"  {number}  {ours[2]:3d} {theirs[2]:3d}  {ours[1] * 1e3:9.3f} {theirs[1] * 1e3:9.3f}{mark}",
              file=stream)


# CASE BASELINES
def dac_a(values, code):
    return sum(values[f"bit{k}_a"] for k in range(7) if code >> k & 1)


def pore_baseline(values, current):
    """Baseline of the testbench's pore that passes this current with IIN at VCM plus the offset."""
    return current * PORE_BIAS_V / (PORE_BIAS_V - values["vos_v"])


def threshold_baseline(values, code):
    """Baseline at which the comparator trips with the DAC at this code and the half unit."""
    current = (dac_a(values, code) + values["half_a"] - values["irf0_a"]
               + (values["vos_v"] - values["cmp_thr_v"]) / values["rf_ohm"])
    return pore_baseline(values, current)


def case_baselines(values):
    """Lane name, baseline and the final code that the static thresholds give, for the three cases.

    The first case lies just above the threshold between codes 63 and 64, the second just below
    the one between 31 and 32. The third puts VOUT at reset, code 64 and the half unit, 10 LSB
    below the OTA's linear floor.
    """
    lsb = values["bit0_a"]
    clipped = (dac_a(values, 64) + values["half_a"] - values["irf0_a"]
               + (values["vos_v"] + values["vcm_v"] - values["vout_min_v"]) / values["rf_ohm"])
    return {
        "threshold_64": (threshold_baseline(values, 63) + THRESHOLD_OFFSET_LSB * lsb, 64),
        "threshold_31": (threshold_baseline(values, 31) - THRESHOLD_OFFSET_LSB * lsb, 31),
        "clipped_reset": (pore_baseline(values, clipped) + CLIP_DEPTH_LSB * lsb, None),
    }


def case_deck_lines(cases):
    baselines = [baseline for baseline, _ in cases.values()]
    line = " ".join(f"base{lane}={baseline * 1e9:.6f}n" for lane, baseline in enumerate(baselines))
    return {CASE_LINE: f".param {line}", **CASE_STOP}


# RUNS
def residuals(waves, rf):
    """Residual of each lane of the channel testbench, as the Rf current over the lane's Rf."""
    _, period, _, done = channel.search_timing(waves)
    settled = max(done.values()) + period
    result = {}
    for lane, name in channel.CHANNELS.items():
        drop = channel.window_mean(waves["time"], waves[f"iin{lane}"] - waves[f"vout{lane}"], settled,
                                   settled + period)
        result[name] = drop / rf
    return result


def quiet_params(path, folder):
    """The parameter file with the comparator noise off, for the decision traces."""
    quiet = os.path.join(folder, "model_quiet.params")
    with open(path) as source, open(quiet, "w") as target:
        for line in source:
            target.write("cmp_noise_v 0\n" if line.split()[:1] == ["cmp_noise_v"] else line)
    return quiet


def report_cases(cases, rows, waves, vcmf_offset_v):
    """Print each case, model against transistors; a case whose codes differ is a listed miss."""
    names = dict(enumerate(cases))
    traces = transistor_traces(waves, names)
    misses = []
    for (name, (baseline, expected)), row in zip(cases.items(), rows):
        model = model_trace(row, vcmf_offset_v)
        codes, worst, last = compare(model, traces[name])
        expect = "" if expected is None else f", {expected} from the static thresholds"
        print(f"case {name}: {baseline * 1e9:.4f} nA, final code {model[-1][2]} in the model and "
              f"{traces[name][-1][2]} on transistors{expect}")
        print_trace(name, model, traces[name])
        print(f"case {name}: {codes} decisions with other codes, VOUT - VCMF differs by up to {worst * 1e3:.3f} mV "
              f"({last * 1e3:.3f} mV in the last four)")
        print(f"{name}_code_differences = {codes}")
        print(f"{name}_last_vout_error_mv = {last * 1e3:.4f}")
        if codes:
            misses.append(name)
    print(f"case misses: {', '.join(misses) if misses else 'none'}")
    print(f"case_misses = {len(misses)}")
    return misses


def main(arguments):
    if arguments not in ([], ["--cases"]):
        print("usage: model.py [--cases]", file=sys.stderr)
        return 2
    cases_only = arguments == ["--cases"]
    started = []
    try:
        folder = command.environment("SIGNOFF_DIR")
        run_cases = cases_only or command.environment("SIGNOFF_CORNER") == CASE_CORNER
        deck = os.path.join(command.ROOT, "benches", "channel.sp")
        if not cases_only:
            reference = command.start(deck, folder, "channel", SHORTEN)
            started.append(reference)
        path, values, lane, _ = command.block_parameters(folder)
        if run_cases:
            cases = case_baselines(values)
            case_run = command.start(deck, folder, "cases", case_deck_lines(cases))
            started.append(case_run)

        vcmf_offset = lane["lane_vcmf_v"] - lane["lane_vcm_v"]
        work = os.path.join(folder, "model")
        quiet = quiet_params(path, folder)
        if not cases_only:
            rows = run_model.run_model(path, list(BASELINES.values()), seed=1, work=work)
            quiet_rows = run_model.run_model(quiet, list(BASELINES.values()), work=work, trace=True)
            command.finish(reference)
            waves = channel.read_waveforms(os.path.join(folder, "channel.dat"))
            transistors = residuals(waves, values["rf_ohm"])
            traces = transistor_traces(waves, channel.CHANNELS)
        if run_cases:
            case_rows = run_model.run_model(quiet, [baseline for baseline, _ in cases.values()], work=work,
                                            trace=True)
            command.finish(case_run)
            case_waves = channel.read_waveforms(os.path.join(folder, "cases.dat"))
    except (command.SimulationError, run_model.ModelError, channel.WaveformError, TraceError, KeyError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    finally:
        for _, _, process in started:
            if process.poll() is None:
                process.kill()

    try:
        if not cases_only:
            noisy = {}
            for name, row in zip(BASELINES, rows):
                if row["status"] != "ok":
                    raise TraceError(f"the model never finished at {name} nA ({row['status']})")
                noisy[name] = row["residual_a"]
            model = {}
            for name, row in zip(BASELINES, quiet_rows):
                if row["status"] != "ok":
                    raise TraceError(f"the quiet model never finished at {name} nA ({row['status']})")
                model[name] = row["residual_a"]
            compared = {}
            for name, row in zip(BASELINES, quiet_rows):
                ours = model_trace(row, vcmf_offset)
                print_trace(f"{name} nA", ours, traces[name])
                compared[name] = compare(ours, traces[name])
        if run_cases:
            report_cases(cases, case_rows, case_waves, vcmf_offset)
    except (TraceError, channel.WaveformError, KeyError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    if cases_only:
        return 0

    # The transistors are silent in a transient, so they are set against the model with its comparator
    # noise off. One code is 0.75 nA or more, so a decision flipped by the noise draw would fill the
    # whole agreement limit by itself. The residual with the decision noise is printed beside it.
    for name in BASELINES:
        print(f"model_residual_{name} = {model[name] * 1e9:.4f}")
        print(f"noisy_residual_{name} = {noisy[name] * 1e9:.4f}")
        print(f"transistor_residual_{name} = {transistors[name] * 1e9:.4f}")
    print(f"residual_30 = {noisy['30'] * 1e9:.4f}")
    error = max(abs(model[name] - transistors[name]) for name in BASELINES)
    print(f"error = {error * 1e9:.4f}")
    for name, (codes, _, _) in compared.items():
        print(f"code_differences_{name} = {codes}")
    print(f"code_differences = {sum(codes for codes, _, _ in compared.values())}")
    print(f"vout_error_mv = {max(worst for _, worst, _ in compared.values()) * 1e3:.4f}")
    print(f"last_vout_error_mv = {max(last for _, _, last in compared.values()) * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
