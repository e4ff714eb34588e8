#!/usr/bin/env python3
import cmath
import math
import os
import re
import sys
from pathlib import Path

# The sign-off tool runs this from the project root, where the package need not
# be installed, so the source tree is put on the path first.
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from reechogain.decks import ENDS, INCLUDE, SUBCKT, run_ngspice  # noqa: E402

FOLLOWER = re.compile(r"^(XMF[PN])\s+(\S+)\s", re.IGNORECASE)
STAGES = {"xd1": "driver", "xd2": "driver", "xd3": "driver", "xout": "output"}
TYPES = {"vga_rot_driver": "driver", "vga_rot_output": "output"}
MODES = {"dm": -1, "cm": 1}
STATES = range(8)


# PROBE COPIES
# The follower's drain is split from xp (xn) by a zero-volt source, and a zero current source sits on the
# follower side, so one AC run injects a voltage and the next a current at the same point.

def subckt_text(netlist: str, name: str) -> list[str]:
    lines, inside = [], False
    for line in netlist.splitlines():
        match = SUBCKT.match(line)
        if match and match[1].lower() == name:
            inside = True
        if inside:
            lines.append(line)
            if ENDS.match(line):
                return lines
    raise ValueError(f"the netlist holds no .subckt {name}")


def probe_copy(netlist: str, name: str) -> str:
    lines = subckt_text(netlist, name)
    lines[0] = re.sub(rf"\b{name}\b", f"{name}_probe", lines[0], count=1, flags=re.IGNORECASE)
    broken = []
    for index, line in enumerate(lines):
        match = FOLLOWER.match(line)
        if match:
            side = match[1][-1].lower()
            lines[index] = line.replace(f" {match[2]} ", f" follower_{side} ", 1)
            broken.append((side, match[2]))
    if sorted(side for side, _ in broken) != ["n", "p"]:
        raise ValueError(f"{name}: expected one follower a side (XMFP, XMFN), found {broken}")
    probes = []
    for side, node in broken:
        probes += [f"Vprobe_{side} {node} follower_{side} dc 0 ac 0",
                   f"Iprobe_{side} 0 follower_{side} dc 0 ac 0"]
    return "\n".join(lines[:-1] + probes + lines[-1:])


def rotator_lines(root: Path) -> list[str]:
    """The fixture with the rotator inlined, its drivers and output stage swapped for the probe copies."""
    lines = []
    for line in (root / "benches/rotator_fixture.inc").read_text().splitlines():
        include = INCLUDE.match(line)
        if include:
            for inner in (root / include[1]).read_text().splitlines():
                words = inner.split()
                if words and words[0].upper().startswith("X") and words[-1].lower() in TYPES:
                    inner = inner.rstrip() + "_probe"
                lines.append(inner)
        else:
            lines.append(line)
    return lines


# CONTROL

def control() -> list[str]:
    lines = [".control", "set num_threads=1", "set wr_singlescale", "let high = @vddd[dc]",
             "alter vsp ac = 0", "alter vsn ac = 0"]
    for state in STATES:
        lines += [f"alter vp0 dc = {'0' if state & 1 else '$&high'}",
                  f"alter vp1 dc = {'0' if state & 2 else '$&high'}",
                  f"alter vp2 dc = {'0' if state & 4 else '$&high'}"]
        for stage in STAGES:
            probe = f"xdut.{stage}"
            for mode, sign in MODES.items():
                # voltage injection
                lines += [f"alter v.{probe}.vprobe_p ac = 1", f"alter v.{probe}.vprobe_n ac = {sign}",
                          "ac dec 20 10k 10g",
                          f"let forward = v({probe}.xp) + {sign} * v({probe}.xn)",
                          f"let back = v({probe}.follower_p) + {sign} * v({probe}.follower_n)",
                          "let voltage_ratio = -back / forward",
                          "set voltage_plot = $curplot",
                          f"alter v.{probe}.vprobe_p ac = 0", f"alter v.{probe}.vprobe_n ac = 0"]
                # current injection
                lines += [f"alter i.{probe}.iprobe_p ac = 1", f"alter i.{probe}.iprobe_n ac = {sign}",
                          "ac dec 20 10k 10g",
                          f"let into_forward = -(i(v.{probe}.vprobe_p) + {sign} * i(v.{probe}.vprobe_n))",
                          "let current_ratio = (2 - into_forward) / into_forward",
                          "let voltage_ratio = {$voltage_plot}.voltage_ratio",
                          "let loop = (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)",
                          "let loop_re = real(loop)", "let loop_im = imag(loop)",
                          f"wrdata loop_{state}_{stage}_{mode}.txt loop_re loop_im",
                          f"alter i.{probe}.iprobe_p ac = 0", f"alter i.{probe}.iprobe_n ac = 0"]
    return lines + [".endc", ".end"]


