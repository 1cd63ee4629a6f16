import importlib.util
import math
import pathlib

import pytest
from waves import grid, write_waves

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
MICRO = 1e-6


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# characterisation/measure.py shares its file name with the benches' own
characterise = load("characterisation_measure", "characterisation/measure.py")
plots = load("datasheet_plots", "doc/img/plots.py")


def figures(capsys):
    result = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        result[name] = float(value)
    return result


# LIGHT LOADS

def return_ratio(crossover, pole_ratio, load, vout=1.2):
    """Integrator crossing at crossover with a second pole pole_ratio times higher.

    Its phase margin is 90 - atan(1 / pole_ratio). The Miller branch is 1 kOhm
    against 20 pF, with gm_pass 2 mS, so Rz x gm_pass is 2.
    """
    frequency = [10 ** (index / 40) for index in range(-2 * 40, 8 * 40 + 1)]
    pole = crossover * pole_ratio
    unity = crossover * math.sqrt(1 + (crossover / pole) ** 2)
    columns = {name: [] for name in ("frequency", "t_re", "t_im", "m_re", "m_im", "cref_re", "cref_im")}
    for f in frequency:
        s = 2j * math.pi * f
        value = unity * 2 * math.pi / s / (1 + s / (2 * math.pi * pole))
        ratio = s * 1e3 * 20e-12 / (1 + s * 1e3 * 20e-12)
        columns["frequency"].append(f)
        columns["t_re"].append(value.real)
        columns["t_im"].append(value.imag)
        columns["m_re"].append(ratio.real)
        columns["m_im"].append(ratio.imag)
        columns["cref_re"].append(0.0)
        columns["cref_im"].append(-(s * 20e-12).imag)
    constant = {"rsrc": 0.047, "x_v": 0.4, "gm_pass": 2e-3, "vout_dc": vout, "sink": load * 1.1}
    columns.update({name: [value] * len(frequency) for name, value in constant.items()})
    return columns


def margin_ratio(margin):
    return 1 / math.tan(math.radians(90 - margin))


def write_light_loads(folder, margins):
    for name, labels in characterise.LIGHT_LOADS.items():
        for label, margin in zip(labels, margins[name]):
            load = characterise._current(label)
            columns = return_ratio(20e3, margin_ratio(margin), load, vout=1.2 + (1e-3 if load == 0 else 0.0))
            write_waves(folder / f"lightload_{name}_{label}.dat", columns)


def test_light_loads_give_margin_per_load_and_least_stable_load(tmp_path, monkeypatch, capsys):
    margins = {"sleep": [70, 60, 50, 40, 30, 50, 20], "active": [75, 65, 55, 47, 44, 30, 10]}
    write_light_loads(tmp_path, margins)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert characterise.main(["lightload"]) == 0
    result = figures(capsys)
    assert result["pm_sleep_20u"] == pytest.approx(70, abs=0.3)
    assert result["pm_sleep_2u"] == pytest.approx(40, abs=0.3)
    assert result["pm_active_0"] == pytest.approx(10, abs=0.3)
    assert result["ugf_khz_active_5u"] == pytest.approx(20, rel=5e-3)
    assert result["rz_gm_sleep_500n"] == pytest.approx(2.0, rel=1e-3)
    assert result["vout_sleep_0"] == pytest.approx(1.201)
    assert result["load_ua_active_200u"] == pytest.approx(220)
    # 500n keeps 50 degrees, but 2u and 1u below 5u miss first
    assert result["least_stable_load_ua_sleep"] == pytest.approx(5)
    assert result["least_stable_load_ua_active"] == pytest.approx(20)


def test_least_stable_load_in_either_order():
    pairs = [(20e-6, 70.0), (10e-6, 50.0), (5e-6, 44.0), (2e-6, 60.0), (0.0, 30.0)]
    assert characterise.least_stable_load(pairs) == pytest.approx(10e-6)
    assert characterise.least_stable_load(list(reversed(pairs))) == pytest.approx(10e-6)
    assert characterise.least_stable_load([(20e-6, 40.0), (10e-6, 60.0)]) is None
    assert characterise.least_stable_load([(20e-6, 60.0), (10e-6, None)]) == pytest.approx(20e-6)


