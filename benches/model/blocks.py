#!/usr/bin/env python3
"""Block runs of the rufous-rail transistors that give the real-number model its parameters."""

import argparse
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path
from types import SimpleNamespace

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches" / "post"))

from measure import (REFERENCE_ON_V, MeasureError, _log_interpolate, column, load_step, loop_gain,  # noqa: E402
                     nulling_resistance, read_waves)

HERE = Path(__file__).resolve().parent
POINTS = ("sleep_low", "sleep_high", "active_low", "active_high")
MIM = "sky130_fd_pr__cap_mim_m3_1"
GM1_HZ = 10
GATE_HZ = 10e3  # gate-node capacitance, well above the amplifier's output pole
CAPACITOR_HZ = 1e3
FB_STEP = 0.1
STEP_EDGES = "50u,200u"  # load rise and fall starts in step.sp
STEP_WINDOW = 5e-6


# NETLIST TEXT

def logical_lines(text):
    """Cards of a SPICE text with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s[$;]", " " + raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasureError("continuation line before any card")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuits(text):
    """Body cards of every .subckt, by lower-case name."""
    cells, name = {}, None
    for line in logical_lines(text):
        words = line.lower().split()
        if words[0] == ".subckt":
            if name is not None or len(words) < 2:
                raise MeasureError(f"nested or unnamed .subckt: {line}")
            name = words[1]
            cells[name] = []
        elif words[0] == ".ends":
            if name is None:
                raise MeasureError(".ends without .subckt")
            name = None
        elif name is not None:
            cells[name].append(line)
    if name is not None:
        raise MeasureError(f".subckt {name} has no .ends")
    return cells


SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise MeasureError(f"not a number: {text!r}")
    return float(match[1]) * SUFFIXES.get(match[2], 1.0)


def instance(line):
    """Name, nodes, model and parameters of an X card."""
    line = re.sub(r"\s*=\s*", "=", line)
    words = line.split()
    plain = [index for index, word in enumerate(words) if "=" not in word]
    if len(plain) < 3 or plain != list(range(len(plain))):
        raise MeasureError(f"can't read the instance {line!r}")
    parameters = {}
    for word in words[len(plain):]:
        key, _, value = word.partition("=")
        if not key or not value:
            raise MeasureError(f"can't read {word!r} in {line!r}")
        spice_number(value)
        parameters[key.lower()] = value
    return words[0], [node.lower() for node in words[1:len(plain) - 1]], words[len(plain) - 1].lower(), parameters


def capacitors(cards, first, second):
    """MIM capacitors between two nodes, as (nodes, parameters) with the nodes in the card's order."""
    found = []
    for card in cards:
        if card[0].lower() != "x" or MIM not in card.lower():
            continue
        name, nodes, model, parameters = instance(card)
        if model == MIM and len(nodes) == 2 and set(nodes) == {first.lower(), second.lower()}:
            if "w" not in parameters or "l" not in parameters:
                raise MeasureError(f"{name}: no w or l")
            found.append((nodes, parameters))
    return found


def core_kind(cells):
    """'schematic' when ldo_core instantiates ldo_miller, 'extracted' when it is flat."""
    if "ldo_core" not in cells:
        raise MeasureError("the netlist has no ldo_core")
    models = [card.lower().split()[-1] for card in cells["ldo_core"] if card[0].lower() == "x" and "=" not in card]
    if "ldo_miller" in models:
        if "ldo_miller" not in cells:
            raise MeasureError("ldo_core instantiates ldo_miller, which the netlist does not define")
        return "schematic"
    if any("xmiller_mid" in card.lower().split() for card in cells["ldo_core"]):
        return "extracted"
    raise MeasureError("ldo_core is neither hierarchical (ldo_miller) nor extracted (xmiller_mid)")


def miller_capacitors(text):
    """The core's kind and its Cc plates between GATE and the Miller mid node."""
    cells = subcircuits(text)
    kind = core_kind(cells)
    if kind == "schematic":
        found = capacitors(cells["ldo_miller"], "gate", "mid")
    else:
        found = capacitors(cells["ldo_core"], "gate", "xmiller_mid")
    if not found:
        raise MeasureError(f"no {MIM} between GATE and the Miller mid node in the {kind} ldo_core")
    return kind, found


