import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from reechogain.dwell import FREQUENCY, measure_dwells, ramp_dwells, read_record  # noqa: E402
from reechogain.slice import state_phase_errors  # noqa: E402

CHANNELS = 4


def main():
    parser = argparse.ArgumentParser(description="Each slice channel's ramp phase against its loaded state.")
    parser.add_argument("--states", type=int, nargs=CHANNELS, required=True, help="state of channels 0 to 3")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."), help="folder of the records")
    arguments = parser.parse_args()

    # Everything is worked out before the first line is printed, so that a
    # failure never leaves part of the figures behind.
    try:
        folder = Path(arguments.folder)
        dwells = [measure_dwells(read_record(folder / f"channel{k}.txt"), frequency=FREQUENCY)
                  for k in range(CHANNELS)]
        errors = state_phase_errors(dwells, arguments.states)
        lines = []
        for k, channel in enumerate(dwells):
            phases = " ".join(f"{dwell.phase_deg:.2f}" for dwell in ramp_dwells(channel))
            lines.append(f"# channel {k} at state {arguments.states[k]}, phase at codes 1 to 8: {phases}")
        worst = max(errors, key=lambda error: abs(error.value))
    except (OSError, ValueError) as error:
        print(f"slice_transient_post: {error}", file=sys.stderr)
        return 1

    lines.append(f"# worst: channel {worst.channel} at code {worst.code}, {worst.value:+.3f} deg")
    print("\n".join(lines))
    print(f"phase_error_deg = {abs(worst.value):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
