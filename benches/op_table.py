#!/usr/bin/env python3
import argparse
import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
KIT = "ihp-sg13g2"
CODE = 8
THIN_MV = 30.0  # the margin aimed for at every peak
OFF_VGT = -0.1  # a device this far below threshold is reported as off
# held on from vdda as series switches in the linear region, where a negative margin is expected
SWITCHES = {"halfpair XMC", "bias XMTAC"}


# CASES
@dataclass(frozen=True)
class Case:
    name: str
    process: str
    vdd: float
    temp: float
    res: str
    corner: str = ""


CASES = [
    Case("tt", "tt", 1.20, 27, "typ", "tt"),
    Case("tt-w", "tt", 1.20, 27, "wcs"),
    Case("tt-b", "tt", 1.20, 27, "bcs"),
    Case("sc-w", "ss", 1.14, 0, "wcs", "slow_cold"),
    Case("sc-b", "ss", 1.14, 0, "bcs"),
    Case("fh-w", "ff", 1.26, 70, "wcs"),
    Case("fh-b", "ff", 1.26, 70, "bcs", "fast_hot"),
    Case("fx-w", "ff", 1.14, 70, "wcs"),
    Case("fx-b", "ff", 1.14, 70, "bcs"),
    Case("sx-w", "ss", 1.14, 70, "wcs"),
    Case("sx-b", "ss", 1.14, 70, "bcs"),
    Case("sv-w", "ss", 1.26, 0, "wcs"),
    Case("sv-b", "ss", 1.26, 0, "bcs"),
]

RESISTOR_WORDS = {"typ": "typical", "wcs": "wcs", "bcs": "bcs"}


# NETLIST
# signoff supplies the leaf blocks as schematics. The core's internal nodes and devices are probed by their
# schematic names, which Magic's extraction does not keep, and capacitance moves no DC level.
CELLS = ["vga_bias", "vga_core", "vga_driver", "vga_load", "vga_buffer"]
PARENTS = ["vga_cell", "vga_core", "vga_analog"]
CORE_SCHEMATIC = "build/layout/vga_core.spice"  # the core with its cell, half-pair and quad (make core)
BENCH = "op_table"

NODES = {
    "vdda": "v(vdda)",
    "idd": "-i(Vdda)",
    "tail": "v(xdut.xcore.xc0.xha.tail)",
    "source": "v(xdut.xcore.xc0.xha.s1)",
    "vcmi": "v(vcmi)",
    "drain": "v(xdut.xcore.xc0.daa)",
    "vocm": "v(xdut.vocm)",
    "tail_tap": "v(xdut.xbias.tail_tap)",
    "drain_level": "v(xdut.xbias.drain_level)",
    "vdrv": "v(xdut.vdrv)",
    "sp": "v(xdut.sp)",
    "sn": "v(xdut.sn)",
    "outp": "v(outp)",
    "outn": "v(outn)",
    "vbn": "v(xdut.vbn)",
    "vbc": "v(xdut.vbc)",
    "vbp": "v(xdut.vbp)",
    "vctl": "v(xdut.xload.vctl)",
}

# Blocks whose devices are tabulated, each at one instance. The core is read at
# cell 0, whose A quad has its straight gates tied to vdrv and whose B quad is driven.
# The drivers are logic and are left out.
BLOCKS = [
    ("halfpair", "vga_halfpair", "xdut.xcore.xc0.xha"),
    ("quad A", "vga_quad", "xdut.xcore.xc0.xqa"),
    ("quad B", "vga_quad", "xdut.xcore.xc0.xqb"),
    ("load", "vga_load", "xdut.xload"),
    ("buffer", "vga_buffer", "xdut.xbuf"),
    ("bias", "vga_bias", "xdut.xbias"),
]

QUANTITIES = ["vds", "vdss", "vgt", "gm", "gds"]
MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos"}
ACRONYMS = {"CMFB", "OTA", "MIM", "NMOS", "PMOS"}


@dataclass(frozen=True)
class Device:
    block: str
    name: str
    group: str
    model: str
    path: str

    @property
    def label(self):
        return f"{self.block} {self.name}"

    def probe(self, quantity):
        return f"@n.{self.path}.n{self.model}[{quantity}]"


def logical_lines(path):
    lines = []
    for raw in path.read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    return lines