def load_capacitors(text):
    found = capacitors(subcircuits(text).get("bench_load", []), "rail", "vss")
    if not found:
        raise MeasureError(f"no {MIM} in bench_load")
    return found


def copies(found, prefix, driven, top):
    """Cards of capacitor copies from driven to ground, with top (the node's own side) on driven."""
    cards = []
    for number, (nodes, parameters) in enumerate(found, start=1):
        ends = (driven, "0") if nodes[0] == top else ("0", driven)
        values = " ".join(f"{key}={value}" for key, value in parameters.items())
        cards.append(f"{prefix}{number} {ends[0]} {ends[1]} {MIM} {values}")
    return "\n".join(cards)


PLACEHOLDER = re.compile(r"\$\{(\w+)\}")


def fill(template, values):
    missing = sorted(set(PLACEHOLDER.findall(template)) - set(values))
    if missing:
        raise MeasureError(f"no value for {', '.join(missing)}")
    return PLACEHOLDER.sub(lambda match: values[match[1]], template)


# NGSPICE

FAILURE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such (vector|variable|command)|"
                     r"is not available|could not find a valid modelname|unable to open|is not a valid|undefined parameter|"
                     r"singular matrix|too (few|many) parameters", re.I | re.M)


def check_log(text, deck):
    match = FAILURE.search(text)
    if match:
        line = text[text.rfind("\n", 0, match.start()) + 1:].split("\n", 1)[0].strip()
        raise MeasureError(f"{deck}: ngspice printed: {line[:200]}")


def log_path(folder, deck):
    return folder / f"ngspice_{Path(deck).stem}.log"


def start(folder, deck):
    log = open(log_path(folder, deck), "w")
    try:
        return subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=subprocess.STDOUT), log
    except OSError as error:
        log.close()
        raise MeasureError(f"can't run ngspice: {error}")


def finish(folder, deck, process, log):
    status = process.wait()
    log.close()
    path = log_path(folder, deck)
    if status != 0:
        raise MeasureError(f"{deck}: ngspice exited with status {status}, see {path}")
    check_log(path.read_text(errors="replace"), deck)


# DATA FILES

