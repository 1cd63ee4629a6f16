#!/usr/bin/env python3
import argparse
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches" / "model"))

from blocks import STARTUP, check_log, core_kind, fill, subcircuits  # noqa: E402
from measure import REFERENCE_ON_V, MeasureError  # noqa: E402

HERE = Path(__file__).resolve().parent
SEARCH_DECK = "search.sp"
MUX_DECK = "mux.sp"
CHOICE = "choice.sp"

CODES = tuple(range(16))
UNTRIMMED_CODE = 8
TARGET_V = 1.2
TRIM_TEMPERATURE = 27
TRIM_SUPPLY = "1.8"
TEMPERATURES = (0, 85)
SUPPLIES = ("1.62", "1.98")
LOADS = ("20u", "200u")
# JUDGED POINTS
# At each temperature the regulator boots from VIN at 0 and then steps through
# the points below, each held until SETTLED_V. An operating point at each one
# fails gmin and source stepping on some mismatch samples at 85 C on the
# extracted core, and ngspice's transient fallback then stops short of the
# settled state, while the same sample boots and settles in a transient.
SEQUENCE = (("1.62", "20u"), ("1.62", "200u"), ("1.98", "200u"), ("1.98", "20u"))
STEP_TIMES = (0.0, 350e-6, 500e-6, 650e-6)  # VIN ramps at the first, then one change at each
EDGE = 10e-6
JUDGED_STOP = 800e-6
WINDOW = 10e-6  # averaged just before the next change
SETTLED_V = 2e-4  # VOUT across the window, a tenth of the quantisation step's half
VREFI_ON_V = 0.3  # the bandgap's zero-current state leaves VREFI near 0 V
PREDICTION_V = 1e-3  # a tenth of a step
SELECTED_V = 1e-4  # FB against the selected tap; neighbouring taps are 5 mV apart
LOAD_TOLERANCE = 0.05  # the bench sink and its reference copy carry mismatch of their own, about 2%
PIN_LOW, PIN_HIGH = 0.1, 0.9  # TRIM pin over VIN
FAILURE = re.compile(r"source stepping failed|transient op|no convergence", re.I)
# On the extracted core an operating point that follows another at a different
# temperature or load can fail gmin and source stepping on some mismatch samples,
# where the same point solved first converges. ngspice then finds it by its
# transient fallback, which is taken when it finishes, since the checks of
# check_point and the rows themselves see a reference left in its zero state.
FALLBACK = re.compile(r"^Warning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\n", re.M)

PROBES = (
    ("vout", "v(vout)"),
    ("rsrc", "v(xcore.xbias{separator}rsrc)"),
    ("vrefi", "v(vrefi)"),
    ("vin_pin", "v(vin_source)"),
    ("drawn", "i(v.xload.vsense)"),
    ("pin3", "v(trim3)"),
    ("pin2", "v(trim2)"),
    ("pin1", "v(trim1)"),
    ("pin0", "v(trim0)"),
)
SUFFIXES = {"u": 1e-6, "m": 1e-3, "": 1.0}


class BenchError(Exception):
    pass


def amps(load):
    match = re.fullmatch(r"(\d+(?:\.\d+)?)([um]?)", load)
    if not match:
        raise BenchError(f"not a load: {load!r}")
    return float(match[1]) * SUFFIXES[match[2]]


def judged_file(temperature):
    return f"judged-{temperature}.dat"


def judged_points():
    """(temperature, supply, load) of each judged point, in the order that the deck runs them."""
    return [(temperature, supply, load) for temperature in TEMPERATURES for supply, load in SEQUENCE]


def windows():
    """The averaging window (start, stop) of each point of SEQUENCE, in seconds."""
    return [(start - WINDOW, start) for start in STEP_TIMES[1:]] + [(JUDGED_STOP - WINDOW, JUDGED_STOP)]


def tap(code):
    return f"tap{code}"


# DATA FILES

