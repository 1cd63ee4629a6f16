import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "model"))

import blocks  # noqa: E402
from measure import MeasureError  # noqa: E402
from waves import decades, write_waves  # noqa: E402

CASES = ROOT / "tests" / "cases"
PICO = 1e-12


def miller_ratio(frequency, rz, cc):
    """(mid - vout) / (gate - vout) of Cc in series with Rz."""
    product = 1j * 2 * math.pi * frequency * rz * cc
    return product / (1 + product)


# NETLIST

def test_extracted_core_gives_both_plates_and_skips_others():
    kind, found = blocks.miller_capacitors((CASES / "model_extracted.spice").read_text())
    assert kind == "extracted"
    assert [nodes for nodes, _ in found] == [["gate", "xmiller_mid"], ["xmiller_mid", "gate"]]
    assert found[1][1] == {"l": "20", "w": "25", "m": "2"}


def test_schematic_core_reads_ldo_miller():
    kind, found = blocks.miller_capacitors((CASES / "model_schematic.spice").read_text())
    assert kind == "schematic"
    assert len(found) == 3
    assert all(parameters == {"w": "30", "l": "30"} for _, parameters in found)


def test_copies_keep_size_and_orientation():
    _, found = blocks.miller_capacitors((CASES / "model_extracted.spice").read_text())
    cards = blocks.copies(found, "XCM", "miller_copy", "gate").splitlines()
    assert cards == [
        "XCM1 miller_copy 0 sky130_fd_pr__cap_mim_m3_1 l=30 w=30",
        "XCM2 0 miller_copy sky130_fd_pr__cap_mim_m3_1 l=20 w=25 m=2",
    ]


def test_fixture_load_capacitor():
    found = blocks.load_capacitors((ROOT / "benches" / "fixture.spice").read_text())
    assert found == [(["rail", "vss"], {"w": "707", "l": "707"})]


@pytest.mark.parametrize("case", ["model_no_cc.spice", "model_garbled.spice"])
def test_netlist_without_readable_cc_fails(case):
    with pytest.raises(MeasureError):
        blocks.miller_capacitors((CASES / case).read_text())


def test_netlist_without_core_fails():
    with pytest.raises(MeasureError):
        blocks.miller_capacitors((CASES / "model_extracted.spice").read_text().replace("ldo_core", "ldo_other"))


def test_hierarchical_core_without_miller_cell_fails():
    text = (CASES / "model_schematic.spice").read_text()
    with pytest.raises(MeasureError):
        blocks.miller_capacitors(text[:text.index(".subckt ldo_miller")])


def test_spice_numbers():
    assert blocks.spice_number("30") == 30
    assert blocks.spice_number("2.5u") == pytest.approx(2.5e-6)
    assert blocks.spice_number("1.2meg") == pytest.approx(1.2e6)
    assert blocks.spice_number("1e-3") == pytest.approx(1e-3)
    with pytest.raises(MeasureError):
        blocks.spice_number("abc")


def test_fill_leaves_control_variables_and_needs_every_value():
    text = "${root}/benches $names[$point] $&vfb ${separator}"
    assert blocks.fill(text, {"root": "/p", "separator": "_"}) == "/p/benches $names[$point] $&vfb _"
    with pytest.raises(MeasureError):
        blocks.fill(text, {"root": "/p"})


def test_every_template_fills():
    values = dict.fromkeys(["header", "netlist", "root", "vdd", "separator", "miller_copies", "decap_copies",
                            "taps", "tap_columns"], "x")
    for deck in blocks.DECKS:
        assert "${" not in blocks.fill((ROOT / "benches" / "model" / deck).read_text(), values)


# NGSPICE OUTPUT

def test_log_with_failed_operating_point_fails():
    with pytest.raises(MeasureError, match="operating point"):
        blocks.check_log((CASES / "model_error.log").read_text(), "blocks.sp")


def test_clean_log_passes():
    text = (CASES / "model_error.log").read_text()
    blocks.check_log(text[:text.index("Warning: Dynamic")], "blocks.sp")