def read_point(path):
    """One row of wrdata from an operating point. The first column is the plot's scale and is skipped."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        rows = [line.split() for line in handle if line.strip()]
    if len(rows) != 2 or len(rows[0]) != len(rows[1]) or len(rows[0]) < 2:
        raise MeasureError(f"{path}: expected a header and one row of equal length")
    try:
        values = [float(field) for field in rows[1]]
    except ValueError:
        raise MeasureError(f"{path}: not a number in {' '.join(rows[1])}")
    if not all(math.isfinite(value) for value in values):
        raise MeasureError(f"{path}: value is not finite")
    return dict(zip(rows[0][1:], values[1:]))


def value(point, name):
    if name not in point:
        raise MeasureError(f"no value {name!r} (have {', '.join(point)})")
    return point[name]


def write_parameters(path, entries, comments=()):
    lines = [f"# {comment}" for comment in comments]
    names = set()
    for name, number in entries:
        if not re.fullmatch(r"[a-z][a-z0-9_]*", name) or name in names:
            raise MeasureError(f"bad or repeated name {name!r}")
        if not isinstance(number, (int, float)) or not math.isfinite(number):
            raise MeasureError(f"{name} is not a finite number: {number!r}")
        names.add(name)
        lines.append(f"{name} {number:.6e}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    result = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        words = line.split()
        if len(words) != 2 or words[0] in result:
            raise MeasureError(f"{path}:{number}: expected one new 'name value' pair")
        try:
            result[words[0]] = float(words[1])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {words[1]!r}")
        if not math.isfinite(result[words[0]]):
            raise MeasureError(f"{path}:{number}: {words[0]} is not finite")
    return result


# FIGURES

def capacitance(waves, name, at=CAPACITOR_HZ):
    """C of a copy driven with 1 V of AC, whose source current is -jwC."""
    farads = -_log_interpolate(waves["frequency"], column(waves, name), at) / (2 * math.pi * at)
    if not farads > 0:
        raise MeasureError(f"{name}: capacitance {farads:g} F is not positive")
    return farads


def complex_at(waves, real, imaginary, at):
    frequency = waves["frequency"]
    return complex(_log_interpolate(frequency, column(waves, real), at), _log_interpolate(frequency, column(waves, imaginary), at))


def gate_currents(held, fb):
    """Gate current sourced with FB above its hold and sunk with FB below, both positive when right."""
    sweep, current = column(held, "v-sweep"), column(held, "held_gate")
    for rsrc in column(held, "held_rsrc"):
        if rsrc < REFERENCE_ON_V:
            raise MeasureError(f"held amplifier's reference is off (rsrc {rsrc * 1e3:.1f} mV)")

    def at(level):
        for step, amps in zip(sweep, current):
            if abs(step - level) < 1e-4:
                return amps
        raise MeasureError(f"no FB sweep point at {level:.4f} V")

    return at(fb + FB_STEP), -at(fb - FB_STEP)


def amplifier(loop, gate, held, fb, cc):
    """gm1, ro1, cgate, iup and idown of the error amplifier with GATE, FB and VOUT held."""
    gm1 = complex_at(loop, "gm1_re", "gm1_im", GM1_HZ).real
    admittance = complex_at(gate, "y_re", "y_im", GM1_HZ)
    ro1 = 1 / admittance.real if admittance.real != 0 else math.inf
    cgate = complex_at(gate, "y_re", "y_im", GATE_HZ).imag / (2 * math.pi * GATE_HZ) - cc
    iup, idown = gate_currents(held, fb)
    figures = {"gm1": gm1, "ro1": ro1, "cgate": cgate, "iup": iup, "idown": idown}
    for name, number in figures.items():
        if not (math.isfinite(number) and number > 0):
            raise MeasureError(f"{name} is {number:g}, not positive")
    return figures


def operating_point(op):
    """Node voltages, divider, pass device and ground current of the closed loop."""
    rsrc = value(op, "rsrc")
    if rsrc < REFERENCE_ON_V:
        raise MeasureError(f"reference is off (rsrc {rsrc * 1e3:.1f} mV)")
    divider = value(op, "divider")
    if not divider > 0:
        raise MeasureError(f"divider current {divider:g} A is not positive")
    return {
        "vin": value(op, "vin_pin"),
        "load": value(op, "drawn"),
        "vout": value(op, "vout"),
        "vgate": value(op, "vgate"),
        "vfb": value(op, "vfb"),
        "vref": value(op, "vref"),
        "gm_pass": value(op, "gm_pass"),
        "gds_pass": value(op, "gds_pass"),
        "iq": value(op, "supply") - value(op, "drawn"),
        "rdiv": value(op, "vsense") / divider,
        "beta": value(op, "vfb") / value(op, "vout"),
    }


def loop_figures(name, loop, op):
    """UGF and phase margin of the loop, through the loop bench's own measure."""
    count = len(loop["frequency"])
    waves = dict(loop)
    for key in ("rsrc", "x_v", "gm_pass"):
        waves[key] = [value(op, key)] * count
    figures = dict(loop_gain(f"loop_{name}", waves, None))
    return figures["ugf_khz"] * 1e3, figures[f"pm_{name.split('_')[0]}"]


def point_figures(name, folder, cc):
    op = read_point(folder / f"op_{name}.dat")
    loop = read_waves(folder / f"loop_{name}.dat", "frequency")
    gate = read_waves(folder / f"gate_{name}.dat", "frequency")
    held = read_waves(folder / f"held_{name}.dat", "v-sweep")
    figures = operating_point(op)
    # the Miller plates' copies carry cref_im, as the loop bench's reference Cc does
    figures["rz"] = nulling_resistance(loop)
    figures.update(amplifier(loop, gate, held, figures["vfb"], cc))
    figures["amp_gain_db"] = 20 * math.log10(figures["gm1"] * figures["ro1"])
    figures["amp_pole_hz"] = 1 / (2 * math.pi * figures["ro1"] * (figures["cgate"] + cc))
    figures["ugf"], figures["pm"] = loop_figures(name, loop, op)
    return figures


def step_figures(folder):
    waves = read_waves(folder / "step.dat", "time")
    figures = dict(load_step("step_active", waves, SimpleNamespace(edges=STEP_EDGES, final_window=STEP_WINDOW)))
    return figures["droop_mv"] * 1e-3, figures["overshoot_mv"] * 1e-3


