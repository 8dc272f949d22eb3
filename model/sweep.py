#!/usr/bin/env python3
import argparse
import csv
import math
import pathlib
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from run_model import DEFAULT_WORK, ROOT, ModelError, run_model  # noqa: E402

STEP_NA = 0.25
POINTS = 241
COLUMNS = ["corner", "baseline_na", "code", "clocks", "residual_na", "status"]
LIMIT_NA = 4.0
STRETCH_NA = 2.0


class SweepError(Exception):
    pass


def baselines():
    return [index * STEP_NA * 1e-9 for index in range(POINTS)]


def sweep(params_path, corner, seed=1, work=DEFAULT_WORK):
    rows = []
    for result in run_model(params_path, baselines(), seed=seed, work=work):
        ok = result["status"] == "ok"
        rows.append({
            "corner": corner,
            "baseline_na": f"{result['baseline_a'] * 1e9:.2f}",
            "code": str(result["code"]) if ok else "",
            "clocks": str(result["clocks"]) if ok else "",
            "residual_na": f"{result['residual_a'] * 1e9:.4f}" if ok else "",
            "status": result["status"],
        })
    return rows


def commit(written=None):
    # The file being written doesn't make the tree dirty.
    exclude = []
    if written and pathlib.Path(written).resolve().is_relative_to(ROOT):
        exclude = [f":(exclude){pathlib.Path(written).resolve().relative_to(ROOT)}"]
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=True)
        state = subprocess.run(["git", "status", "--porcelain", "--", "."] + exclude, cwd=ROOT, capture_output=True,
                               text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise SweepError(f"git cannot name the commit: {error}") from error
    return head.stdout.strip() + ("-dirty" if state.stdout.strip() else "")


def write_rows(path, rows, comments):
    with open(path, "w", newline="") as handle:
        for line in comments:
            handle.write(f"# {line}\n")
        writer = csv.DictWriter(handle, fieldnames=COLUMNS, lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)


def read_rows(path):
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise SweepError(f"cannot read {path}: {error}") from error
    body = [line for line in lines if not line.startswith("#")]
    reader = csv.DictReader(body)
    if reader.fieldnames != COLUMNS:
        raise SweepError(f"{path}: columns {reader.fieldnames} are not {COLUMNS}")
    rows = list(reader)
    if not rows:
        raise SweepError(f"{path}: no rows")
    for number, row in enumerate(rows, 1):
        if None in row or any(value is None for value in row.values()):
            raise SweepError(f"{path}: row {number} has the wrong number of fields")
        try:
            float(row["baseline_na"])
            if row["status"] == "ok":
                int(row["code"])
                int(row["clocks"])
                if not math.isfinite(float(row["residual_na"])):
                    raise ValueError(row["residual_na"])
        except ValueError as error:
            raise SweepError(f"{path}: row {number} is garbled: {error}") from None
        if not row["corner"] or not row["status"]:
            raise SweepError(f"{path}: row {number} has no corner or status")
    return rows


def summary(rows):
    corners = {}
    for row in rows:
        corners.setdefault(row["corner"], []).append(row)
    result = {}
    for corner, group in corners.items():
        residuals = [float(row["residual_na"]) for row in group if row["status"] == "ok"]
        worst = max(residuals, key=abs) if residuals else None
        result[corner] = {
            "cases": len(group),
            "failed": sum(1 for row in group if row["status"] != "ok"),
            "worst_na": worst,
            "over_limit": sum(1 for value in residuals if abs(value) > LIMIT_NA),
            "over_stretch": sum(1 for value in residuals if abs(value) > STRETCH_NA),
        }
    return result


def print_summary(rows, stream=sys.stdout):
    for corner, figures in summary(rows).items():
        worst = "none" if figures["worst_na"] is None else f"{figures['worst_na']:.3f} nA"
        print(f"{corner}: {figures['cases']} baselines, worst residual {worst}, "
              f"{figures['over_limit']} over {LIMIT_NA:g} nA, {figures['over_stretch']} over {STRETCH_NA:g} nA, "
              f"{figures['failed']} failed", file=stream)


def command_line(argv):
    return "python3 model/sweep.py " + " ".join(argv)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(description="Sweep the channel model from 0 to 60 nA.")
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("run", help="one corner into a CSV")
    run.add_argument("params")
    run.add_argument("--corner", required=True)
    run.add_argument("--out", required=True)
    run.add_argument("--seed", type=int, default=1)
    run.add_argument("--work", default=str(DEFAULT_WORK))
    collect = commands.add_parser("collect", help="merge per-corner CSVs")
    collect.add_argument("out")
    collect.add_argument("inputs", nargs="+")
    collect.add_argument("--command", help="the command to name in the CSV, if not this one")
    args = parser.parse_args(argv)

    try:
        if args.command == "run":
            rows = sweep(args.params, args.corner, seed=args.seed, work=args.work)
            write_rows(args.out, rows, [command_line(argv), f"commit {commit()}"])
            print_summary(rows)
            return 0 if all(row["status"] == "ok" for row in rows) else 1

        rows = []
        seen = set()
        for path in args.inputs:
            part = read_rows(path)
            corners = {row["corner"] for row in part}
            if corners & seen:
                raise SweepError(f"{path}: corner {', '.join(sorted(corners & seen))} appears twice")
            seen |= corners
            rows += part
        write_rows(args.out, rows, [args.command or command_line(argv), f"commit {commit(args.out)}"])
        print_summary(rows)
        return 0
    except (ModelError, SweepError) as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
