#!/usr/bin/env python3
import argparse
import cmath
import math
import os
import sys
from pathlib import Path

# The sign-off tool runs this from the project root, where the package need not
# be installed, so the source tree is put on the path first.
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from reechogain.model import read_figures  # noqa: E402
from reechogain.settling import (measure_code_step, measure_overload, read_step_record,  # noqa: E402
                                 tone_vector_error_pct)

STEP_RECORDS = ("step_1.txt", "step_7.txt")
OVERLOAD_RECORD = "overload.txt"
AC_CODES = (1, 8)


def gain_db(gain: complex) -> float:
    return 20 * math.log10(abs(gain))


def small_signal_gains(log: Path) -> dict[int, complex]:
    names = [f"ac_{part}_{code}" for code in AC_CODES for part in ("gain_db", "phase_deg")]
    figures = read_figures(log, names)
    return {code: cmath.rect(10 ** (figures[f"ac_gain_db_{code}"] / 20),
                             math.radians(figures[f"ac_phase_deg_{code}"])) for code in AC_CODES}


def main():
    parser = argparse.ArgumentParser(description="Settling, glitch, compression and overload recovery from the "
                                                 "steps bench.")
    parser.add_argument("folder", nargs="?", help="folder of the records and run.log, $SIGNOFF_DIR by default")
    arguments = parser.parse_args()

    # Everything is worked out before the first line is printed, so that a
    # failure never leaves part of the figures behind.
    try:
        folder = arguments.folder or os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise ValueError("SIGNOFF_DIR is not set and no folder was given")
        folder = Path(folder)
        steps = [measure_code_step(read_step_record(folder / name)) for name in STEP_RECORDS]
        overload = measure_overload(read_step_record(folder / OVERLOAD_RECORD))
        small_signal = small_signal_gains(folder / "run.log")
        vector_error, vector_code = tone_vector_error_pct(steps)

        tones = {}
        for step in steps:
            tones.setdefault(step.before, step.gain_before)
            tones.setdefault(step.after, step.gain_after)
        missing = [code for code in AC_CODES if code not in tones]
        if missing:
            raise ValueError(f"no step has a static tone at code {', '.join(map(str, missing))}")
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
    lines.append(f"settle_ns = {max(step.settle for step in steps) * 1e9:.1f}")

    # tone against small signal
    for code in AC_CODES:
        ratio = tones[code] / small_signal[code]
        lines += [f"compression_pct_{code} = {100 * (1 - abs(ratio)):.4f}",
                  f"compression_phase_deg_{code} = {math.degrees(cmath.phase(ratio)):.4f}"]
    lines += [f"# worst tone against its share of the top code at code {vector_code}",
              f"tone_vector_error_pct = {vector_error:.4f}"]

    lines += [f"# burst {overload.start * 1e6:.4f} to {overload.end * 1e6:.4f} us, "
              f"output common mode {overload.common_mode:.4f} V before it",
              f"overload_recovery_ns = {overload.recovery * 1e9:.1f}",
              f"overload_cm_mv = {overload.excursion * 1e3:.1f}"]
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