def test_operating_point_file(tmp_path):
    path = tmp_path / "op.dat"
    path.write_text(" vin_source vout supply\n 1.8e+00 1.2e+00 2.5e-05\n")
    assert blocks.read_point(path) == {"vout": 1.2, "supply": 2.5e-05}


@pytest.mark.parametrize("text", [
    "",
    " vin_source vout\n",
    " vin_source vout\n 1.8 1.2\n 1.8 1.2\n",
    " vin_source vout\n 1.8\n",
    " vin_source vout\n 1.8 one\n",
    " vin_source vout\n 1.8 nan\n",
])
def test_garbled_operating_point_fails(tmp_path, text):
    path = tmp_path / "op.dat"
    path.write_text(text)
    with pytest.raises(MeasureError):
        blocks.read_point(path)


def test_missing_files_fail(tmp_path):
    with pytest.raises(MeasureError):
        blocks.read_point(tmp_path / "op_sleep_low.dat")
    with pytest.raises(MeasureError):
        blocks.point_figures("sleep_low", tmp_path, 20 * PICO)
    with pytest.raises(MeasureError):
        blocks.step_figures(tmp_path)


# PARAMETER FILES

def test_parameters_round_trip(tmp_path):
    path = tmp_path / "model_params.txt"
    blocks.write_parameters(path, [("cc", 21.8e-12), ("ro1_sleep_low", 2.4e7)], ["tt"])
    assert path.read_text() == "# tt\ncc 2.180000e-11\nro1_sleep_low 2.400000e+07\n"
    assert blocks.read_parameters(path) == {"cc": 21.8e-12, "ro1_sleep_low": 2.4e7}


@pytest.mark.parametrize("entries", [[("cc", math.nan)], [("cc", math.inf)], [("cc", 1.0), ("cc", 2.0)], [("Cc x", 1.0)]])
def test_writer_refuses_bad_entries(tmp_path, entries):
    with pytest.raises(MeasureError):
        blocks.write_parameters(tmp_path / "model_params.txt", entries)


@pytest.mark.parametrize("text", ["cc\n", "cc 1 2\n", "cc one\n", "cc 1\ncc 2\n", "cc nan\n"])
def test_reader_refuses_garbled_files(tmp_path, text):
    path = tmp_path / "model_params.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        blocks.read_parameters(path)


# FIGURES

def branch_waves(rz, cc, reference):
    """Loop data of a Miller branch of Rz and cc, with plate copies of the reference capacitance."""
    frequency = decades(1e3, 1e8, 20)
    ratios = [miller_ratio(f, rz, cc) for f in frequency]
    return {"frequency": frequency, "m_re": [r.real for r in ratios], "m_im": [r.imag for r in ratios],
            "cref_im": [-2 * math.pi * f * reference for f in frequency]}


def test_nulling_resistance_from_branch_ratio():
    for rz in (39.3, 3508.0):
        waves = branch_waves(rz, 21.8 * PICO, 21.8 * PICO)
        assert blocks.nulling_resistance(waves) == pytest.approx(rz, rel=0.01)


def test_nulling_resistance_scales_with_cc():
    waves = branch_waves(1000.0, 20 * PICO, 40 * PICO)
    assert blocks.nulling_resistance(waves) == pytest.approx(500.0, rel=0.01)


def test_swapped_branch_ratio_fails():
    waves = branch_waves(1000.0, 20 * PICO, 20 * PICO)
    waves["m_re"] = [1 - value for value in waves["m_re"]]
    waves["m_im"] = [-value for value in waves["m_im"]]
    with pytest.raises(MeasureError):
        blocks.nulling_resistance(waves)


def test_capacitance_from_source_current():
    frequency = decades(1, 1e8, 20)
    waves = {"frequency": frequency, "cref_im": [-2 * math.pi * f * 21.8 * PICO for f in frequency]}
    assert blocks.capacitance(waves, "cref_im") == pytest.approx(21.8 * PICO, rel=1e-6)
    waves["cref_im"] = [-value for value in waves["cref_im"]]
    with pytest.raises(MeasureError):
        blocks.capacitance(waves, "cref_im")


