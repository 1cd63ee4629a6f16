import glob
import math
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2] / "benches" / "post"))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
COLOURS = {"tt": "#1f5fa8", "ss_cold": "#2a9d5b", "ff_hot": "#c8412d"}
SOURCE = "extracted core"
LOOP_ENDS = [
    ("loop_sleep_low", "sleep, 20 uA"),
    ("loop_sleep_high", "sleep, 200 uA"),
    ("loop_active_low", "active, 0.2 mA"),
    ("loop_active_high", "active, 5 mA"),
]
PSRR_ENDS = [("psrr_active_low", "0.2 mA"), ("psrr_active_high", "5 mA")]


# RUN FOLDERS

def run_folders(runs, bench, corner):
    """Folders of one bench at one corner, one per temperature point where the rows set any."""
    base = os.path.join(runs, f"{bench}.{corner}", "spec", bench)
    folders = sorted(glob.glob(os.path.join(base, corner)) + glob.glob(os.path.join(base, f"{corner}_temp_*")))
    if not folders:
        raise MeasureError(f"no run of {bench} at {corner} under {base}")
    return folders


def temperature_of(folder, corner):
    name = os.path.basename(folder)
    return name[len(corner) + len("_temp_"):] if name != corner else None


def read(folder, name, scale):
    return measure.read_waves(os.path.join(folder, name + ".dat"), scale)


def transient(runs, bench, name):
    """VOUT in time of one transient bench at each corner."""
    curves = {}
    for corner in CORNERS:
        (folder,) = run_folders(runs, bench, corner)
        waves = read(folder, name, "time")
        curves[corner] = (waves["time"], measure.column(waves, "vout"))
    return curves


def magnitude(real, imaginary):
    return [math.hypot(re, im) for re, im in zip(real, imaginary)]


# DATA

def vout_load_data(runs):
    data = {}
    for corner in CORNERS:
        (folder,) = run_folders(runs, "voutload", corner)
        for span in ("sleep", "active"):
            stem = f"voutload_{span}"
            waves = read(folder, stem, "load")
            measure._reference_on(stem, measure.column(waves, "rsrc"))
            data[corner, span] = (measure.column(waves, "drawn"), measure.column(waves, "vout"))
    return data


def loop_data(runs):
    """Gain, phase and margin at the four span ends of every corner and temperature."""
    points = []
    for corner in CORNERS:
        for folder in run_folders(runs, "loop", corner):
            curves = []
            for stem, label in LOOP_ENDS:
                waves = read(folder, stem, "frequency")
                margin = dict(measure.loop_gain(stem, waves, None))[f"pm_{stem.split('_')[1]}"]
                real, imaginary = measure.column(waves, "t_re"), measure.column(waves, "t_im")
                gain = [20 * math.log10(value) for value in magnitude(real, imaginary)]
                curves.append((label, waves["frequency"], gain, measure._unwrapped_degrees(real, imaginary), margin))
            points.append((corner, temperature_of(folder, corner), curves))
    return points


def least_margin(point):
    return min(curve[4] for curve in point[2])


def psrr_data(runs):
    data = {}
    for corner in CORNERS:
        (folder,) = run_folders(runs, "psrr", corner)
        for stem, label in PSRR_ENDS:
            waves = read(folder, stem, "frequency")
            measure._reference_on(stem, measure.column(waves, "rsrc"))
            vin = magnitude(measure.column(waves, "vin_re"), measure.column(waves, "vin_im"))
            vout = magnitude(measure.column(waves, "vout_re"), measure.column(waves, "vout_im"))
            if min(vin) <= 0 or min(vout) <= 0:
                raise MeasureError(f"{stem} at {corner}: zero response")
            data[corner, label] = (waves["frequency"], [20 * math.log10(a / b) for a, b in zip(vin, vout)])
    return data


def load_all(runs):
    return {
        "vout_load": vout_load_data(runs),
        "loop": loop_data(runs),
        "boot": transient(runs, "boot", "boot"),
        "range": transient(runs, "range", "range"),
        "loadstep": transient(runs, "loadstep", "loadstep"),
        "psrr": psrr_data(runs),
    }


# PLOTS

def window(time, values, start, stop, scale=1e6):
    pairs = [(t * scale, v) for t, v in zip(time, values) if start <= t <= stop]
    if len(pairs) < 2:
        raise MeasureError(f"fewer than two samples in {start:g}..{stop:g} s")
    return zip(*pairs)


def figure(pyplot, columns=1, rows=1):
    return pyplot.subplots(rows, columns, figsize=(8, 5), dpi=100, squeeze=False)


def save(fig, out, name):
    """PNG through a 64-colour palette, which keeps each curve under 100 kB."""
    from PIL import Image

    fig.tight_layout()
    fig.canvas.draw()
    image = Image.frombuffer("RGBA", fig.canvas.get_width_height(), fig.canvas.buffer_rgba(), "raw", "RGBA", 0, 1)
    image.convert("RGB").quantize(colors=64).save(os.path.join(out, name), optimize=True)


