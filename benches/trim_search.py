#!/usr/bin/env python3
import os
import re
import sys
from pathlib import Path

# The sign-off tool runs this from the project root, where the package need not
# be installed, so the source tree is put on the path first.
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from reechogain.decks import defined_subckts, resolve, run_ngspice  # noqa: E402
from reechogain.trim import CODES, best_code, phase_figures, read_phases, trim_distance  # noqa: E402

OPERATING_POINT = Path("benches/trim_search_op.sp")
SEARCH = Path("benches/trim_search.sp")
NODE_VOLTAGE = re.compile(r"^([a-z0-9_.]+) = (\S+)$", re.IGNORECASE)


# DECKS

def render(path: Path, root: Path, header: Path, netlist: Path, held: set[str], extra: list[str]) -> str:
    title, *body = resolve(path, root, held)
    return "\n".join([title, f".include {header}", f".include {netlist}", *extra, *body]) + "\n"


def simulate(name: str, deck: str, folder: Path) -> str:
    return run_ngspice(name, deck, folder).read_text(errors="replace")


def nodesets(listing: str) -> list[str]:
    """A .nodeset for every circuit node of an operating-point listing; branch currents and device-internal
    nodes carry a '#' and are left out."""
    lines = []
    for line in listing.splitlines():
        match = NODE_VOLTAGE.match(line.strip())
        if match:
            lines.append(f".nodeset v({match[1]})={float(match[2]):.9g}")
    if not lines:
        raise ValueError("the operating point lists no node voltages")
    return lines


def main() -> int:
    root = Path.cwd()
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    held = defined_subckts(netlist.read_text())

    # OPERATING POINTS
    simulate("trim_search_op", render(OPERATING_POINT, root, header, netlist, held, []), folder)

    # EVERY STATE AT EACH CODE
    # One run a code, because an operating point whose trim switches differ from its nodesets' took as
    # long as one from zero.
    logs = []
    for code in range(CODES):
        start = nodesets((folder / f"trim_search_op_{code}.txt").read_text())
        deck = render(SEARCH, root, header, netlist, held, [f".param trim={code}", *start])
        logs.append(simulate(f"trim_search_{code}", deck, folder))
    log = "\n".join(logs)
    phases = read_phases(log)
    figures = {code: phase_figures(phases[code]) for code in range(CODES)}
    for code, figure in figures.items():
        print(f"code_phase_rms_deg_{code} = {figure.phase_rms:.6g}")
        print(f"code_phase_worst_deg_{code} = {figure.phase_worst:.6g}")
        print(f"code_band_rms_deg_{code} = {figure.band_rms:.6g}")

    # BEST CODE
    code = best_code(figures)
    print(f"trim_code = {code}")
    print(f"trim_phase_rms_deg = {figures[code].phase_rms:.6g}")
    print(f"trim_phase_worst_deg = {figures[code].phase_worst:.6g}")
    print(f"trim_band_rms_deg = {figures[code].band_rms:.6g}")
    print(f"trim_distance = {trim_distance(code, os.environ.get('SIGNOFF_TRIM'))}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as error:
        print(f"trim_search: {error}", file=sys.stderr)
        sys.exit(1)
