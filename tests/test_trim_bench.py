import re

from rawmix import trim_bench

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


def test_any_template_takes_its_parameters_after_its_own_and_its_start_last(tmp_path):
    template = tmp_path / "bench.sp"
    template.write_text("title line\n.param released = 1\nV1 a 0 {vdd * released}\n.control\ntran 1n 10n\n.endc\n.end\n")
    text = trim_bench.deck(HEADER, "/run/cells.spice", template, "wake bench", 2.5, 27.0, [".param released=0"],
                           start=[".nodeset v(a)=0"])
    lines = text.split("\n")
    assert lines[0] == "* wake bench, 2.5 V, 27 C"
    assert "title line" not in text
    assert lines.index(".param released = 1") < lines.index(".param released=0") < lines.index(".nodeset v(a)=0")
    assert lines[-2:] == [".end", ""]