def read_rows(path, scale=None):
    """Rows of a wrdata file as one dict each. A DC sweep's scale may repeat when it is nested."""
    if not os.path.isfile(path):
        raise BenchError(f"{path}: no such file")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 2:
        raise BenchError(f"{path}: no rows")
    names = lines[0]
    if (scale is not None and names[0] != scale) or len(set(names)) != len(names):
        raise BenchError(f"{path}: header {' '.join(names)} does not start with {scale} or repeats a name")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise BenchError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            numbers = [float(field) for field in fields]
        except ValueError:
            raise BenchError(f"{path}:{number}: not a number in {' '.join(fields)}")
        if not all(math.isfinite(number) for number in numbers):
            raise BenchError(f"{path}:{number}: value is not finite")
        rows.append(dict(zip(names, numbers)))
    return rows


def read_one(path):
    """The single row of an operating point's file."""
    rows = read_rows(path)
    if len(rows) != 1:
        raise BenchError(f"{path}: {len(rows)} rows, expected one")
    return rows[0]


def value(point, name):
    if name not in point:
        raise BenchError(f"no value {name!r} (have {', '.join(point)})")
    return point[name]


# CHECKS

def check_running(point, where, refsel):
    rsrc = value(point, "rsrc")
    if rsrc < REFERENCE_ON_V:
        raise BenchError(f"{where}: the beta multiplier is in its zero-current state (rsrc {rsrc * 1e3:.1f} mV)")
    if refsel:
        vrefi = value(point, "vrefi")
        if vrefi < VREFI_ON_V:
            raise BenchError(f"{where}: the bandgap is in its zero-current state (VREFI {vrefi * 1e3:.1f} mV)")


def applied_code(point, where):
    """The code on the TRIM pins, each read against VIN."""
    supply = value(point, "vin_pin")
    if not supply > 0:
        raise BenchError(f"{where}: VIN is {supply:g} V")
    code = 0
    for bit in (3, 2, 1, 0):
        ratio = value(point, f"pin{bit}") / supply
        if PIN_LOW < ratio < PIN_HIGH:
            raise BenchError(f"{where}: TRIM{bit} sits at {ratio:.2f} of VIN")
        code = 2 * code + (ratio >= PIN_HIGH)
    return code


def check_point(point, where, refsel, supply, load, code):
    check_running(point, where, refsel)
    if abs(value(point, "vin_pin") - float(supply)) > 1e-6:
        raise BenchError(f"{where}: VIN is {value(point, 'vin_pin'):.4f} V, not {supply} V")
    drawn = value(point, "drawn")
    if abs(drawn - amps(load)) > LOAD_TOLERANCE * amps(load):
        raise BenchError(f"{where}: the load draws {drawn * 1e6:.2f} uA, not {load}A")
    if applied_code(point, where) != code:
        raise BenchError(f"{where}: the TRIM pins carry code {applied_code(point, where)}, not {code}")


def check_log_text(text, deck, temperatures):
    """ngspice's own complaints, and the temperature of each analysis in order."""
    text, fallbacks = FALLBACK.subn("", text)
    if fallbacks:
        print(f"trim search: {deck}: {fallbacks} operating points found by the transient fallback", file=sys.stderr)
    try:
        check_log(text, deck)
    except MeasureError as error:
        raise BenchError(str(error))
    match = FAILURE.search(text)
    if match:
        raise BenchError(f"{deck}: ngspice printed '{match[0]}'")
    found = [float(number) for number in re.findall(r"Doing analysis at TEMP = ([-+\d.eE]+)", text)]
    if len(found) != len(temperatures) or any(abs(got - want) > 1e-6 for got, want in zip(found, temperatures)):
        raise BenchError(f"{deck}: the analyses ran at {found} C, expected {list(temperatures)} C")


def check_mux(rows):
    """Each code must put its own tap on FB. The taps run down the string from tap0."""
    if len(rows) != len(CODES):
        raise BenchError(f"mux.dat: {len(rows)} codes, expected {len(CODES)}")
    for code, row in zip(CODES, rows):
        if abs(value(row, "v-sweep") - code) > 1e-6:
            raise BenchError(f"mux.dat: row {code} was swept at code {row['v-sweep']:g}")
        taps = [value(row, tap(number)) for number in CODES]
        if any(lower >= upper for upper, lower in zip(taps, taps[1:])):
            raise BenchError(f"mux.dat: the taps do not fall from tap0 to tap15 at code {code}")
        fb = value(row, "fb_v")
        nearest = min(CODES, key=lambda number: abs(taps[number] - fb))
        if nearest != code or abs(taps[code] - fb) > SELECTED_V:
            raise BenchError(f"code {code} puts tap {nearest} on FB ({1e3 * (fb - taps[nearest]):.3f} mV from it)")