def amplifier_data(gm1=6.5e-6, ro1=24e6, cgate=3.3 * PICO, cc=21.8 * PICO, iup=0.43e-6, idown=0.42e-6, rsrc=0.047):
    frequency = decades(1, 1e8, 20)
    loop = {"frequency": frequency, "gm1_re": [gm1] * len(frequency), "gm1_im": [0.0] * len(frequency)}
    gate_frequency = [10.0, 100.0, 1e3, 1e4]
    gate = {"frequency": gate_frequency, "y_re": [1 / ro1] * 4,
            "y_im": [2 * math.pi * f * (cgate + cc) for f in gate_frequency]}
    held = {"v-sweep": [-0.1, 0.1], "held_rsrc": [rsrc] * 2, "held_gate": [-idown, iup]}
    return loop, gate, held


def test_amplifier_figures():
    loop, gate, held = amplifier_data()
    figures = blocks.amplifier(loop, gate, held, 21.8 * PICO)
    assert figures["gm1"] == pytest.approx(6.5e-6)
    assert figures["ro1"] == pytest.approx(24e6)
    assert figures["cgate"] == pytest.approx(3.3 * PICO, rel=1e-6)
    assert figures["iup"] == pytest.approx(0.43e-6)
    assert figures["idown"] == pytest.approx(0.42e-6)


@pytest.mark.parametrize("change", [{"gm1": -6.5e-6}, {"ro1": -24e6}, {"cgate": -30 * PICO}, {"iup": -0.43e-6}, {"idown": -0.42e-6}])
def test_amplifier_with_a_wrong_sign_fails(change):
    loop, gate, held = amplifier_data(**change)
    with pytest.raises(MeasureError):
        blocks.amplifier(loop, gate, held, 21.8 * PICO)


def test_amplifier_with_reference_off_fails():
    loop, gate, held = amplifier_data(rsrc=0.001)
    with pytest.raises(MeasureError):
        blocks.amplifier(loop, gate, held, 21.8 * PICO)


def test_amplifier_without_sweep_point_fails():
    loop, gate, held = amplifier_data()
    held["v-sweep"] = [-0.05, 0.05]
    with pytest.raises(MeasureError):
        blocks.amplifier(loop, gate, held, 21.8 * PICO)


OPERATING_POINT = {"vin_pin": 1.8, "vout": 1.2034, "vgate": 1.1174, "vfb": 0.6017, "vref": 0.6, "vsense": 1.2034,
                   "vrail": 1.2033, "rsrc": 0.0472, "x_v": 0.66, "supply": 23.74e-6,
                   "drawn": 22.18e-6, "divider": 0.5e-6, "gm_pass": 0.382e-3, "gds_pass": 8.2e-6}


def test_operating_point_figures():
    figures = blocks.operating_point(OPERATING_POINT)
    assert figures["iq"] == pytest.approx(1.56e-6)
    assert figures["rdiv"] == pytest.approx(2.4068e6)
    assert figures["beta"] == pytest.approx(0.6017 / 1.2034)
    assert figures["load"] == pytest.approx(22.18e-6)
    assert figures["vin"] == 1.8


@pytest.mark.parametrize("change", [{"rsrc": 0.005}, {"divider": -0.5e-6}])
def test_operating_point_with_reference_off_or_reversed_divider_fails(change):
    with pytest.raises(MeasureError):
        blocks.operating_point(OPERATING_POINT | change)


def test_operating_point_missing_a_value_fails():
    point = dict(OPERATING_POINT)
    del point["gds_pass"]
    with pytest.raises(MeasureError):
        blocks.operating_point(point)


