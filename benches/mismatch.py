import os
import sys

import command

sys.path.insert(0, os.path.join(command.ROOT, "model"))

import run_model  # noqa: E402

BASELINE = 30e-9


def main():
    try:
        folder = command.environment("SIGNOFF_DIR")
        path, values, lane, comparator = command.block_parameters(folder)
        seed = int(os.environ.get("SIGNOFF_SEED") or 1)
        rows = run_model.run_model(path, [BASELINE], seed=seed, work=os.path.join(folder, "model"))
    except (command.SimulationError, run_model.ModelError, ValueError) as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 1
    row = rows[0]
    if row["status"] != "ok":
        print(f"mismatch: the model never finished at 30 nA ({row['status']})", file=sys.stderr)
        return 1

    print(f"residual_30 = {row['residual_a'] * 1e9:.4f}")
    print(f"code_30 = {row['code']}")
    print(f"ota_vos_mv = {values['vos_v'] * 1e3:.4f}")
    print(f"cmp_thr_mv = {comparator['cmp_thr_mv']:.4f}")
    print(f"rf_mohm = {values['rf_ohm'] * 1e-6:.4f}")
    print(f"bit0_na = {values['bit0_a'] * 1e9:.4f}")
    print(f"floor_v = {values['vout_min_v']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
