import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "trim"))

import search as trim  # noqa: E402

CASES = ROOT / "tests" / "cases"

# The divider as drawn: nine coarse and eight fine units each side, tap 0 the highest
COARSE, FINE = 124.5e3, 9.72e3
TOTAL = 18 * COARSE + 16 * FINE
RATIOS = {code: (9 * COARSE + (16 - code) * FINE) / TOTAL for code in trim.CODES}


def write_rows(path, names, rows):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{number:.10e}" for number in row) + "\n")
    return path


def point(vout=1.2, code=8, supply=1.8, load=20e-6, rsrc=0.046, vrefi=0.6):
    pins = {f"pin{bit}": supply * ((code >> bit) & 1) for bit in (3, 2, 1, 0)}
    return {"vout": vout, "rsrc": rsrc, "vrefi": vrefi, "vin_pin": supply, "drawn": load, **pins}


def write_point(path, scale, data):
    names = [scale, *data]
    return write_rows(path, names, [[1.8, *data.values()]])


def write_run(folder, vout8=1.206, code=7, trimmed=None, offsets=None, choice=True):
    """A finished run: the untrimmed point, the mux sweep, the trimmed point and both sweeps."""
    untrimmed = point(vout8)
    untrimmed.update({trim.tap(number): vout8 * RATIOS[number] for number in trim.CODES})
    write_point(folder / "untrimmed.dat", "vin_source", untrimmed)

    taps = [0.6 * RATIOS[number] / 0.5 for number in trim.CODES]
    write_rows(folder / "mux.dat", ["v-sweep", "fb_v", *(trim.tap(number) for number in trim.CODES)],
               [[number, taps[number], *taps] for number in trim.CODES])

    predicted = vout8 * RATIOS[8] / RATIOS[code]
    trimmed = predicted if trimmed is None else trimmed
    write_point(folder / "trimmed.dat", "vin_source", point(trimmed, code))

    # VOUT offsets from the trim point: 0 C a little low, 85 C higher, the heavy load lower
    offsets = offsets or {0: -0.002, 85: 0.003}
    for temperature in trim.TEMPERATURES:
        rows = []
        for (supply, load), (start, stop) in zip(trim.SEQUENCE, trim.windows()):
            vout = trimmed + offsets[temperature] + (0.0001 if supply == "1.98" else 0.0) - (0.0018 if load == "200u" else 0.0)
            data = point(vout, code, float(supply), trim.amps(load))
            for step in range(11):
                rows.append([start + (stop - start) * step / 10, *data.values()])
        write_rows(folder / trim.judged_file(temperature), ["time", *point()], rows)
    if choice:
        (folder / trim.CHOICE).write_text(f"*ng_script\n.control\nalter vcode dc = {code}\n.endc\n")
    return folder


def figures(run):
    collected = {}
    for name, number in run:
        collected.setdefault(name, []).append(number)
    return collected


# PREDICTION AND CHOICE

def test_prediction_known_answer():
    predicted = trim.predict(1.2, RATIOS)
    assert predicted[8] == pytest.approx(1.2)
    assert predicted[0] == pytest.approx(1.12687, abs=1e-5)
    assert predicted[15] == pytest.approx(1.27224, abs=1e-5)


def test_prediction_refuses_missing_or_garbled_ratios():
    with pytest.raises(trim.BenchError):
        trim.predict(1.2, {code: RATIOS[code] for code in range(15)})
    for bad in (0.0, -0.5, math.nan, "0.5", True):
        ratios = dict(RATIOS)
        ratios[3] = bad
        with pytest.raises(trim.BenchError):
            trim.predict(1.2, ratios)


@pytest.mark.parametrize("vout8, code", [(1.2035, 8), (1.2060, 7), (1.1900, 9)])
def test_code_choice_known_answer(vout8, code):
    assert trim.choose_code(trim.predict(vout8, RATIOS)) == code


def test_nearest_code_both_orders():
    vouts = {code: 1.0 + 0.01 * code for code in trim.CODES}
    vouts[3], vouts[4] = 1.203, 1.196
    assert trim.choose_code(vouts) == 3
    vouts[3], vouts[4] = 1.197, 1.204
    assert trim.choose_code(vouts) == 3
    vouts[3], vouts[4] = 1.196, 1.203
    assert trim.choose_code(vouts) == 4