def read_devices(block, cell, prefix):
    path = ROOT / "spice" / f"{cell}.spice"
    devices = []
    inside = False
    group = ""
    for line in logical_lines(path):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == cell
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if not inside:
            continue
        heading = line.lstrip("*").strip()
        if line.startswith("*") and heading and heading == heading.upper() and any(c.isalpha() for c in heading):
            group = " ".join(word if word in ACRONYMS else word.lower() for word in heading.split())
            continue
        if words[0][0] in "xX":
            model = next((word for word in words[1:] if word in MOS_MODELS), None)
            if model:
                devices.append(Device(block, words[0].upper(), group, model, f"{prefix}.{words[0].lower()}"))
    if not devices:
        raise ValueError(f"no MOS devices found in {path}")
    return devices


# DECK
SOURCES_INCLUDE = ".include $ROOT/benches/static_sources.inc"
COMMON_MODE_SOURCE = "Ecm cm 0 vcmi 0 1"


def fixture_text(offset):
    # The shared fixture copies vcmi to the source's common mode. Here that copy is
    # moved by a series source, so the shared files stay as they are.
    fixture = (ROOT / "benches" / "static_fixture.inc").read_text().splitlines()
    sources = (ROOT / "benches" / "static_sources.inc").read_text().splitlines()
    if fixture.count(SOURCES_INCLUDE) != 1:
        raise ValueError(f"static_fixture.inc does not include static_sources.inc once as '{SOURCES_INCLUDE}'")
    if sources.count(COMMON_MODE_SOURCE) != 1:
        raise ValueError(f"static_sources.inc has no single line '{COMMON_MODE_SOURCE}'")
    moved = ["Ecm cm cmoffset vcmi 0 1", f"Vcmoffset cmoffset 0 {offset:g}"]
    index = sources.index(COMMON_MODE_SOURCE)
    sources = sources[:index] + moved + sources[index + 1:]
    index = fixture.index(SOURCES_INCLUDE)
    return fixture[:index] + sources + fixture[index + 1:]


def deck_text(devices, offset):
    lines = [
        "reechogain operating point",
        # Gmin and source stepping failed at ss, 1.26 V, 0 C with the input 30 mV low, and ngspice
        # then falls back to a transient operating point, which this table refuses. A 1 TOhm shunt
        # on every node lets Newton converge directly and moves no level.
        ".option rshunt=1e12",
    ]
    lines += [f".include $ROOT/spice/{name}.spice" for name in PARENTS]
    lines += [
        f".param code={CODE} vid=0 vpeak=0",
    ]
    lines += fixture_text(offset)
    lines += [
        ".control",
        "set num_threads=1",
        "op",
    ]

    # Each value gets its own vector, because a failed let leaves an empty echo
    # instead of an error, and a reused name would keep the previous value.
    probes = dict(NODES)
    for device in devices:
        for quantity in QUANTITIES:
            probes[f"{device.label}.{quantity}"] = device.probe(quantity)
    for index, (key, expression) in enumerate(probes.items()):
        lines.append(f"let q{index} = {expression}")
        lines.append(f'echo "{key.replace(" ", "_")} = $&q{index}"')
    lines += [".endc", ".end", ""]
    return "\n".join(lines), list(probes)


# CONFIGURATION
# Each case is a corner of a configuration written here, and signoff sim runs it, as for the crossings.
# Capacitors carry no DC current, so their corner stays typical.
def config_text(options, deck):
    lines = ['kind = "analog"', f'kit = "{KIT}"', ""]
    for case in CASES:
        lines += ["[[corner]]", f'name = "{case.name}"', f'process = "{case.process}"', f"vdd = {case.vdd:g}",
                  f"temp = {case.temp:g}", f'res = "{case.res}"', 'cap = "typ"', 'hbt = "typ"', ""]
    lines += ["[library]", f"cells = [{', '.join(f'{chr(34)}{cell}{chr(34)}' for cell in CELLS)}]",
              'schematic = "spice/{cell}.spice"', "", "[[cell]]", 'name = "vga_core"',
              f'schematic = "{CORE_SCHEMATIC}"', "", "[spice]", f'options = "{options}"', "",
              "[[bench]]", f'name = "{BENCH}"', f'deck = "{deck}"', ""]
    return "\n".join(lines)


# RUNS
# A singular matrix before gmin stepping is routine here. A failed operating point
# falls back to a transient one, which is never taken as a result.
FAILURE = re.compile(r"error|abort|iteration limit|timestep too small|transient op|no such|not found",
                     re.IGNORECASE)