def loop_waves(gain, pole, second):
    """A two-pole return ratio with the Miller columns of a 3.5 kOhm, 21.8 pF branch."""
    frequency = decades(1, 1e8, 40)
    loop = {name: [] for name in ("frequency", "t_re", "t_im", "m_re", "m_im", "cref_re", "cref_im")}
    for f in frequency:
        ratio = gain / ((1 + 1j * f / pole) * (1 + 1j * f / second))
        branch = miller_ratio(f, 3500.0, 21.8 * PICO)
        for name, number in zip(loop, (f, ratio.real, ratio.imag, branch.real, branch.imag,
                                       0.0, -2 * math.pi * f * 21.8 * PICO)):
            loop[name].append(number)
    return loop


def test_loop_figures_of_a_two_pole_loop():
    gain, pole, second = 1000.0, 20.0, 60e3
    low, high = 1e3, 1e6
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(gain / ((1 + 1j * middle / pole) * (1 + 1j * middle / second))) > 1:
            low = middle
        else:
            high = middle
    margin = 180 - math.degrees(math.atan(low / pole) + math.atan(low / second))
    ugf, pm = blocks.loop_figures("sleep_low", loop_waves(gain, pole, second), OPERATING_POINT)
    assert ugf == pytest.approx(low, rel=0.01)
    assert pm == pytest.approx(margin, abs=0.5)


def test_loop_with_reference_off_fails():
    with pytest.raises(MeasureError):
        blocks.loop_figures("sleep_low", loop_waves(1000.0, 20.0, 60e3), OPERATING_POINT | {"rsrc": 0.0})


def bump(t, start, height, width):
    """A half sine of height over width from start, zero elsewhere."""
    return height * math.sin(math.pi * (t - start) / width) if start <= t < start + width else 0.0


def step_waves(range_down=-0.006, range_up=0.022):
    """step.sp's run: droop, rise, both range changes and a full release, each a known bump on 1.2 V."""
    time = [index * 0.1e-6 for index in range(7001)]
    vout = [1.2 + bump(t, 50e-6, -0.025, 150e-6) + bump(t, 200e-6, 0.03, 100e-6) + bump(t, 350e-6, range_down, 4e-6)
            + bump(t, 450e-6, range_up, 4e-6) + bump(t, 650e-6, 0.275, 100e-6) for t in time]
    return {"time": time, "vout": vout, "rsrc": [0.047] * len(time)}


def test_step_figures_known_answers(tmp_path):
    write_waves(tmp_path / "step.dat", step_waves())
    figures = blocks.step_figures(tmp_path)
    assert figures["droop_active"] == pytest.approx(0.025, rel=1e-3)
    assert figures["rise_active"] == pytest.approx(0.03, rel=1e-3)
    assert figures["range_down"] == pytest.approx(-0.006, rel=1e-3)
    assert figures["range_up"] == pytest.approx(0.022, rel=1e-3)
    # the half sine leaves the 12 mV band for good at 4 us less its entry time
    assert figures["range_up_settle"] == pytest.approx(4e-6 - 4e-6 / math.pi * math.asin(0.012 / 0.022), abs=0.2e-6)
    assert figures["range_down_settle"] == 0.0
    assert figures["release_active"] == pytest.approx(0.275, rel=1e-3)


def test_step_figures_keep_the_sign_of_each_range_change(tmp_path):
    write_waves(tmp_path / "step.dat", step_waves(range_down=0.006, range_up=-0.022))
    figures = blocks.step_figures(tmp_path)
    assert figures["range_down"] == pytest.approx(0.006, rel=1e-3)
    assert figures["range_up"] == pytest.approx(-0.022, rel=1e-3)


def test_step_figures_with_reference_off_fail(tmp_path):
    waves = step_waves()
    waves["rsrc"] = [0.047 if t < 400e-6 else 0.0 for t in waves["time"]]
    write_waves(tmp_path / "step.dat", waves)
    with pytest.raises(MeasureError):
        blocks.step_figures(tmp_path)


def test_short_step_run_fails(tmp_path):
    waves = step_waves()
    write_waves(tmp_path / "step.dat", {name: values[:5000] for name, values in waves.items()})
    with pytest.raises(MeasureError):
        blocks.step_figures(tmp_path)


# RANGE KICK