def test_tie_takes_the_lower_code():
    vouts = {code: 1.0 + 0.01 * code for code in trim.CODES}
    vouts[5], vouts[6] = 1.195, 1.205
    assert trim.choose_code(vouts) == 5


def test_choice_refuses_missing_or_garbled_vout():
    with pytest.raises(trim.BenchError):
        trim.choose_code({code: 1.2 for code in range(1, 16)})
    for bad in (math.nan, math.inf, 0.0, -1.2, None):
        vouts = {code: 1.2 for code in trim.CODES}
        vouts[7] = bad
        with pytest.raises(trim.BenchError):
            trim.choose_code(vouts)


def test_steps_known_answer():
    steps = trim.steps_pct(trim.predict(1.2, RATIOS))
    assert len(steps) == 15
    assert steps[0] == pytest.approx(0.7676, abs=1e-4)
    assert steps[-1] == pytest.approx(0.8600, abs=1e-4)


def test_step_that_falls_is_negative():
    vouts = {code: 1.0 + 0.01 * code for code in trim.CODES}
    vouts[6], vouts[7] = 1.07, 1.06
    steps = trim.steps_pct(vouts)
    assert steps[6] == pytest.approx(-100 * 0.01 / 1.07)
    assert steps[5] == pytest.approx(100 * 0.02 / 1.05)


# CHECKS

def test_applied_code_from_the_pins():
    assert trim.applied_code(point(code=8), "here") == 8
    assert trim.applied_code(point(code=7), "here") == 7
    assert trim.applied_code(point(code=13, supply=1.62), "here") == 13


def test_pin_between_the_rails_fails():
    data = point(code=8)
    data["pin2"] = 0.9
    with pytest.raises(trim.BenchError):
        trim.applied_code(data, "here")
    data = point(code=8, supply=0.0)
    with pytest.raises(trim.BenchError):
        trim.applied_code(data, "here")


def test_point_conditions():
    trim.check_point(point(load=20.4e-6), "here", 1, "1.8", "20u", 8)
    with pytest.raises(trim.BenchError):
        trim.check_point(point(load=4.3e-6), "here", 1, "1.8", "200u", 8)
    with pytest.raises(trim.BenchError):
        trim.check_point(point(supply=1.62), "here", 1, "1.8", "20u", 8)
    with pytest.raises(trim.BenchError):
        trim.check_point(point(code=9), "here", 1, "1.8", "20u", 8)


def test_zero_current_states_fail():
    with pytest.raises(trim.BenchError):
        trim.check_running(point(rsrc=0.004), "here", 0)
    with pytest.raises(trim.BenchError):
        trim.check_running(point(vrefi=0.01), "here", 1)
    trim.check_running(point(vrefi=0.0), "here", 0)


def test_mux_that_selects_each_tap_passes():
    taps = [0.6 * RATIOS[number] / 0.5 for number in trim.CODES]
    rows = [{"v-sweep": code, "fb_v": taps[code], **{trim.tap(n): taps[n] for n in trim.CODES}} for code in trim.CODES]
    trim.check_mux(rows)


def test_mux_faults_fail():
    taps = [0.6 * RATIOS[number] / 0.5 for number in trim.CODES]

    def rows(selected, offset=0.0):
        return [{"v-sweep": code, "fb_v": taps[selected[code]] + offset, **{trim.tap(n): taps[n] for n in trim.CODES}}
                for code in trim.CODES]

    swapped = list(trim.CODES)
    swapped[5], swapped[6] = 6, 5
    with pytest.raises(trim.BenchError):
        trim.check_mux(rows(swapped))
    with pytest.raises(trim.BenchError):
        trim.check_mux(rows(list(trim.CODES), offset=5e-4))
    with pytest.raises(trim.BenchError):
        trim.check_mux(rows(list(trim.CODES))[:15])
    reversed_taps = rows(list(trim.CODES))
    for row in reversed_taps:
        row[trim.tap(3)], row[trim.tap(4)] = row[trim.tap(4)], row[trim.tap(3)]
    with pytest.raises(trim.BenchError):
        trim.check_mux(reversed_taps)