def test_light_loads_fail_on_a_missing_or_garbled_file(tmp_path, monkeypatch, capsys):
    margins = {"sleep": [70] * 7, "active": [70] * 7}
    write_light_loads(tmp_path, margins)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "lightload_sleep_1u.dat").unlink()
    assert characterise.main(["lightload"]) == 1
    result = figures(capsys)
    assert "pm_sleep_1u" not in result
    assert result["least_stable_load_ua_sleep"] == pytest.approx(2)
    (tmp_path / "lightload_active_0.dat").write_text((CASES / "garbled.dat").read_text())
    assert characterise.main(["lightload"]) == 1


def test_light_loads_fail_when_the_top_of_a_span_misses(tmp_path, monkeypatch, capsys):
    write_light_loads(tmp_path, {"sleep": [40] * 7, "active": [70] * 7})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert characterise.main(["lightload"]) == 1
    assert "least_stable_load_ua_sleep" not in figures(capsys)


# VOUT AGAINST LOAD

def vout_table(path, vout, rsrc=0.047):
    loads = [10e-6 * 40 ** (index / 11) for index in range(12)]
    columns = {"load": loads, "vout": vout, "drawn": [load * 1.1 for load in loads], "rsrc": [rsrc] * 12}
    return write_waves(path, columns)


@pytest.mark.parametrize("slope", [-2e-4, 2e-4])
def test_vout_against_load(tmp_path, capsys, slope):
    vout = [1.203 + slope * index for index in range(12)]
    path = vout_table(tmp_path / "voutload_sleep.dat", vout)
    assert characterise.main(["voutload", "--file", str(path)]) == 0
    result = figures(capsys)
    assert result["vout_sleep_lightest"] == pytest.approx(1.203)
    assert result["vout_sleep_heaviest"] == pytest.approx(1.203 + 11 * slope)
    assert result["vout_spread_mv_sleep"] == pytest.approx(2.2, rel=1e-6)


def test_vout_against_load_needs_the_reference(tmp_path):
    path = vout_table(tmp_path / "voutload_active.dat", [1.2] * 12, rsrc=0.001)
    assert characterise.main(["voutload", "--file", str(path)]) == 1
    assert characterise.main(["voutload", "--file", str(tmp_path / "voutload_sleep.dat")]) == 1


# TRANSIENTS

def edge(t, start, peak, final, tau):
    """Ramp from 0 to peak over the 1 us edge, then an exponential to final."""
    if t <= start + MICRO:
        return peak * (t - start) / MICRO
    return final + (peak - final) * math.exp(-(t - start - MICRO) / tau)


def test_sleep_step(tmp_path, capsys):
    tau = 4 * MICRO
    rise, fall = 50 * MICRO, 300 * MICRO
    time = grid(550 * MICRO, 0.1 * MICRO)

    def vout(t):
        if t <= rise:
            return 1.2
        if t <= fall:
            return 1.2 + edge(t, rise, -0.07, -0.01, tau)
        return 1.19 + edge(t, fall, 0.04, 0.01, tau)

    columns = {"time": time, "vout": [vout(t) for t in time], "rsrc": [0.047] * len(time), "drawn": [20e-6] * len(time)}
    path = write_waves(tmp_path / "sleepstep.dat", columns)
    assert characterise.main(["sleepstep", "--file", str(path), "--edges", "50u,300u"]) == 0
    result = figures(capsys)
    assert result["droop_mv"] == pytest.approx(70, rel=1e-3)
    assert result["overshoot_mv"] == pytest.approx(30, rel=1e-3)
    assert result["settle_rise_us"] == pytest.approx(1 + 4 * math.log(0.06 / 0.0119), rel=5e-3)
    assert result["settle_fall_us"] == pytest.approx(1 + 4 * math.log(0.03 / 0.012), rel=5e-3)


