import os
import sys

import command

sys.path.insert(0, os.path.join(command.ROOT, "model"))

import run_model  # noqa: E402
import sweep  # noqa: E402


def main():
    try:
        folder = command.environment("SIGNOFF_DIR")
        corner = command.environment("SIGNOFF_CORNER")
        path, _, _, _ = command.block_parameters(folder)
        rows = sweep.sweep(path, corner, work=os.path.join(folder, "model"))
        sweep.write_rows(os.path.join(folder, "sweep.csv"), rows,
                         [f"model sweep at {corner}, parameters from lane.sp and cmp_offset.sp"])
    except (command.SimulationError, run_model.ModelError, sweep.SweepError) as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 1

    figures = sweep.summary(rows)[corner]
    if figures["worst_na"] is not None:
        print(f"worst_residual_na = {figures['worst_na']:.4f}")
    print(f"over_limit = {figures['over_limit']}")
    print(f"over_stretch = {figures['over_stretch']}")
    print(f"failed = {figures['failed']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