def test_log_temperatures_and_failures():
    text = "".join(f"Doing analysis at TEMP = {t:.6f} and TNOM = 27.000000\n" for t in (27, 27, 0, 85))
    trim.check_log_text(text, "search.sp", [27, 27, 0, 85])
    with pytest.raises(trim.BenchError):
        trim.check_log_text(text, "search.sp", [27, 27, 85, 0])
    with pytest.raises(trim.BenchError):
        trim.check_log_text(text, "search.sp", [27, 27, 0, 85, 85])
    with pytest.raises(trim.BenchError):
        trim.check_log_text(text + "Note: Transient op started\n", "search.sp", [27, 27, 0, 85])
    with pytest.raises(trim.BenchError):
        trim.check_log_text(text + "Error: vcode: no such device\n", "search.sp", [27, 27, 0, 85])


FALLBACK_LOG = ("Warning: source stepping failed\nNote: Transient op started\n"
                "Note: Transient op finished successfully\n\nNo. of Data Rows : 1\n")


def test_log_takes_a_finished_transient_fallback():
    text = "".join(f"Doing analysis at TEMP = {t:.6f} and TNOM = 27.000000\n" for t in (27, 27, 0, 85))
    trim.check_log_text(text + FALLBACK_LOG, "search.sp", [27, 27, 0, 85])


def test_log_refuses_a_failed_transient_fallback():
    text = "".join(f"Doing analysis at TEMP = {t:.6f} and TNOM = 27.000000\n" for t in (27, 27, 0, 85))
    failed = "Warning: source stepping failed\nNote: Transient op started\nWarning: Transient op failed\n"
    with pytest.raises(trim.BenchError):
        trim.check_log_text(text + failed, "search.sp", [27, 27, 0, 85])
    with pytest.raises(trim.BenchError):
        trim.check_log_text(text + "Warning: source stepping failed\n", "search.sp", [27, 27, 0, 85])
    with pytest.raises(trim.BenchError):
        trim.check_log_text(text + failed + FALLBACK_LOG, "search.sp", [27, 27, 0, 85])


def test_refsel_setting(monkeypatch):
    monkeypatch.delenv("SIGNOFF_REFSEL", raising=False)
    assert trim.refsel_setting("1") == 1
    monkeypatch.setenv("SIGNOFF_REFSEL", "0.0")
    assert trim.refsel_setting("1") == 0
    for bad in ("2", "on", "0.5"):
        monkeypatch.setenv("SIGNOFF_REFSEL", bad)
        with pytest.raises(trim.BenchError):
            trim.refsel_setting("1")


# DATA FILES

def test_rows_known_answer(tmp_path):
    path = write_rows(tmp_path / "sweep.dat", ["i-sweep", "vout"], [[20e-6, 1.2], [200e-6, 1.198]])
    assert trim.read_rows(path, "i-sweep") == [{"i-sweep": 20e-6, "vout": 1.2}, {"i-sweep": 200e-6, "vout": 1.198}]


@pytest.mark.parametrize("case", ["garbled.dat", "short_row.dat", "not_finite.dat"])
def test_garbled_rows_fail(case):
    with pytest.raises(trim.BenchError):
        trim.read_rows(CASES / case)


def test_missing_or_headless_rows_fail(tmp_path):
    with pytest.raises(trim.BenchError):
        trim.read_rows(tmp_path / "absent.dat")
    path = write_rows(tmp_path / "sweep.dat", ["vout", "i-sweep"], [[1.2, 20e-6]])
    with pytest.raises(trim.BenchError):
        trim.read_rows(path, "i-sweep")
    (tmp_path / "empty.dat").write_text("i-sweep vout\n")
    with pytest.raises(trim.BenchError):
        trim.read_rows(tmp_path / "empty.dat", "i-sweep")


def test_operating_point_needs_one_row(tmp_path):
    path = write_rows(tmp_path / "op.dat", ["vin_source", "vout"], [[1.8, 1.2], [1.8, 1.21]])
    with pytest.raises(trim.BenchError):
        trim.read_one(path)


# WHOLE RUN