def kick_waves(first, second, tau=0.5e-6):
    """FB less VREF, 1 mV at rest, with an exponential kick of each height after each range edge."""
    time = [index * 5e-9 for index in range(2201)]
    kick = []
    for t in time:
        value = 1e-3
        for edge, height in ((1e-6, first), (6e-6, second)):
            if t > edge:
                value += height * math.exp(-(t - edge) / tau)
        kick.append(value)
    return {"time": time, "kick": kick, "held_rsrc": [0.047] * len(time)}


def test_kick_known_answers(tmp_path):
    write_waves(tmp_path / "kick.dat", kick_waves(-0.038, 0.020))
    figures = blocks.kick_figures(tmp_path)
    assert figures["kick_up"] == pytest.approx(-0.038, rel=0.02)
    assert figures["kick_down"] == pytest.approx(0.020, rel=0.02)
    assert figures["kick_tau_up"] == pytest.approx(0.5e-6, abs=0.01e-6)
    assert figures["kick_tau_down"] == pytest.approx(0.5e-6, abs=0.01e-6)


def test_kick_takes_the_larger_swing_either_way():
    time = [index * 10e-9 for index in range(1001)]
    for small, large in ((-0.004, 0.010), (0.004, -0.010)):
        for order in (0, 1):
            starts = (110, 300) if order == 0 else (300, 110)
            kick = [0.0] * len(time)
            for index in range(len(time)):
                if starts[0] <= index < starts[0] + 40:
                    kick[index] += small
                if index >= starts[1]:
                    kick[index] += large * math.exp(-(index - starts[1]) / 30)
            peak, tau = blocks.kick({"time": time, "kick": kick, "held_rsrc": [0.047] * len(time)}, 1e-6, 1e-5)
            assert peak == pytest.approx(large, rel=1e-6)
            # the area of both swings over the larger one's height
            assert tau == pytest.approx((large * 0.3e-6 + small * 0.4e-6) / large, rel=0.05)


def test_kick_whose_area_lies_against_its_peak_fails():
    time = [index * 10e-9 for index in range(1001)]
    kick = [0.0] * len(time)
    for index in range(len(time)):
        if 110 <= index < 115:
            kick[index] = 0.010
        elif 115 <= index < 400:
            kick[index] = -0.005
    with pytest.raises(MeasureError):
        blocks.kick({"time": time, "kick": kick, "held_rsrc": [0.047] * len(time)}, 1e-6, 1e-5)


def test_kick_that_never_decays_fails(tmp_path):
    waves = kick_waves(-0.038, 0.020, tau=1.0)
    write_waves(tmp_path / "kick.dat", waves)
    with pytest.raises(MeasureError):
        blocks.kick_figures(tmp_path)


def test_kick_with_reference_off_fails(tmp_path):
    waves = kick_waves(-0.038, 0.020)
    waves["held_rsrc"] = [0.0] * len(waves["time"])
    write_waves(tmp_path / "kick.dat", waves)
    with pytest.raises(MeasureError):
        blocks.kick_figures(tmp_path)


# TAPS AND ROUTING

def tap_point(ratios, sense=1.2):
    point = {"vsense": sense}
    point.update({f"tap_{code}": ratio * sense for code, ratio in enumerate(ratios)})
    return point


def test_tap_ratios_known_answer():
    ratios = [0.5 + 0.004 * (8 - code) for code in range(16)]
    assert blocks.tap_ratios(tap_point(ratios)) == pytest.approx(ratios)


@pytest.mark.parametrize("change", [{3: 0.6}, {0: 1.2}, {15: -0.1}])
def test_taps_out_of_order_or_range_fail(change):
    ratios = [0.5 + 0.004 * (8 - code) for code in range(16)]
    for code, ratio in change.items():
        ratios[code] = ratio
    with pytest.raises(MeasureError):
        blocks.tap_ratios(tap_point(ratios))


def test_missing_tap_fails():
    point = tap_point([0.5 + 0.004 * (8 - code) for code in range(16)])
    del point["tap_15"]
    with pytest.raises(MeasureError):
        blocks.tap_ratios(point)


