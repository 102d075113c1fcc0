import re
from pathlib import Path

import pytest

from rawmix import trim_bench
from rawmix.measure import MeasurementError, read_raw_last

HEADER = """.lib /kit/cornerHBT.lib hbt_wcs
.option seed=1 method=gear
.temp 0
.param vdd=2.375
.param other=3
"""


def test_deck_takes_its_own_supply_and_temperature():
    text = trim_bench.deck_text(HEADER, "/run/cells.spice", 8, 2.625, 70.0)
    assert re.findall(r"(?m)^\.temp .*", text) == [".temp 70"]
    assert re.findall(r"(?m)^\.param vdd=.*", text) == [".param vdd=2.625"]
    assert ".lib /kit/cornerHBT.lib hbt_wcs" in text
    assert ".param other=3" in text
    assert text.rstrip().endswith(".end")
    assert text.count("\n.end\n") == 1


def test_deck_sets_the_code_after_the_template_default():
    text = trim_bench.deck_text(HEADER, "/run/cells.spice", 8, 2.5, 27.0)
    codes = re.findall(r"(?m)^\.param code\s*=\s*(\d+)", text)
    assert codes[-1] == "8"


def test_project_includes_are_read_in():
    text = trim_bench.deck_text(HEADER, "/run/cells.spice", 15, 2.5, 27.0)
    assert ".subckt rawmix_fe" in text
    assert not re.search(r"(?m)^\.include \.\./", text)


def test_the_core_from_the_netlist_replaces_the_schematic_core():
    text = trim_bench.deck_text(HEADER, "/run/cells.spice", 15, 2.5, 27.0, frozenset({"mixer_core", "mixer_unit"}))
    assert ".subckt rawmix_fe" in text
    assert not re.search(r"(?mi)^\.subckt mixer_core\b", text)
    assert "mixer_core.spice comes with the cells' netlist" in text


def test_without_the_core_in_the_netlist_the_schematic_core_is_read_in():
    text = trim_bench.deck_text(HEADER, "/run/cells.spice", 15, 2.5, 27.0, frozenset({"mixer_unit"}))
    assert len(re.findall(r"(?mi)^\.subckt mixer_core\b", text)) == 1


def test_subcircuit_names_are_read_from_a_netlist():
    text = "* cells\n.subckt Mixer_Core a b\nr1 a b 1\n.ends\n  .SUBCKT lna x y\n.ends\n"
    assert trim_bench.subcircuits(text) == {"mixer_core", "lna"}


CASES = Path(__file__).parent / "cases"


def test_the_last_point_of_a_raw_file_is_read():
    values = read_raw_last(CASES / "temp_sweep_short.raw")
    assert values["temp-sweep"] == 70.0
    assert values["v(xfe.vtail)"] == pytest.approx(1.022409183673132)
    assert values["i(vsup)"] == pytest.approx(-0.043)


def test_a_garbled_raw_file_is_refused(tmp_path):
    text = (CASES / "temp_sweep_short.raw").read_text()
    cases = {
        "short": text.rsplit("\n", 3)[0],
        "count": text.replace("No. Variables: 5", "No. Variables: 6"),
        "complex": text.replace("Flags: real", "Flags: complex"),
        "word": text.replace("-4.300000000000000e-02", "-4.3OOe-02"),
        "nan": text.replace("1.022409183673132e+00", "nan"),
    }
    for name, garbled in cases.items():
        path = tmp_path / f"{name}.raw"
        path.write_text(garbled)
        with pytest.raises(MeasurementError):
            read_raw_last(path)
    with pytest.raises(MeasurementError):
        read_raw_last(tmp_path / "missing.raw")


def test_the_start_holds_every_circuit_node_of_the_last_point():
    lines = trim_bench.start_lines(read_raw_last(CASES / "temp_sweep_short.raw"), 70.0)
    assert lines[0].startswith("*")
    assert lines[1:] == [".nodeset v(vcc)=2.375", ".nodeset v(xfe.vtail)=1.02240918"]


def test_a_sweep_short_of_the_temperature_or_without_the_tail_line_fails():
    values = read_raw_last(CASES / "temp_sweep_short.raw")
    with pytest.raises(trim_bench.BenchError):
        trim_bench.start_lines(values, 0.0)
    del values["v(xfe.vtail)"]
    with pytest.raises(trim_bench.BenchError):
        trim_bench.start_lines(values, 70.0)


def test_the_sweep_deck_steps_temperature_from_27_c_in_place_of_the_transient():
    text = trim_bench.sweep_text(trim_bench.deck_text(HEADER, "/run/cells.spice", 8, 2.375, 70.0), 70.0)
    assert re.findall(r"(?m)^\.temp .*", text) == [".temp 27"]
    assert "dc temp 27 70 0.5" in text
    assert "tran " not in text
    assert text.count(".control") == 1
    assert not re.search(r"(?mi)^\.save\b", text)
    cold = trim_bench.sweep_text(trim_bench.deck_text(HEADER, "/run/cells.spice", 8, 2.375, 0.0), 0.0)
    assert "dc temp 27 0 -0.5" in cold


def test_a_deck_with_two_control_blocks_is_refused():
    text = trim_bench.deck_text(HEADER, "/run/cells.spice", 8, 2.5, 27.0)
    with pytest.raises(trim_bench.BenchError):
        trim_bench.sweep_text(text + ".control\nop\n.endc\n", 27.0)