def plot_vout_load(pyplot, data, out):
    fig, axes = figure(pyplot, columns=2)
    spans = {"sleep": (1e6, "uA", (20, 200)), "active": (1e3, "mA", (0.2, 5))}
    for axis, (span, (scale, unit, ends)) in zip(axes[0], spans.items()):
        for corner in CORNERS:
            drawn, vout = data[corner, span]
            axis.semilogx([value * scale for value in drawn], vout, marker=".", color=COLOURS[corner], label=corner)
        for end in ends:
            axis.axvline(end, color="grey", linestyle=":", linewidth=1)
        axis.set_title(f"{span} range")
        axis.set_xlabel(f"load current drawn ({unit})")
        axis.set_ylabel("VOUT (V)")
        axis.grid(True, alpha=0.3)
        axis.legend()
    fig.suptitle(f"VOUT against load at tt, ss_cold and ff_hot ({SOURCE}), dotted lines at the ends of each span")
    save(fig, out, "vout_load.png")


def plot_loop_gain(pyplot, points, out):
    typical = min((point for point in points if point[0] == "tt"), key=least_margin)
    worst = min((point for point in points if point[0] != "tt"), key=least_margin)
    fig, axes = figure(pyplot, columns=2, rows=2)
    styles = ["-", "--", "-", "--"]
    colours = ["#1f5fa8", "#1f5fa8", "#c8412d", "#c8412d"]
    for column, (corner, temperature, curves) in enumerate([typical, worst]):
        gain_axis, phase_axis = axes[0][column], axes[1][column]
        for (label, frequency, gain, phase, margin), style, colour in zip(curves, styles, colours):
            gain_axis.semilogx(frequency, gain, style, color=colour, label=f"{label}, PM {margin:.0f} deg")
            phase_axis.semilogx(frequency, phase, style, color=colour)
        gain_axis.axhline(0, color="grey", linewidth=1)
        phase_axis.axhline(-135, color="grey", linestyle=":", linewidth=1)
        gain_axis.set_ylim(-60, 90)
        phase_axis.set_ylim(-270, 30)
        gain_axis.set_title(f"{corner}, {temperature} C ({SOURCE})")
        gain_axis.set_ylabel("loop gain (dB)")
        phase_axis.set_ylabel("phase (deg)")
        phase_axis.set_xlabel("frequency (Hz)")
        gain_axis.legend(fontsize=7)
        for axis in (gain_axis, phase_axis):
            axis.grid(True, alpha=0.3)
    fig.suptitle("Loop gain broken between VOUT and the divider at tt and at the corner of least phase margin")
    save(fig, out, "loop_gain.png")


def plot_transient(pyplot, curves, out, name, title, panels, ylabel="VOUT (V)"):
    fig, axes = figure(pyplot, columns=len(panels))
    for axis, (start, stop, heading) in zip(axes[0], panels):
        for corner in CORNERS:
            time, vout = curves[corner]
            axis.plot(*window(time, vout, start, stop), color=COLOURS[corner], label=corner)
        axis.set_xlabel("time (us)")
        axis.set_ylabel(ylabel)
        if heading:
            axis.set_title(heading)
        axis.grid(True, alpha=0.3)
        axis.legend()
    fig.suptitle(f"{title} at tt, ss_cold and ff_hot ({SOURCE})")
    save(fig, out, name)


def plot_psrr(pyplot, data, out):
    fig, axes = figure(pyplot)
    axis = axes[0][0]
    for corner in CORNERS:
        for (stem, label), style in zip(PSRR_ENDS, ["-", "--"]):
            frequency, rejection = data[corner, label]
            axis.semilogx(frequency, rejection, style, color=COLOURS[corner], label=f"{corner}, {label}")
    axis.axvline(10e3, color="grey", linestyle=":", linewidth=1)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("rejection, VIN to VOUT (dB)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    axis.set_title(f"Supply rejection in the active range at tt, ss_cold and ff_hot ({SOURCE})")
    save(fig, out, "psrr.png")


def main(argv):
    if len(argv) != 2:
        print("usage: plots.py RUNS OUT", file=sys.stderr)
        return 2
    runs, out = argv
    try:
        data = load_all(runs)
    except (MeasureError, ValueError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    pyplot.rcParams.update({"font.size": 8})
    try:
        plot_vout_load(pyplot, data["vout_load"], out)
        plot_loop_gain(pyplot, data["loop"], out)
        plot_transient(pyplot, data["boot"], out, "cold_boot.png",
                       "Cold boot, VIN from 0 in 10 us, sleep, 20 uA", [(0, 400e-6, None)])
        plot_transient(pyplot, data["range"], out, "range_change.png",
                       "Range change at 200 uA",
                       [(95e-6, 150e-6, "sleep to active at 100 us"), (245e-6, 300e-6, "active to sleep at 250 us")])
        plot_transient(pyplot, data["loadstep"], out, "load_step.png",
                       "Active load step, 0.2 mA to 5 mA from 50 to 100 us and back from 200 to 250 us",
                       [(0, 350e-6, None)])
        plot_psrr(pyplot, data["psrr"], out)
    except MeasureError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