def test_route_resistance_known_answer():
    assert blocks.route_resistance({"vout": 1.2, "vrail": 1.19, "load": 5e-3}) == pytest.approx(2.0)
    with pytest.raises(MeasureError):
        blocks.route_resistance({"vout": 1.19, "vrail": 1.2, "load": 5e-3})


# CHECK POINTS AND BOOT

def test_check_point_figures(tmp_path):
    (tmp_path / "op_dropout_active.dat").write_text(
        " vin_source vin_pin vout rsrc supply drawn\n 1.2 1.2 1.0675 0.0416 5.0146e-3 5.0e-3\n")
    point = blocks.check_point("dropout_active", tmp_path)
    assert point == pytest.approx({"vin": 1.2, "load": 5.0e-3, "vout": 1.0675, "iq": 14.6e-6})
    (tmp_path / "op_dropout_sleep.dat").write_text(
        " vin_source vin_pin vout rsrc supply drawn\n 1.0 1.0 0.0 0.0001 1e-9 0\n")
    with pytest.raises(MeasureError):
        blocks.check_point("dropout_sleep", tmp_path)


def test_swing_known_answer_and_wrong_sign(tmp_path):
    header = " vin_source vin_pin vout vgate vfb rsrc supply drawn\n"
    (tmp_path / "op_swing_active.dat").write_text(header + " 1.1 1.1 1.06 0.13 0.53 0.04 1e-3 1e-3\n")
    assert blocks.swing("swing_active", tmp_path) == pytest.approx(0.40)
    (tmp_path / "op_swing_sleep.dat").write_text(header + " 1.0 1.0 0.99 0.53 0.13 0.04 2e-5 2e-5\n")
    with pytest.raises(MeasureError):
        blocks.swing("swing_sleep", tmp_path)


def test_last_rise_skips_an_early_glitch():
    time = [index * 1e-6 for index in range(21)]
    vin = [min(t / 10e-6, 1.0) * 1.8 for t in time]
    signal = [0.8 * v if 1e-6 <= t <= 2e-6 else (v if t >= 7.5e-6 else 0.0) for t, v in zip(time, vin)]
    when, level = blocks.last_rise(time, signal, vin)
    assert 7e-6 <= when <= 7.5e-6
    assert level == pytest.approx(1.8 * when / 10e-6, rel=1e-6)


def test_signal_that_never_rises_fails():
    time = [index * 1e-6 for index in range(21)]
    with pytest.raises(MeasureError):
        blocks.last_rise(time, [0.0] * 21, [1.8] * 21)
    with pytest.raises(MeasureError):
        blocks.last_rise(time, [1.8 if t < 5e-6 else 0.0 for t in time], [1.8] * 21)


def boot_waves(settle_at, ready_at, ref_ok_at):
    """A ramp of VIN to 1.8 V in 10 us, READY and REF_OK, and VOUT rising linearly to 1.2 V by settle_at."""
    time = [index * 0.5e-6 for index in range(601)]
    vin = [1.8 * min(t / 10e-6, 1.0) for t in time]
    return {"time": time, "vout": [1.2 * min(t / settle_at, 1.0) for t in time], "vin_pin": vin,
            "gate": [v - 0.45 if t < ref_ok_at else 1.1 for t, v in zip(time, vin)],
            "rsrc": [0.047] * len(time), "ready": [v if t >= ready_at else 0.0 for t, v in zip(time, vin)],
            "ref_ok": [v if t >= ref_ok_at else 0.0 for t, v in zip(time, vin)], "vrefi": [0.6018] * len(time)}


