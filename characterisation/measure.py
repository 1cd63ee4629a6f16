#!/usr/bin/env python3
import argparse
import math
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches" / "post"))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

PM_LIMIT = 45.0
LIGHT_LOADS = {
    "sleep": ["20u", "10u", "5u", "2u", "1u", "500n", "0"],
    "active": ["200u", "100u", "50u", "20u", "10u", "5u", "0"],
}


def _current(label):
    return 0.0 if label == "0" else measure._times(label)[0]


# LIGHT LOADS

def light_load(stem, waves, args):
    """Phase margin, crossover, Rz x gm_pass, VOUT and the sink's current at one load."""
    words = stem.split("_")
    if len(words) != 3:
        raise MeasureError(f"{stem}: expected lightload_RANGE_LOAD")
    name, label = words[1], words[2]
    figures = dict(measure.loop_gain(stem, waves, args))
    suffix = f"{name}_{label}"
    return [
        (f"pm_{suffix}", figures[f"pm_{name}"]),
        (f"ugf_khz_{suffix}", figures["ugf_khz"]),
        (f"rz_gm_{suffix}", figures["rz_gm"]),
        (f"vout_{suffix}", measure.column(waves, "vout_dc")[0]),
        (f"load_ua_{suffix}", measure.column(waves, "sink")[0] * 1e6),
    ]


def least_stable_load(margins):
    """Least load from which every heavier load keeps PM_LIMIT, from (load, margin) pairs.

    A load whose run failed counts as a miss. None means the lightest load
    of the span already misses at the top.
    """
    if not margins:
        raise MeasureError("no phase margins")
    least = None
    for load, margin in sorted(margins, key=lambda pair: -pair[0]):
        if margin is None or margin < PM_LIMIT:
            break
        least = load
    return least


def light_loads(args, folder):
    """Every light-load file; a failed file is reported and fails the run at the end."""
    figures, errors = [], []
    for name, labels in LIGHT_LOADS.items():
        margins = []
        for label in labels:
            stem = f"lightload_{name}_{label}"
            try:
                waves = measure.read_waves(os.path.join(folder, stem + ".dat"), "frequency")
                found = light_load(stem, waves, args)
                figures += found
                margins.append((_current(label), found[0][1]))
            except MeasureError as error:
                errors.append(str(error))
                margins.append((_current(label), None))
        least = least_stable_load(margins)
        if least is None:
            errors.append(f"{name}: phase margin under {PM_LIMIT:g} degrees at the top of the sweep")
        else:
            figures.append((f"least_stable_load_ua_{name}", least * 1e6))
    return figures, errors


# VOUT AGAINST LOAD

def vout_load(stem, waves, args):
    """VOUT at the lightest and heaviest load of a range and its spread."""
    name = measure._range_of(stem)
    load, vout = waves["load"], measure.column(waves, "vout")
    measure._reference_on(stem, measure.column(waves, "rsrc"))
    if min(load) <= 0:
        raise MeasureError(f"{stem}: load must be positive for a log scale")
    return [
        (f"vout_{name}_lightest", vout[0]),
        (f"vout_{name}_heaviest", vout[-1]),
        (f"vout_spread_mv_{name}", (max(vout) - min(vout)) * 1e3),
    ]


# TRANSIENTS

def _settled(time, vout, edge, stop, window):
    final = measure.mean(time, vout, stop - window, stop)
    return final, measure.settle_time(time, vout, edge, stop, final, 0.01 * final) * 1e6


def sleep_step(stem, waves, args):
    """Droop and overshoot of a load step and 1% settling after each edge."""
    time, vout = waves["time"], measure.column(waves, "vout")
    rise, fall = measure._edges(args, 2)
    figures = measure.load_step(stem, waves, args)
    _, settle_rise = _settled(time, vout, rise, fall, args.final_window)
    measure._reference_running(waves, fall)
    _, settle_fall = _settled(time, vout, fall, time[-1], args.final_window)
    return figures + [("settle_rise_us", settle_rise), ("settle_fall_us", settle_fall)]


def line_step(stem, waves, args):
    """Peak VOUT deviation, with its sign, and 1% settling after each VIN edge."""
    name = measure._range_of(stem)
    time, vout = waves["time"], measure.column(waves, "vout")
    rise, fall = measure._edges(args, 2)
    figures = []
    for edge, stop, word in ((rise, fall, "rise"), (fall, time[-1], "fall")):
        measure._reference_running(waves, edge)
        before = measure.mean(time, vout, edge - args.final_window, edge)
        deviation = measure.extreme(time, vout, edge, stop, before)
        _, settle = _settled(time, vout, edge, stop, args.final_window)
        figures.append((f"{word}_deviation_mv_{name}", deviation * 1e3))
        figures.append((f"{word}_settle_us_{name}", settle))
    return figures


def slow_boot(stem, waves, args):
    """Boot figures with the overshoot over the final VOUT and VIN when VOUT settles."""
    figures = dict(measure.boot(stem, waves, args))
    if "settle_us" not in figures:
        raise MeasureError(f"{stem}: reference never started")
    vin = measure.column(waves, "vin")
    settled_at = waves["time"][0] + figures["settle_us"] * 1e-6
    return [
        ("settle_us", figures["settle_us"]),
        ("ref_on_us", figures["ref_on_us"]),
        ("vin_at_settle", measure.value_at(waves["time"], vin, settled_at)),
        ("overshoot_mv", (figures["vout_peak"] - figures["vout_final"]) * 1e3),
        ("vout_min", figures["vout_min"]),
        ("vout_final", figures["vout_final"]),
    ]


# bench: (measure, scale column, default files)
BENCHES = {
    "voutload": (vout_load, "load", ["voutload_sleep.dat", "voutload_active.dat"]),
    "sleepstep": (sleep_step, "time", ["sleepstep.dat"]),
    "linestep": (line_step, "time", ["linestep_sleep.dat", "linestep_active.dat"]),
    "slowboot": (slow_boot, "time", ["slowboot.dat"]),
}


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=sorted(BENCHES) + ["lightload"])
    parser.add_argument("--file", action="append", help="wrdata file, repeatable; relative to $SIGNOFF_DIR")
    parser.add_argument("--edges", default="", help="event times, comma separated (50u,300u)")
    parser.add_argument("--final-window", type=float, default=5e-6, help="averaging window before an event, in s")
    args = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR", ".")
    figures, errors = [], []

    if args.bench == "lightload":
        if args.file:
            parser.error("lightload reads its own fourteen files")
        figures, errors = light_loads(args, folder)
    else:
        function, scale, defaults = BENCHES[args.bench]
        try:
            for name in args.file or defaults:
                path = os.path.join(folder, name)
                stem = os.path.splitext(os.path.basename(path))[0]
                figures += function(stem, measure.read_waves(path, scale), args)
        except MeasureError as error:
            errors.append(str(error))

    for name, value in figures:
        if not math.isfinite(value):
            errors.append(f"{name} is not finite")
            continue
        print(f"{name} = {value:.6g}")
    for error in errors:
        print(f"measure {args.bench}: {error}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