# CODE CHOICE

def ratios(point):
    """Each tap over VOUT, the string's own division with the sample's mismatch."""
    vout = value(point, "vout")
    if not vout > 0:
        raise BenchError(f"VOUT is {vout:g} V")
    return {code: value(point, tap(code)) / vout for code in CODES}


def predict(vout, tap_ratios, code=UNTRIMMED_CODE):
    """VOUT at every code from VOUT at one code. The loop holds FB, and no mux current shifts the taps."""
    if sorted(tap_ratios) != list(CODES):
        raise BenchError(f"expected tap ratios at codes 0 to 15, have {sorted(tap_ratios)}")
    for number, ratio in tap_ratios.items():
        if isinstance(ratio, bool) or not isinstance(ratio, (int, float)) or not (math.isfinite(ratio) and ratio > 0):
            raise BenchError(f"tap ratio at code {number} is {ratio!r}")
    return {number: vout * tap_ratios[code] / tap_ratios[number] for number in CODES}


def choose_code(vouts, target=TARGET_V):
    """The code whose VOUT lies nearest the target. Of two codes equally near, the lower."""
    if sorted(vouts) != list(CODES):
        raise BenchError(f"expected VOUT at codes 0 to 15, have {sorted(vouts)}")
    for code, vout in vouts.items():
        if isinstance(vout, bool) or not isinstance(vout, (int, float)) or not (math.isfinite(vout) and vout > 0):
            raise BenchError(f"VOUT at code {code} is {vout!r}")
    return min(CODES, key=lambda code: (abs(vouts[code] - target), code))


def steps_pct(vouts):
    """VOUT step from each code to the next, in % of the lower code's VOUT."""
    choose_code(vouts)
    return [100 * (vouts[code + 1] - vouts[code]) / vouts[code] for code in CODES[:-1]]


def read_untrimmed(folder, refsel):
    point = read_one(folder / "untrimmed.dat")
    check_point(point, "code 1000 at the trim point", refsel, TRIM_SUPPLY, LOADS[0], UNTRIMMED_CODE)
    return point


def choose(folder, refsel):
    """Called from the deck between the untrimmed and the trimmed points."""
    point = read_untrimmed(folder, refsel)
    code = choose_code(predict(value(point, "vout"), ratios(point)))
    (folder / CHOICE).write_text(f"*ng_script\n.control\nalter vcode dc = {code}\n.endc\n")


def read_points(folder, refsel, code):
    """The trimmed VOUT at the trim point and at each end of VIN, temperature and load."""
    trimmed = read_one(folder / "trimmed.dat")
    check_point(trimmed, "chosen code at the trim point", refsel, TRIM_SUPPLY, LOADS[0], code)
    points = {(TRIM_TEMPERATURE, TRIM_SUPPLY, LOADS[0]): trimmed}
    for temperature in TEMPERATURES:
        rows = read_rows(folder / judged_file(temperature), "time")
        for (supply, load), window in zip(SEQUENCE, windows()):
            where = f"{temperature} C, {supply} V, {load}A"
            row = window_point(rows, window, where)
            check_point(row, where, refsel, supply, load, code)
            points[(temperature, supply, load)] = row
    return points


def window_point(rows, window, where):
    """Each column averaged over a window of a transient, which VOUT must cross settled."""
    start, stop = window
    inside = [row for row in rows if start <= row["time"] <= stop]
    if len(inside) < 2 or inside[0]["time"] - start > WINDOW / 4 or stop - inside[-1]["time"] > WINDOW / 4:
        raise BenchError(f"{where}: the transient does not cover {start * 1e6:g} to {stop * 1e6:g} us")
    drift = inside[-1]["vout"] - inside[0]["vout"]
    if abs(drift) > SETTLED_V:
        raise BenchError(f"{where}: VOUT moves {drift * 1e3:.3f} mV across its window, so it has not settled")
    return {name: sum(row[name] for row in inside) / len(inside) for name in inside[0] if name != "time"}