# PHASE MARGIN
# Middlebrook's combination of the two injections gives the return ratio at the break. The phase is
# unwrapped from 10 kHz, and every unity crossing counts.

def margins(path: Path) -> list[tuple[float, float]]:
    points = []
    for line in path.read_text().split("\n"):
        fields = line.split()
        if len(fields) == 3:
            points.append((float(fields[0]), complex(float(fields[1]), float(fields[2]))))
    if len(points) < 10:
        raise ValueError(f"{path.name} holds {len(points)} points")
    phases, last = [], 0.0
    for _, value in points:
        angle = math.degrees(cmath.phase(value))
        angle += 360 * round((last - angle) / 360)
        phases.append(angle)
        last = angle
    if abs(points[0][1]) <= 1 or abs(phases[0]) > 45:
        raise ValueError(f"{path.name}: loop gain {abs(points[0][1]):.3g} at {phases[0]:.1f} degrees at 10 kHz")
    crossings = []
    for (f1, t1), (f2, t2), p1, p2 in zip(points, points[1:], phases, phases[1:]):
        if (abs(t1) - 1) * (abs(t2) - 1) < 0:
            share = math.log(abs(t1)) / (math.log(abs(t1)) - math.log(abs(t2)))
            crossings.append((f1 * (f2 / f1) ** share, 180 + p1 + share * (p2 - p1)))
    if not crossings:
        raise ValueError(f"{path.name}: no unity crossing below 10 GHz")
    return crossings


def main() -> int:
    root = Path.cwd()
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    if "SIGNOFF_TRIM" not in os.environ:
        raise ValueError("SIGNOFF_TRIM is not set: the corner or --at must give trim")
    trim = float(os.environ["SIGNOFF_TRIM"])
    text = netlist.read_text()

    deck = ["reechogain rotator driver loops broken at the follower's drain",
            f".include {header}", f".include {netlist}", ".param vpeak=0"]
    deck += [probe_copy(text, name) for name in TYPES]
    deck += rotator_lines(root)
    deck += [f".param trim={trim:g}"] + control()
    run_ngspice("margin", "\n".join(deck) + "\n", folder)

    worst = {}
    for state in STATES:
        for stage, kind in STAGES.items():
            for mode in MODES:
                for frequency, margin in margins(folder / f"loop_{state}_{stage}_{mode}.txt"):
                    key = (kind, mode)
                    if key not in worst or margin < worst[key][0]:
                        worst[key] = (margin, frequency, state, stage)
    for (kind, mode), (margin, frequency, state, stage) in sorted(worst.items()):
        print(f"# {kind} {mode}: {margin:.1f} degrees at {frequency / 1e6:.0f} MHz, {stage} in state {state}")
        print(f"{kind}_margin_{mode}_deg = {margin:.4g}")
        print(f"{kind}_crossover_{mode}_mhz = {frequency / 1e6:.4g}")
    for kind in TYPES.values():
        print(f"{kind}_margin_deg = {min(worst[(kind, mode)][0] for mode in MODES):.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as error:
        print(f"driver_margin: {error}", file=sys.stderr)
        sys.exit(1)
