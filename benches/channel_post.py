#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

# The sign-off tool runs this from the project root, where the package need not
# be installed, so the source tree is put on the path first.
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from reechogain.dwell import (FREQUENCY, describe, gain_error_db, measure_dwells,  # noqa: E402
                              ramp_dwells, read_record, restart_dwell, vector_error_pct)


def record_path(argument):
    if argument:
        return Path(argument)
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise ValueError("SIGNOFF_DIR is not set and no record was given")
    return Path(folder) / "channel.txt"


def dwell_line(dwell, role):
    span = f"{dwell.start * 1e6:.3f}-{dwell.end * 1e6:.3f} us"
    if dwell.code == 0:
        return f"# {role} code 0: muted, {span}"
    return f"# {role} code {dwell.code}: {dwell.gain_db:.2f} dB, {dwell.phase_deg:.2f} deg, {span}"


def main():
    parser = argparse.ArgumentParser(description="Gain and phase per code from the channel bench record.")
    parser.add_argument("record", nargs="?", help="record file, $SIGNOFF_DIR/channel.txt by default")
    parser.add_argument("--frequency", type=float, default=FREQUENCY, help="signal frequency in Hz")
    arguments = parser.parse_args()

    # Everything is worked out before the first line is printed, so that a
    # failure never leaves part of the figures behind.
    try:
        dwells = measure_dwells(read_record(record_path(arguments.record)), frequency=arguments.frequency)
        ramp = ramp_dwells(dwells)
        restart = restart_dwell(dwells)
        gain = gain_error_db(dwells)
        vector = vector_error_pct(dwells)
        lines = []
        for dwell in dwells:
            if dwell is restart:
                role = "restart"
            elif any(dwell is step for step in ramp):
                role = "ramp"
            else:
                role = "dwell"
            lines.append(dwell_line(dwell, role))
    except (OSError, ValueError) as error:
        print(f"channel_post: {error}", file=sys.stderr)
        return 1

    lines.append(f"# worst gain error: {describe(gain.dwell)}")
    lines.append(f"# worst vector error: {describe(vector.dwell)}")
    print("\n".join(lines))
    print(f"gain_error_db = {gain.value:.4f}")
    print(f"vector_error_pct = {vector.value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