# DECKS

def probe_lines(separator):
    return "\n".join(f"let {name} = {probe.format(separator=separator)}" for name, probe in PROBES)


def tap_lines(instance):
    return "\n".join(f"let {tap(code)} = v({instance}.t{code})" for code in CODES)


def columns():
    return " ".join(name for name, _ in PROBES)


def tap_columns():
    return " ".join(tap(code) for code in CODES)


def sweep_lines(separator):
    """A boot and the judged sequence at each temperature, in one transient each."""
    lines = []
    for temperature in TEMPERATURES:
        lines += [f"option temp = {temperature}", f"tran 0.5u {JUDGED_STOP * 1e6:g}u 0 0.5u uic",
                  probe_lines(separator), f"wrdata {judged_file(temperature)} {columns()}"]
    return "\n".join(lines)


def pwl(values, unit):
    """PWL pairs that hold each value of SEQUENCE from its step time, with EDGE ramps."""
    pairs = []
    for index, (time, level) in enumerate(zip(STEP_TIMES, values)):
        if index == 0:
            pairs.append(f"0 {level}{unit}")
            continue
        pairs.append(f"{time * 1e6:g}u {values[index - 1]}{unit}")
        pairs.append(f"{(time + EDGE) * 1e6:g}u {level}{unit}")
    return " ".join(pairs)


def sources():
    """VIN boots from 0 at the first step time, and both sources step through SEQUENCE."""
    supplies = [supply for supply, _ in SEQUENCE]
    loads = [load for _, load in SEQUENCE]
    vin = [f"0 0 {EDGE * 1e6:g}u {supplies[0]}"] + pwl(supplies, "").split(" ", 2)[2:]
    return {"vin_pwl": " ".join(vin), "load_pwl": pwl(loads, "")}


def environment(name):
    if not os.environ.get(name):
        raise BenchError(f"{name} is not set (run through signoff)")
    return os.environ[name]


def write_decks(folder, refsel):
    header, netlist = Path(environment("SIGNOFF_HEADER")).resolve(), Path(environment("SIGNOFF_NETLIST")).resolve()
    separator = "." if core_kind(subcircuits(netlist.read_text())) == "schematic" else "_"
    values = {
        "header": str(header),
        "netlist": str(netlist),
        "root": str(ROOT),
        "refsel": str(refsel),
        "first_code": str(CODES[0]),
        "last_code": str(CODES[-1]),
        "probes": probe_lines(separator),
        "columns": columns(),
        "tap_columns": tap_columns(),
        "python": sys.executable,
        "script": str(Path(__file__).resolve()),
        "folder": str(folder),
        "choice": str(folder / CHOICE),
        "sweeps": sweep_lines(separator),
        **sources(),
    }
    (folder / SEARCH_DECK).write_text(fill((HERE / SEARCH_DECK).read_text(), {**values, "taps": tap_lines("xoutput.xdivider")}))
    (folder / MUX_DECK).write_text(fill((HERE / MUX_DECK).read_text(), {**values, "taps": tap_lines("xdivider")}))
    # Outside signoff no start-up file sets the kit's compatibility mode, so one is
    # written beside the decks. signoff's own, named by SPICE_USERINIT_DIR, is kept.
    if not os.environ.get("SPICE_USERINIT_DIR"):
        (folder / ".spiceinit").write_text(STARTUP)


# RUN

def simulate(folder, deck, temperatures):
    log = folder / f"ngspice_{Path(deck).stem}.log"
    with open(log, "w") as handle:
        try:
            status = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle, stderr=subprocess.STDOUT).returncode
        except OSError as error:
            raise BenchError(f"can't run ngspice: {error}")
    if status != 0:
        raise BenchError(f"{deck}: ngspice exited with status {status}, see {log}")
    check_log_text(log.read_text(errors="replace"), deck, temperatures)


