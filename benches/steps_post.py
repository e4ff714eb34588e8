#!/usr/bin/env python3
import argparse
import math
import os
import sys
from pathlib import Path

# The sign-off tool runs this from the project root, where the package need not
# be installed, so the source tree is put on the path first.
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from reechogain.settling import measure_code_step, measure_overload, read_step_record  # noqa: E402

STEP_RECORDS = ("step_4.txt", "step_7.txt")
OVERLOAD_RECORD = "overload.txt"
TOP_CODE = 8


def gain_db(gain: complex) -> float:
    return 20 * math.log10(abs(gain))


def main():
    parser = argparse.ArgumentParser(description="Settling, glitch and overload recovery from the steps bench.")
    parser.add_argument("folder", nargs="?", help="folder of the records, $SIGNOFF_DIR by default")
    arguments = parser.parse_args()

    # Everything is worked out before the first line is printed, so that a
    # failure never leaves part of the figures behind.
    try:
        folder = arguments.folder or os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise ValueError("SIGNOFF_DIR is not set and no folder was given")
        steps = [measure_code_step(read_step_record(Path(folder) / name)) for name in STEP_RECORDS]
        overload = measure_overload(read_step_record(Path(folder) / OVERLOAD_RECORD))
        top = [step for step in steps if step.after == TOP_CODE]
        if len(top) != 1:
            raise ValueError(f"expected one step into code {TOP_CODE}, found {len(top)}")
    except (OSError, ValueError) as error:
        print(f"steps_post: {error}", file=sys.stderr)
        return 1

    lines = []
    for step in steps:
        name = f"{step.before}_{step.after}"
        lines += [f"# code {step.before} to {step.after} at {step.change * 1e6:.4f} us",
                  f"tone_gain_db_{step.before} = {gain_db(step.gain_before):.4f}",
                  f"tone_gain_db_{step.after} = {gain_db(step.gain_after):.4f}",
                  f"settle_{name}_ns = {step.settle * 1e9:.1f}",
                  f"glitch_{name}_mv = {step.glitch * 1e3:.3f}"]
    lines += [f"# burst {overload.start * 1e6:.4f} to {overload.end * 1e6:.4f} us, "
              f"output common mode {overload.common_mode:.4f} V before it",
              f"overload_recovery_ns = {overload.recovery * 1e9:.1f}",
              f"overload_cm_mv = {overload.excursion * 1e3:.1f}",
              f"step_error_db = {top[0].step_error_db:.4f}"]
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