def test_boot_known_answers(tmp_path):
    # READY is first high on the sample at 8 us and REF_OK on the one at 16.5 us
    write_waves(tmp_path / "boot_refsel0.dat", boot_waves(100e-6, 7.6e-6, 7.6e-6))
    write_waves(tmp_path / "boot_refsel1.dat", boot_waves(150e-6, 7.6e-6, 16.2e-6))
    first, second = blocks.boot_figures(tmp_path, 0), blocks.boot_figures(tmp_path, 1)
    assert first["settle"] == pytest.approx(97e-6, rel=1e-3)
    assert second["settle"] == pytest.approx(145.5e-6, rel=1e-3)
    assert first["ready"] == pytest.approx(7.5e-6 + 0.5e-6 * 0.675 / 1.395, rel=1e-3)
    assert first["ready_vin"] == pytest.approx(1.8 * first["ready"] / 10e-6, rel=1e-3)
    assert second["ref_ok"] == pytest.approx(16.25e-6, rel=1e-3)
    assert second["hold_drop"] == pytest.approx(0.45, rel=1e-6)
    assert second["vrefi"] == pytest.approx(0.6018)
    assert first["final"] == pytest.approx(1.2)


def test_boot_with_reference_off_fails(tmp_path):
    waves = boot_waves(100e-6, 7.5e-6, 7.5e-6)
    waves["rsrc"] = [0.0] * len(waves["time"])
    write_waves(tmp_path / "boot_refsel0.dat", waves)
    with pytest.raises(MeasureError):
        blocks.boot_figures(tmp_path, 0)


def test_boot_without_the_second_mode_hold_fails(tmp_path):
    waves = boot_waves(150e-6, 7.6e-6, 16.2e-6)
    waves["gate"] = [v + 0.01 for v in waves["vin_pin"]]
    write_waves(tmp_path / "boot_refsel1.dat", waves)
    with pytest.raises(MeasureError):
        blocks.boot_figures(tmp_path, 1)


def test_boot_without_ready_fails(tmp_path):
    waves = boot_waves(100e-6, 7.6e-6, 7.6e-6)
    waves["ready"] = [0.0] * len(waves["time"])
    write_waves(tmp_path / "boot_refsel0.dat", waves)
    with pytest.raises(MeasureError):
        blocks.boot_figures(tmp_path, 0)


def test_parameter_keys_and_beta_average():
    points = {}
    for number, name in enumerate(blocks.POINTS):
        points[name] = dict.fromkeys(blocks.PER_POINT, 1.0) | {"beta": 0.49 + 0.01 * number, "rdiv": 2.4e6 + 1e4 * number,
                                                              "vin": 1.8, "vout": 1.2, "vrail": 1.19, "load": 5e-3}
    taps = [0.5 + 0.004 * (8 - code) for code in range(16)]
    kicks = {"kick_up": -0.038, "kick_down": 0.02, "kick_tau_up": 0.5e-6, "kick_tau_down": 0.8e-6}
    boots = ({"ready_vin": 1.36, "ready": 7.5e-6}, {"ready": 7.6e-6, "ref_ok": 16e-6, "vrefi": 0.6018, "hold_drop": 0.45})
    swings = {"swing_active": 0.40, "swing_sleep": 0.42}
    entries = dict(blocks.parameters(points, 21.8 * PICO, 1e-9, taps, kicks, boots, swings))
    assert entries["beta"] == pytest.approx(0.505)
    assert entries["rdiv"] == pytest.approx(2.415e6)
    assert entries["vin"] == pytest.approx(1.8)
    assert entries["rroute"] == pytest.approx(2.0)
    assert entries["refok_delay"] == pytest.approx(8.4e-6)
    assert entries["tap_15"] == pytest.approx(0.472)
    assert entries["cc"] == 21.8 * PICO and entries["cload"] == 1e-9
    assert entries["swing_vgs_active"] == 0.40 and entries["swing_vgs_sleep"] == 0.42
    expected = ({"cc", "cload", "beta", "rdiv", "vin", "rroute", "ready_vin", "refok_delay", "vrefi", "hold_drop",
                 "swing_vgs_active", "swing_vgs_sleep"} | set(kicks)
                | {f"tap_{code}" for code in range(16)}
                | {f"{key}_{name}" for key in blocks.PER_POINT for name in blocks.POINTS})
    assert set(entries) == expected


def test_missing_environment_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "model_extracted.spice"))
    assert blocks.main([str(tmp_path)]) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err
