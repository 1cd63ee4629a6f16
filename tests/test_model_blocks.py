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


def test_both_templates_fill():
    values = dict.fromkeys(["header", "netlist", "root", "separator", "miller_copies", "decap_copies"], "x")
    for deck in ("blocks.sp", "step.sp"):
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
    held = {"v-sweep": [0.5, 0.6, 0.7], "held_rsrc": [rsrc] * 3, "held_gate": [-idown, 1e-13, iup]}
    return loop, gate, held


def test_amplifier_figures():
    loop, gate, held = amplifier_data()
    figures = blocks.amplifier(loop, gate, held, 0.6, 21.8 * PICO)
    assert figures["gm1"] == pytest.approx(6.5e-6)
    assert figures["ro1"] == pytest.approx(24e6)
    assert figures["cgate"] == pytest.approx(3.3 * PICO, rel=1e-6)
    assert figures["iup"] == pytest.approx(0.43e-6)
    assert figures["idown"] == pytest.approx(0.42e-6)


@pytest.mark.parametrize("change", [{"gm1": -6.5e-6}, {"ro1": -24e6}, {"cgate": -30 * PICO}, {"iup": -0.43e-6}, {"idown": -0.42e-6}])
def test_amplifier_with_a_wrong_sign_fails(change):
    loop, gate, held = amplifier_data(**change)
    with pytest.raises(MeasureError):
        blocks.amplifier(loop, gate, held, 0.6, 21.8 * PICO)


def test_amplifier_with_reference_off_fails():
    loop, gate, held = amplifier_data(rsrc=0.001)
    with pytest.raises(MeasureError):
        blocks.amplifier(loop, gate, held, 0.6, 21.8 * PICO)


def test_amplifier_without_sweep_point_fails():
    loop, gate, held = amplifier_data()
    with pytest.raises(MeasureError):
        blocks.amplifier(loop, gate, held, 0.65, 21.8 * PICO)


OPERATING_POINT = {"vin_pin": 1.8, "vout": 1.2034, "vgate": 1.1174, "vfb": 0.6017, "vref": 0.6, "vsense": 1.2034,
                   "rsrc": 0.0472, "x_v": 0.66, "supply": 23.74e-6, "drawn": 22.18e-6, "divider": 0.5e-6,
                   "gm_pass": 0.382e-3, "gds_pass": 8.2e-6}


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


def test_load_step_droop_and_rise(tmp_path):
    time, vout = [], []
    for index in range(3501):
        t = index * 0.1e-6
        level = 1.2
        if 50e-6 <= t < 200e-6:
            level -= 0.025 * math.sin(math.pi * (t - 50e-6) / 150e-6)
        elif t >= 200e-6:
            level += 0.03 * math.sin(math.pi * (t - 200e-6) / 150e-6)
        time.append(t)
        vout.append(level)
    write_waves(tmp_path / "step.dat", {"time": time, "vout": vout, "rsrc": [0.047] * len(time)})
    droop, rise = blocks.step_figures(tmp_path)
    assert droop == pytest.approx(0.025, rel=1e-3)
    assert rise == pytest.approx(0.03, rel=1e-3)


def test_parameter_keys_and_beta_average():
    points = {}
    for number, name in enumerate(blocks.POINTS):
        points[name] = dict.fromkeys(blocks.PER_POINT, 1.0) | {"beta": 0.49 + 0.01 * number, "rdiv": 2.4e6 + 1e4 * number, "vin": 1.8}
    entries = dict(blocks.parameters(points, 21.8 * PICO, 1e-9))
    assert entries["beta"] == pytest.approx(0.505)
    assert entries["rdiv"] == pytest.approx(2.415e6)
    assert entries["vin"] == pytest.approx(1.8)
    assert entries["cc"] == 21.8 * PICO and entries["cload"] == 1e-9
    expected = {"cc", "cload", "beta", "rdiv", "vin"} | {f"{key}_{name}" for key in blocks.PER_POINT for name in blocks.POINTS}
    assert set(entries) == expected


def test_missing_environment_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "model_extracted.spice"))
    assert blocks.main([str(tmp_path)]) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err
