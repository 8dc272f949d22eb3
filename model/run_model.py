#!/usr/bin/env python3
import argparse
import math
import os
import pathlib
import re
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "segnull_sar.sv", ROOT / "model" / "segnull_channel.sv", ROOT / "model" / "channel_run_tb.sv"]
DEFAULT_WORK = ROOT / "build" / "model"

CASE = re.compile(r"case (\d+) baseline_a (\S+) code (\d+) clocks (\d+) residual_a (\S+)$")
NO_DONE = re.compile(r"case (\d+) baseline_a (\S+) no_done$")
COUNT = re.compile(r"cases = (\d+)$")
EDGE = re.compile(r"edge (\d+) (\S+) (\S+) (\d+)$")


class ModelError(Exception):
    pass


def compile_model(work=DEFAULT_WORK):
    work = pathlib.Path(work)
    work.mkdir(parents=True, exist_ok=True)
    target = work / "channel_run.vvp"
    if target.exists() and all(target.stat().st_mtime >= source.stat().st_mtime for source in SOURCES):
        return target

    # compile beside the target and rename, so that runs sharing the folder never see half a file
    handle, partial = tempfile.mkstemp(dir=work, suffix=".vvp")
    os.close(handle)
    try:
        result = subprocess.run(["iverilog", "-g2012", "-o", partial] + [str(source) for source in SOURCES],
                                capture_output=True, text=True)
    except FileNotFoundError as error:
        os.unlink(partial)
        raise ModelError(f"iverilog not found: {error}") from error
    if result.returncode != 0:
        os.unlink(partial)
        raise ModelError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    os.replace(partial, target)
    return target


def parse(output, baselines):
    rows = []
    edges = []
    count = None
    for line in output.splitlines():
        line = line.strip()
        if not line:
            continue
        if count is not None:
            raise ModelError(f"output after the case count: {line!r}")
        match = EDGE.match(line)
        if match:
            if int(match.group(1)) != len(rows):
                raise ModelError(f"edge out of order: {line!r}")
            try:
                moment, level = float(match.group(2)) * 1e-9, float(match.group(3))
            except ValueError:
                raise ModelError(f"garbled edge: {line!r}") from None
            if not (math.isfinite(moment) and math.isfinite(level)):
                raise ModelError(f"edge without finite figures: {line!r}")
            edges.append((moment, level, int(match.group(4))))
            continue
        match = CASE.match(line) or NO_DONE.match(line)
        if match:
            index = int(match.group(1))
            if index != len(rows) or index >= len(baselines):
                raise ModelError(f"case out of order: {line!r}")
            baseline = float(match.group(2))
            if not math.isclose(baseline, baselines[index], rel_tol=1e-5, abs_tol=1e-15):
                raise ModelError(f"case {index} ran {baseline} instead of {baselines[index]}")
            if match.re is CASE:
                residual = float(match.group(5))
                if not math.isfinite(residual):
                    raise ModelError(f"case {index} has no finite residual: {line!r}")
                rows.append({"baseline_a": baselines[index], "code": int(match.group(3)),
                             "clocks": int(match.group(4)), "residual_a": residual, "status": "ok"})
            else:
                rows.append({"baseline_a": baselines[index], "code": None, "clocks": None,
                             "residual_a": None, "status": "no_done"})
            rows[-1]["edges"] = edges
            edges = []
            continue
        match = COUNT.match(line)
        if match:
            count = int(match.group(1))
            continue
        raise ModelError(f"unparsed model output: {line!r}")
    if count is None:
        raise ModelError("the model stopped before the case count")
    if edges:
        raise ModelError("edges after the last case")
    if count != len(baselines) or len(rows) != len(baselines):
        raise ModelError(f"{len(rows)} cases reported and {count} counted for {len(baselines)} baselines")
    return rows


def run_model(params_path, baselines, seed=1, work=DEFAULT_WORK, trace=False):
    """Each row carries the case's edges when trace is set: time from the release, VOUT - VCM at
    each rising edge until DONE, and the code after the falling edge that follows it."""
    baselines = [float(value) for value in baselines]
    if not baselines:
        raise ModelError("no baselines")
    for value in baselines:
        if not math.isfinite(value) or value < 0.0:
            raise ModelError(f"baseline {value} is not a current the pore model can pass")
    params_path = pathlib.Path(params_path).resolve()
    if not params_path.is_file():
        raise ModelError(f"parameter file {params_path} not found")

    work = pathlib.Path(work)
    program = compile_model(work)
    with tempfile.NamedTemporaryFile("w", dir=work, prefix="baselines_", suffix=".txt", delete=False) as handle:
        handle.write("".join(f"{value:.9e}\n" for value in baselines))
        listing = handle.name
    arguments = [f"+params={params_path}", f"+seed={int(seed)}", f"+baselines={listing}"] + (["+trace"] if trace else [])
    try:
        result = subprocess.run(["vvp", "-n", str(program)] + arguments, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise ModelError(f"vvp not found: {error}") from error
    finally:
        os.unlink(listing)
    if result.returncode != 0:
        raise ModelError(f"vvp failed with exit code {result.returncode}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return parse(result.stdout, baselines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the channel model for a list of baselines.")
    parser.add_argument("params")
    parser.add_argument("--baselines", type=float, nargs="+", required=True, help="pore baselines in A")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--work", default=str(DEFAULT_WORK))
    args = parser.parse_args(argv)

    try:
        rows = run_model(args.params, args.baselines, seed=args.seed, work=args.work)
    except ModelError as error:
        print(f"run_model: {error}", file=sys.stderr)
        return 1

    for row in rows:
        if row["status"] == "ok":
            print(f"{row['baseline_a']:.6e} {row['code']} {row['clocks']} {row['residual_a']:.6e}")
        else:
            print(f"{row['baseline_a']:.6e} {row['status']}")
    failed = [row for row in rows if row["status"] != "ok"]
    if failed:
        print(f"run_model: {len(failed)} of {len(rows)} cases never reached DONE", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