def judge(folder, refsel):
    """Figures of a finished run, after checking that every point ran as intended."""
    check_mux(read_rows(folder / "mux.dat", "v-sweep"))
    untrimmed = read_untrimmed(folder, refsel)
    predicted = predict(value(untrimmed, "vout"), ratios(untrimmed))
    code = choose_code(predicted)
    if not (folder / CHOICE).is_file():
        raise BenchError("the deck's code choice wrote no script")
    points = read_points(folder, refsel, code)

    def vout(temperature, supply, load):
        return value(points[(temperature, supply, load)], "vout")

    def mean(numbers):
        return sum(numbers) / len(numbers)

    trimmed = vout(TRIM_TEMPERATURE, TRIM_SUPPLY, LOADS[0])
    if abs(trimmed - predicted[code]) > PREDICTION_V:
        raise BenchError(f"code {code} gave {trimmed:.6f} V against {predicted[code]:.6f} V predicted from the taps")

    light = [(temperature, supply, LOADS[0]) for temperature in TEMPERATURES for supply in SUPPLIES]
    figures = [("vout_untrimmed", value(untrimmed, "vout")), ("trim_code", code), ("vout_trim_point", trimmed)]
    figures += [("vout_trimmed", vout(*point)) for point in points]
    figures += [("trimmed_error_pct", 100 * abs(vout(*point) - TARGET_V) / TARGET_V) for point in points]
    figures += [("trim_step_pct", step) for step in steps_pct(predicted)]
    figures += [
        ("prediction_error_mv", 1e3 * (trimmed - predicted[code])),
        ("quantisation_mv", 1e3 * (trimmed - TARGET_V)),
        ("cold_mv", 1e3 * (mean([vout(0, supply, LOADS[0]) for supply in SUPPLIES]) - trimmed)),
        ("hot_mv", 1e3 * (mean([vout(85, supply, LOADS[0]) for supply in SUPPLIES]) - trimmed)),
        ("line_mv", 1e3 * mean([vout(temperature, SUPPLIES[1], LOADS[0]) - vout(temperature, SUPPLIES[0], LOADS[0])
                                for temperature in TEMPERATURES])),
        ("load_mv", 1e3 * mean([vout(temperature, supply, LOADS[1]) - vout(temperature, supply, LOADS[0])
                                for temperature, supply, _ in light])),
    ]
    if refsel:
        figures.append(("vrefi", value(untrimmed, "vrefi")))
        figures += [("vrefi", value(points[point], "vrefi")) for point in points]
    return figures


def refsel_setting(argument):
    """REFSEL from the command line, or from signoff's --at refsel=..., which wins."""
    text = os.environ.get("SIGNOFF_REFSEL", str(argument))
    try:
        number = float(text)
    except ValueError:
        raise BenchError(f"REFSEL must be 0 or 1, not {text!r}")
    if number not in (0, 1):
        raise BenchError(f"REFSEL must be 0 or 1, not {text!r}")
    return int(number)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("step", nargs="?", choices=["choose"], help="the code choice alone, called from the deck")
    parser.add_argument("folder", nargs="?", type=Path)
    parser.add_argument("--refsel", default="1")
    args = parser.parse_args(argv)
    try:
        refsel = refsel_setting(args.refsel)
        if args.step == "choose":
            if args.folder is None:
                raise BenchError("choose needs the run's folder")
            choose(args.folder.resolve(), refsel)
            return 0
        folder = Path(environment("SIGNOFF_DIR")).resolve()
        (folder / CHOICE).unlink(missing_ok=True)
        write_decks(folder, refsel)
        simulate(folder, MUX_DECK, [TRIM_TEMPERATURE])
        simulate(folder, SEARCH_DECK, [TRIM_TEMPERATURE, TRIM_TEMPERATURE, *TEMPERATURES])
        figures = judge(folder, refsel)
    except (BenchError, MeasureError, OSError) as error:
        print(f"trim search: {error}", file=sys.stderr)
        return 1
    for name, number in figures:
        print(f"{name} = {number:.6g}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"trim search: REFSEL {refsel}, {cpu.ru_utime + cpu.ru_stime:.1f} s of CPU in ngspice and the code choice",
          file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