PER_POINT = ("load", "vout", "vgate", "vfb", "vref", "gm_pass", "gds_pass", "rz",
             "gm1", "ro1", "cgate", "iup", "idown", "iq", "amp_gain_db", "amp_pole_hz")


def parameters(points, cc, cload):
    def average(key):
        return sum(points[name][key] for name in POINTS) / len(POINTS)

    entries = [("cc", cc), ("cload", cload), ("beta", average("beta")), ("rdiv", average("rdiv")), ("vin", average("vin"))]
    for name in POINTS:
        entries += [(f"{key}_{name}", points[name][key]) for key in PER_POINT]
    return entries


def transistor_figures(points, droop, rise):
    entries = []
    for name in POINTS:
        entries += [(f"ugf_{name}", points[name]["ugf"]), (f"pm_{name}", points[name]["pm"])]
    return entries + [("droop_active", droop), ("rise_active", rise)]


# RUN

STARTUP = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


def environment(name):
    if not os.environ.get(name):
        raise MeasureError(f"{name} is not set")
    return os.environ[name]


def write_decks(folder):
    header, netlist = Path(environment("SIGNOFF_HEADER")).resolve(), Path(environment("SIGNOFF_NETLIST")).resolve()
    kind, miller = miller_capacitors(netlist.read_text())
    decap = load_capacitors((ROOT / "benches" / "fixture.spice").read_text())
    values = {
        "header": str(header),
        "netlist": str(netlist),
        "root": str(ROOT),
        "separator": "." if kind == "schematic" else "_",
        "miller_copies": copies(miller, "XCM", "miller_copy", "gate"),
        "decap_copies": copies(decap, "XCD", "decap_copy", "rail"),
    }
    for deck in ("blocks.sp", "step.sp"):
        (folder / deck).write_text(fill((HERE / deck).read_text(), values))
    # Outside signoff no start-up file sets the kit's compatibility mode, so one is
    # written beside the decks. signoff's own, named by SPICE_USERINIT_DIR, is kept.
    if not os.environ.get("SPICE_USERINIT_DIR"):
        (folder / ".spiceinit").write_text(STARTUP)
    return kind, len(miller)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("outdir", type=Path)
    args = parser.parse_args(argv)
    folder = args.outdir.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    corner = os.environ.get("SIGNOFF_CORNER", "corner")
    began = time.monotonic()
    runs = []
    try:
        kind, plates = write_decks(folder)
        print(f"blocks: {corner}, {kind} ldo_core, {plates} Cc plates")
        for deck in ("blocks.sp", "step.sp"):
            runs.append((deck, *start(folder, deck)))
        while runs:
            deck, process, log = runs.pop(0)
            finish(folder, deck, process, log)
        loop = read_waves(folder / f"loop_{POINTS[0]}.dat", "frequency")
        cc, cload = capacitance(loop, "cref_im"), capacitance(loop, "cload_im")
        points = {name: point_figures(name, folder, cc) for name in POINTS}
        droop, rise = step_figures(folder)
        write_parameters(folder / "model_params.txt", parameters(points, cc, cload),
                         [f"rufous-rail block runs, {corner}, {kind} ldo_core"])
        write_parameters(folder / "transistor_figures.txt", transistor_figures(points, droop, rise),
                         [f"rufous-rail transistor figures, {corner}, {kind} ldo_core, not read by the model"])
    except (MeasureError, OSError) as error:
        for deck, process, log in runs:
            process.kill()
            process.wait()
            log.close()
        print(f"blocks: {error}", file=sys.stderr)
        return 1

    print(f"blocks: cc {cc * 1e12:.2f} pF, cload {cload * 1e9:.3f} nF")
    for name in POINTS:
        point = points[name]
        print(f"blocks: {name:<11} vout {point['vout']:.4f} V, gm_pass {point['gm_pass'] * 1e3:.3g} mS, "
              f"rz x gm_pass {point['rz'] * point['gm_pass']:.2f}, gain {point['amp_gain_db']:.1f} dB, "
              f"iq {point['iq'] * 1e6:.2f} uA, ugf {point['ugf'] / 1e3:.1f} kHz, pm {point['pm']:.1f} deg")
    print(f"blocks: active droop {droop * 1e3:.1f} mV, rise {rise * 1e3:.1f} mV, {time.monotonic() - began:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