def test_choose_writes_the_code(tmp_path):
    write_run(tmp_path, vout8=1.206, code=7, choice=False)
    trim.choose(tmp_path, 1)
    assert (tmp_path / trim.CHOICE).read_text() == "*ng_script\n.control\nalter vcode dc = 7\n.endc\n"


def test_run_known_answer(tmp_path):
    found = figures(trim.judge(write_run(tmp_path, vout8=1.206, code=7), 1))
    assert found["trim_code"] == [7]
    assert found["vout_untrimmed"] == [pytest.approx(1.206)]
    assert found["vout_trim_point"] == [pytest.approx(1.196296, abs=1e-6)]
    assert found["quantisation_mv"] == [pytest.approx(-3.704, abs=1e-3)]
    assert found["cold_mv"] == [pytest.approx(-1.95, abs=1e-6)]
    assert found["hot_mv"] == [pytest.approx(3.05, abs=1e-6)]
    assert found["line_mv"] == [pytest.approx(0.1, abs=1e-6)]
    assert found["load_mv"] == [pytest.approx(-1.8, abs=1e-6)]
    assert len(found["vout_trimmed"]) == 9
    assert min(found["vout_trimmed"]) == pytest.approx(1.196296 - 0.002 - 0.0018, abs=1e-6)
    assert max(found["trimmed_error_pct"]) == pytest.approx(100 * (1.2 - (1.196296 - 0.0038)) / 1.2, abs=1e-4)
    assert len(found["trim_step_pct"]) == 15
    assert found["vrefi"] == [pytest.approx(0.6)] * 10


def test_run_with_the_wrong_code_fails(tmp_path):
    write_run(tmp_path, vout8=1.206, code=8)
    with pytest.raises(trim.BenchError):
        trim.judge(tmp_path, 1)


def test_run_off_its_prediction_fails(tmp_path):
    write_run(tmp_path, vout8=1.206, code=7, trimmed=1.196296 + 0.002)
    with pytest.raises(trim.BenchError):
        trim.judge(tmp_path, 1)


def test_run_without_a_choice_or_a_sweep_fails(tmp_path):
    no_choice, no_sweep = tmp_path / "no_choice", tmp_path / "no_sweep"
    for folder in (no_choice, no_sweep):
        folder.mkdir()
    write_run(no_choice, choice=False)
    with pytest.raises(trim.BenchError):
        trim.judge(no_choice, 1)
    write_run(no_sweep)
    (no_sweep / trim.judged_file(85)).unlink()
    with pytest.raises(trim.BenchError):
        trim.judge(no_sweep, 1)


def test_command_outside_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_REFSEL"):
        monkeypatch.delenv(name, raising=False)
    assert trim.main([]) == 1
    assert trim.main(["choose"]) == 1


# JUDGED WINDOWS

def window_rows(slope=0.0, start=340e-6, stop=350e-6):
    return [{"time": start + (stop - start) * step / 10, "vout": 1.2 + slope * step / 10, "vrefi": 0.5 + 0.02 * step}
            for step in range(11)]


def test_window_point_averages_each_column():
    found = trim.window_point(window_rows(slope=1e-4), (340e-6, 350e-6), "here")
    assert found["vout"] == pytest.approx(1.2 + 0.5e-4)
    assert found["vrefi"] == pytest.approx(0.6)
    assert "time" not in found


@pytest.mark.parametrize("slope", [5e-4, -5e-4])
def test_window_point_refuses_vout_still_moving(slope):
    with pytest.raises(trim.BenchError):
        trim.window_point(window_rows(slope=slope), (340e-6, 350e-6), "here")


def test_window_point_refuses_a_window_the_run_does_not_cover():
    with pytest.raises(trim.BenchError):
        trim.window_point(window_rows(stop=345e-6), (340e-6, 350e-6), "here")
    with pytest.raises(trim.BenchError):
        trim.window_point([], (340e-6, 350e-6), "here")


def test_windows_end_before_each_change():
    ends = [stop for _, stop in trim.windows()]
    assert ends == pytest.approx([*trim.STEP_TIMES[1:], trim.JUDGED_STOP])
    assert all(stop - start == pytest.approx(trim.WINDOW) for start, stop in trim.windows())