@pytest.mark.parametrize("up, down", [(0.1, -0.08), (0.08, -0.1)])
def test_line_step_keeps_the_sign_of_each_deviation(tmp_path, capsys, up, down):
    tau = 5 * MICRO
    rise, fall = 50 * MICRO, 250 * MICRO
    time = grid(450 * MICRO, 0.1 * MICRO)

    def vout(t):
        if rise < t <= fall:
            return 1.2 + edge(t, rise, up, 0.0, tau)
        if t > fall:
            return 1.2 + edge(t, fall, down, 0.0, tau)
        return 1.2

    columns = {"time": time, "vout": [vout(t) for t in time], "vin": [1.8] * len(time), "rsrc": [0.047] * len(time)}
    path = write_waves(tmp_path / "linestep_active.dat", columns)
    assert characterise.main(["linestep", "--file", str(path), "--edges", "50u,250u"]) == 0
    result = figures(capsys)
    assert result["rise_deviation_mv_active"] == pytest.approx(up * 1e3, rel=1e-3)
    assert result["fall_deviation_mv_active"] == pytest.approx(down * 1e3, rel=1e-3)
    assert result["rise_settle_us_active"] == pytest.approx(1 + 5 * math.log(up / 0.012), rel=5e-3)
    assert result["fall_settle_us_active"] == pytest.approx(1 + 5 * math.log(abs(down) / 0.012), rel=5e-3)


def test_line_step_needs_its_range_in_the_name(tmp_path):
    time = grid(450 * MICRO, MICRO)
    columns = {"time": time, "vout": [1.2] * len(time), "vin": [1.8] * len(time), "rsrc": [0.047] * len(time)}
    path = write_waves(tmp_path / "linestep.dat", columns)
    assert characterise.main(["linestep", "--file", str(path), "--edges", "50u,250u"]) == 1


def slow_boot_waves(reference=True):
    time = grid(1.5e-3, 0.5 * MICRO)
    start, top = 600 * MICRO, 700 * MICRO

    def vout(t):
        if t < start:
            return 0.0
        if t < top:
            return 1.22 * (t - start) / (top - start)
        return 1.2 + 0.02 * math.exp(-(t - top) / (20 * MICRO))

    rsrc = [0.047 if reference and t > 500 * MICRO else 0.0 for t in time]
    return {"time": time, "vout": [vout(t) for t in time], "vin": [min(1.8, 1.8 * t / 1e-3) for t in time], "rsrc": rsrc}


def test_slow_boot(tmp_path, capsys):
    path = write_waves(tmp_path / "slowboot.dat", slow_boot_waves())
    assert characterise.main(["slowboot", "--file", str(path)]) == 0
    result = figures(capsys)
    settle = 600 + 100 * (1.2 - 0.036) / 1.22
    assert result["settle_us"] == pytest.approx(settle, rel=1e-3)
    assert result["vin_at_settle"] == pytest.approx(1.8 * settle * 1e-3, rel=1e-3)
    assert result["overshoot_mv"] == pytest.approx(20, rel=1e-2)
    assert result["vout_min"] == pytest.approx(0.0, abs=1e-9)


def test_slow_boot_fails_without_the_reference(tmp_path):
    path = write_waves(tmp_path / "slowboot.dat", slow_boot_waves(reference=False))
    assert characterise.main(["slowboot", "--file", str(path)]) == 1


@pytest.mark.parametrize("case", ["garbled.dat", "short_row.dat", "not_finite.dat", "time_backwards.dat"])
def test_broken_transient_fails(case):
    assert characterise.main(["sleepstep", "--file", str(CASES / case), "--edges", "1u,2u"]) == 1


# DATASHEET PLOTS

def test_plots_fail_without_runs(tmp_path):
    assert plots.main([str(tmp_path / "runs"), str(tmp_path)]) == 1
    assert not list(tmp_path.glob("*.png"))


def test_plots_fail_on_a_garbled_run(tmp_path):
    for corner in plots.CORNERS:
        folder = tmp_path / f"voutload.{corner}" / "spec" / "voutload" / corner
        folder.mkdir(parents=True)
        for span in ("sleep", "active"):
            vout_table(folder / f"voutload_{span}.dat", [1.2] * 12)
    assert plots.vout_load_data(str(tmp_path))
    (tmp_path / "voutload.ff_hot/spec/voutload/ff_hot/voutload_active.dat").write_text((CASES / "garbled.dat").read_text())
    assert plots.main([str(tmp_path), str(tmp_path)]) == 1
    assert not list(tmp_path.glob("*.png"))