def run_case(case, config, folder, keys):
    out = folder / case.name
    log = folder / f"{case.name}.log"
    command = ["signoff", "sim", "-j", "1", "--samples", "0", str(config), BENCH, "--corner", case.name,
               "--out", str(out)]
    with log.open("w") as stream:
        result = subprocess.run(command, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise ValueError(f"{case.name}: signoff sim exited with {result.returncode}, see {log}")
    run_log = out / "spec" / BENCH / case.name / "run.log"
    if not run_log.is_file():
        raise ValueError(f"{case.name}: {run_log} is missing")
    text = run_log.read_text(errors="replace")
    for line in text.splitlines():
        if FAILURE.search(line):
            raise ValueError(f"{case.name}: '{line.strip()}' in {run_log}")

    printed = {}
    for line in text.splitlines():
        key, equals, value = line.partition(" = ")
        if equals:
            printed[key.strip()] = value.strip()
    values = {}
    for key in keys:
        text_value = printed.get(key.replace(" ", "_"))
        try:
            values[key] = float(text_value)
        except (TypeError, ValueError):
            raise ValueError(f"{case.name}: {key} was not printed as a number ({text_value!r}) in {run_log}")
    return values


# FIGURES
SUMMING_PEAK = 0.11  # 0.4 Vpp differential out over A_buf, per side
OUTPUT_PEAK = 0.10
INPUT_PEAK = 0.0125


def margin_mv(values, device):
    if values[f"{device.label}.vgt"] < OFF_VGT:
        return None
    return (values[f"{device.label}.vds"] - values[f"{device.label}.vdss"]) * 1e3


def intrinsic_gain(values, device):
    return values[f"{device.label}.gm"] / values[f"{device.label}.gds"]


def common_mode(values, positive, negative):
    return (values[positive] + values[negative]) / 2


def node_rows(values):
    summing = common_mode(values, "sp", "sn")
    return [
        values["tail"],
        values["source"],
        values["vcmi"],
        values["drain"],
        values["vdrv"],
        summing,
        values["vdda"] - summing - SUMMING_PEAK,
        common_mode(values, "outp", "outn"),
    ]


NODE_LABELS = [
    ("tail drain", "tail device Vdsat plus the switch drop", "0.25 / 0.25 / 0.25"),
    ("input source", "tail plus I_tail * Rs / 2 (80 mV)", "0.33 / 0.33 / 0.33"),
    ("vcmi", "input source plus Vgs", "0.77 / 0.64 / 0.64"),
    ("input drain", "source plus Vdsat plus 60 mV", "0.49 / 0.49 / 0.49"),
    ("vdrv (on-gates)", "input drain plus switch Vgs", "0.95 / 0.82 / 0.82"),
    ("summing node CM (vocm)", "vdrv - Vth_sw + 50 mV + 0.11 V", "0.71 / 0.71 / 0.71"),
    ("PMOS Vsd at the positive peak", "at least Vdsat_p (0.17 V)", "0.32 / 0.44 / 0.32"),
    ("buffer output CM", "sink Vds of 0.1 V at the negative peak", "0.22 / 0.36 / 0.36"),
]

LEVEL_LABELS = [
    ("vdda current (uA)", lambda v: v["idd"] * 1e6, 1),
    ("tail tap (V)", lambda v: v["tail_tap"], 3),
    ("drain level (V)", lambda v: v["drain_level"], 3),
    ("vocm reference (V)", lambda v: v["vocm"], 3),
    ("vdrv (V)", lambda v: v["vdrv"], 3),
    ("vbn (V)", lambda v: v["vbn"], 3),
    ("vbc (V)", lambda v: v["vbc"], 3),
    ("vbp (V)", lambda v: v["vbp"], 3),
    ("vctl (V)", lambda v: v["vctl"], 3),
]


def find(devices, label):
    for device in devices:
        if device.label == label:
            return device
    raise ValueError(f"device {label} is not in the netlist")


def rule_rows(devices):
    def peak(device, swing):
        def rule(values):
            margin = margin_mv(values, device)
            return None if margin is None else margin - swing * 1e3
        return rule

    return [
        ("tail device", "Vds - Vdsat", peak(find(devices, "halfpair XMT"), 0)),
        ("input device at the input peak", "Vds - 12.5 mV - Vdsat",
         peak(find(devices, "halfpair XM1"), INPUT_PEAK)),
        ("quad A switch at the negative peak", "Vds - 0.11 V - Vdsat",
         peak(find(devices, "quad A XMS1"), SUMMING_PEAK)),
        ("quad B switch at the negative peak", "Vds - 0.11 V - Vdsat",
         peak(find(devices, "quad B XMS1"), SUMMING_PEAK)),
        ("fixed load at the positive peak", "Vsd - 0.11 V - Vsdsat",
         peak(find(devices, "load XMFP"), SUMMING_PEAK)),
        ("controlled load at the positive peak", "Vsd - 0.11 V - Vsdsat",
         peak(find(devices, "load XMCP"), SUMMING_PEAK)),
        ("buffer follower at the positive peak", "Vds - 0.1 V - Vdsat",
         peak(find(devices, "buffer XMFP"), OUTPUT_PEAK)),
        ("buffer sink cascode at the negative peak", "Vds - 0.1 V - Vdsat",
         peak(find(devices, "buffer XMSP"), OUTPUT_PEAK)),
    ]


# DOCUMENT
def source_level(offset_mv):
    if offset_mv == 0:
        return "vcmi"
    return f"vcmi {'+' if offset_mv > 0 else '-'} {abs(offset_mv):g} mV"


def volts(value):
    return f"{value:.3f}"


def mark(margin, thin=THIN_MV):
    if margin is None:
        return "off"
    text = f"{margin:.0f}"
    if margin < 0:
        return f"**{text}**"
    if margin < thin:
        return f"_{text}_"
    return text


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def spread(margins):
    cases = [(value, case.name) for value, case in margins if value is not None]
    low = min(cases)
    high = max(cases)
    return f"{low[0]:.0f} mV ({low[1]}) to {high[0]:.0f} mV ({high[1]})"


def where(margins, test, values=True):
    chosen = [(value, case) for value, case in margins if value is not None and test(value)]
    if len(chosen) == len(CASES):
        return "in every case"
    if values:
        return "at " + ", ".join(f"{case.name} ({value:.0f} mV)" for value, case in chosen)
    return "at " + ", ".join(case.name for _, case in chosen)


def findings(devices, results, rules):
    lines = []

    # Devices of one group with equal margins, such as the two sides of a pair, share a line.
    merged = {}
    for device in devices:
        if device.label in SWITCHES:
            continue
        margins = [(margin_mv(results[case.name], device), case) for case in CASES]
        rounded = tuple(None if value is None else round(value) for value, _ in margins)
        merged.setdefault((device.block, device.group, rounded), (margins, []))[1].append(device.name)
    for (block, group, _), (margins, names) in merged.items():
        if all(value is None for value, _ in margins):
            continue
        negative = any(value is not None and value < 0 for value, _ in margins)
        thin = any(value is not None and 0 <= value < THIN_MV for value, _ in margins)
        off = any(value is None for value, _ in margins)
        if not (negative or thin or off):
            continue
        subject = f"{block} {' and '.join(names)} ({group})"
        plural = len(names) > 1
        pronoun = "They are" if plural else "It is"
        parts = [f"{subject} {'range' if plural else 'ranges'} from {spread(margins)}."]
        if negative:
            parts.append(f"{pronoun} out of saturation {where(margins, lambda value: value < 0)}.")
        if thin:
            parts.append(f"{pronoun} under {THIN_MV:.0f} mV "
                         f"{where(margins, lambda value: 0 <= value < THIN_MV, False)}.")
        if off:
            cases = ", ".join(case.name for value, case in margins if value is None)
            parts.append(f"{pronoun} off at {cases}.")
        lines.append("- " + " ".join(parts))

    for name, _, rule in rules:
        margins = [(rule(results[case.name]), case) for case in CASES]
        missed = [(value, case) for value, case in margins if value is not None and value < 0]
        thin = [(value, case) for value, case in margins if value is not None and 0 <= value < THIN_MV]
        if len(missed) == len(CASES):
            lines.append(f"- The rule for the {name} is missed in every case, with margins from {spread(missed)}.")
        elif missed:
            lines.append(f"- The rule for the {name} is missed {where(margins, lambda value: value < 0)}.")
        if thin:
            lines.append(f"- The {name} keeps under {THIN_MV:.0f} mV "
                         f"{where(margins, lambda value: 0 <= value < THIN_MV)}.")
    if not lines:
        lines.append(f"- Every device and rule keeps at least {THIN_MV:.0f} mV in every case.")
    return "\n".join(lines)


def document(devices, results, offset_mv):
    names = [case.name for case in CASES]
    typical = results["tt"]
    load = find(devices, "load XMFP")
    inputs = find(devices, "halfpair XM1")
    tail = find(devices, "halfpair XMT")
    switch = find(devices, "halfpair XMC")
    vcmi = [results[name]["vcmi"] for name in names]
    output = [common_mode(results[name], "outp", "outn") for name in names]
    rules = rule_rows(devices)
    always_off = [device.label for device in devices
                  if all(margin_mv(results[name], device) is None for name in names)]

    case_rows = [[case.name, case.process, f"{case.vdd:.2f} V", f"{case.temp:g} C",
                  RESISTOR_WORDS[case.res], case.corner] for case in CASES]
    node_values = {name: node_rows(results[name]) for name in names}
    node_table = [[label, rule] + [volts(node_values[name][index]) for name in names] + [planned]
                  for index, (label, rule, planned) in enumerate(NODE_LABELS)]
    level_table = [[label] + [f"{function(results[name]):.{digits}f}" for name in names]
                   for label, function, digits in LEVEL_LABELS]
    device_table = [[device.label, device.group] + [mark(margin_mv(results[name], device)) for name in names]
                    for device in devices if device.label not in always_off]
    rule_table = [[label, text] + [mark(rule(results[name])) for name in names]
                  for label, text, rule in rules]

    lines = [
        "Written by benches/op_table.py through `make op-table`. Edit the script, not this file.",
        "",
        "# Operating point",
        "",
        f"The channel is held at code {CODE} with the static fixture of the benches: kit inverters drive "
        f"the therm bits, the 1 kOhm differential source takes its common mode from {source_level(offset_mv)}, "
        "and vcmi and each output carry 2 pF. Each case is a corner of a configuration that the script writes, "
        "run by `signoff sim` on the schematics of every block. The capacitor corner stays typical because no "
        "capacitor carries DC current, and the drawn core's extraction adds capacitance only. Core nodes and devices are read in cell 0, half A, whose quad has its straight gates tied "
        "to vdrv. Quad B of the same cell is switched by its driver, which runs from vdrv.",
        "",
        table(["Case", "Process", "vdda", "Temperature", "rppd", "Signoff corner"], case_rows),
        "",
        "## Stack nodes",
        "",
        "Node voltages are in volts. The PMOS Vsd row is vdda less the summing-node common mode and its "
        f"{SUMMING_PEAK:.2f} V peak. The planned column gives slow_cold, fast_hot and ff at 1.14 V and 70 C "
        "from the headroom table of the architecture (reechogain architecture, Operating point and headroom). "
        "That plan had a cascoded tail. The channel now holds the tail's upper device on as a switch and "
        "gives the 0.15 V it took to the PMOS loads, so the tail drain sits below the plan and the PMOS Vsd "
        "above it.",
        "",
        table(["Node", "Must hold"] + names + ["Planned"], node_table),
        "",
        f"Over these cases vcmi spans {min(vcmi):.3f} to {max(vcmi):.3f} V and the output common mode "
        f"spans {min(output):.3f} to {max(output):.3f} V.",
        "",
        "## Levels and supply current",
        "",
        table(["Level"] + names, level_table),
        "",
        "## Saturation margins",
        "",
        "The margin is Vds - Vdsat in mV (Vsd - Vsdsat for PMOS), taken from the PSP103 operating-point "
        "outputs vds and vdss of the OSDI instance inside each kit subcircuit (for example "
        "@n.xdut.xload.xmfp.nsg13_lv_pmos[vdss]). Both are positive for an on PMOS. The model's vdss is "
        "larger than Vgs - Vth because it includes the few kT/q that a device needs to leave the linear "
        f"region. At tt the fixed load ({load.label}) has Vgs - Vth = "
        f"{typical[f'{load.label}.vgt'] * 1e3:.0f} mV and vdss = {typical[f'{load.label}.vdss'] * 1e3:.0f} mV, "
        f"and the input device ({inputs.label}), near weak inversion, has "
        f"{typical[f'{inputs.label}.vgt'] * 1e3:.0f} mV and {typical[f'{inputs.label}.vdss'] * 1e3:.0f} mV. "
        "The intrinsic gain confirms where vdss puts the edge. At tt the tail device "
        f"({tail.label}) has a margin of {margin_mv(typical, tail):.0f} mV and gm/gds = "
        f"{intrinsic_gain(typical, tail):.1f}. The tail's upper device ({switch.label}) and its replica "
        "in the bias are held on from vdda and run as switches in the linear region, so their margins are "
        f"negative by design (Vds {typical[f'{switch.label}.vds'] * 1e3:.0f} mV at tt) and the findings "
        "leave them out.",
        "",
        f"Negative margins are in bold and margins under {THIN_MV:.0f} mV in italics. A device more than "
        f"{-OFF_VGT * 1e3:.0f} mV below threshold is shown as off.",
        "",
        table(["Device", "Group"] + names, device_table),
        "",
    ]
    if always_off:
        lines += [f"Off in every case and left out of the table: {', '.join(always_off)}.", ""]
    lines += [
        "## Margins at the signal peaks",
        "",
        f"Each row takes the quiescent margin less the swing at full scale ({SUMMING_PEAK:.2f} V a side on "
        f"the summing nodes, {OUTPUT_PEAK:.2f} V a side at the outputs and {INPUT_PEAK * 1e3:.1f} mV a side "
        f"at the input). Values are in mV. A negative one, in bold, means the device leaves saturation at "
        f"its peak, and one under {THIN_MV:.0f} mV, in italics, falls short of the margin aimed for. The input "
        "common mode may sit 30 mV either side of vcmi. A low one lowers the tails and a high one squeezes "
        "the input devices, so the tables are also written with --cm-offset-mv -30 and +30.",
        "",
        table(["Check", "Margin"] + names, rule_table),
        "",
        "## Findings",
        "",
        findings(devices, results, rules),
        "",
    ]
    return "\n".join(lines)


# MAIN
def main():
    parser = argparse.ArgumentParser(description="Operating point of the channel at every corner and crossing.")
    parser.add_argument("--build", default=str(ROOT / "build" / "op"), help="folder for the decks and logs")
    parser.add_argument("--doc", default=str(ROOT / "doc" / "operating_point.md"), help="document to write")
    parser.add_argument("--jobs", type=int, default=2, help="simulations at once")
    parser.add_argument("--cm-offset-mv", type=float, default=0.0,
                        help="input common mode relative to vcmi, in mV")
    arguments = parser.parse_args()

    build = Path(arguments.build)
    try:
        options = tomllib.loads((ROOT / "signoff" / "reechogain.toml").read_text())["spice"]["options"]
        devices = [device for block in BLOCKS for device in read_devices(*block)]
        rule_rows(devices)
        deck, keys = deck_text(devices, arguments.cm_offset_mv / 1e3)
        if build.exists():
            shutil.rmtree(build)
        build.mkdir(parents=True)
        (build / f"{BENCH}.sp").write_text(deck)
        config = build / f"{BENCH}.toml"
        config.write_text(config_text(options, os.path.relpath(build / f"{BENCH}.sp", ROOT)))
        subprocess.run(["signoff", "validate", str(config)], cwd=ROOT, check=True)
    except (OSError, KeyError, ValueError, subprocess.CalledProcessError) as error:
        print(f"op_table: {error}", file=sys.stderr)
        return 1

    results = {}
    errors = []
    with ThreadPoolExecutor(max_workers=max(1, arguments.jobs)) as pool:
        futures = {case.name: pool.submit(run_case, case, config, build, keys) for case in CASES}
        for name, future in futures.items():
            try:
                results[name] = future.result()
            except (OSError, ValueError) as error:
                errors.append(str(error))
    if errors:
        for error in errors:
            print(f"op_table: {error}", file=sys.stderr)
        return 1

    for case in CASES:
        values = results[case.name]
        print(f"{case.name}: idd {values['idd'] * 1e6:.1f} uA, vcmi {values['vcmi']:.3f} V, "
              f"vocm {values['vocm']:.3f} V, vdrv {values['vdrv']:.3f} V")

    try:
        text = document(devices, results, arguments.cm_offset_mv)
    except (KeyError, ValueError) as error:
        print(f"op_table: {error}", file=sys.stderr)
        return 1
    doc = Path(arguments.doc)
    doc.parent.mkdir(parents=True, exist_ok=True)
    doc.write_text(text)
    print(f"wrote {doc}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
