import re

import numpy as np
import pytest

from rawmix import trim_bench
from rawmix.measure import F_IF, F_LO, F_RF, FIT_WINDOW

HEADER = """.lib /kit/cornerHBT.lib hbt_wcs
.option seed=1 method=gear
.temp 0
.param vdd=2.375
.param other=3
"""


def deck(vdd=2.5, temp=27.0, parameters=None, provided=frozenset()):
    return trim_bench.deck_text(HEADER, "/run/cells.spice", vdd, temp, parameters or {"code": 15}, provided)


def test_deck_takes_its_own_supply_and_temperature():
    text = deck(2.625, 70.0)
    assert re.findall(r"(?m)^\.temp .*", text) == [".temp 70"]
    assert re.findall(r"(?m)^\.param vdd=.*", text) == [".param vdd=2.625"]
    assert ".lib /kit/cornerHBT.lib hbt_wcs" in text
    assert ".param other=3" in text
    assert text.rstrip().endswith(".end")
    assert text.count("\n.end\n") == 1


def test_deck_sets_its_parameters_after_the_template_defaults():
    text = deck(parameters={"code": 7, "vdd_next": 2.625, "supply_at": 6.1e-9, "stop": 13.2e-9})
    assert re.findall(r"(?m)^\.param code\s*=\s*(\d+)", text)[-1] == "7"
    assert re.findall(r"(?m)^\.param supply_at\s*=\s*(\S+)", text)[-1] == "6.1e-09"
    assert re.findall(r"(?m)^\.param vdd_next\s*=\s*(\S+)", text)[-1] == "2.625"
    assert re.findall(r"(?m)^\.param stop\s*=\s*(\S+)", text)[-1] == "1.32e-08"


def test_project_includes_are_read_in():
    text = deck()
    assert ".subckt rawmix_fe" in text
    assert not re.search(r"(?m)^\.include \.\./", text)


def test_the_core_from_the_netlist_replaces_the_schematic_core():
    text = deck(provided=frozenset({"mixer_core", "mixer_unit"}))
    assert ".subckt rawmix_fe" in text
    assert not re.search(r"(?mi)^\.subckt mixer_core\b", text)
    assert "mixer_core.spice comes with the cells' netlist" in text


def test_without_the_core_in_the_netlist_the_schematic_core_is_read_in():
    text = deck(provided=frozenset({"mixer_unit"}))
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


@pytest.mark.parametrize("start, after", [(3e-9, 6e-9), (6e-9, 3e-9)])
def test_code_step_holds_each_code_for_its_settle_and_fit(start, after):
    parameters = trim_bench.code_step(start, after)
    assert parameters["code"] == 15 and parameters["code_next"] == 8
    assert parameters["code_at"] >= start + FIT_WINDOW + 0.5 / F_LO
    held = parameters["stop"] - parameters["code_at"] - trim_bench.CODE_EDGE
    assert held >= after + FIT_WINDOW + 0.5 / F_LO
    assert parameters["stop"] < start + after + 2 * FIT_WINDOW + 0.2e-9


def test_the_trim_runs_keep_to_the_budget():
    runs = [trim_bench.code_step(trim_bench.SETTLE_START, trim_bench.SETTLE_CODE)]
    runs += [trim_bench.held(9, trim_bench.SETTLE_START)] * (len(trim_bench.DRIFT_POINTS) - 1)
    runs += [trim_bench.held_whole(9)]
    points = [parameters["stop"] / parameters.get("max_step", 0.4e-12) for parameters in runs]
    assert max(points) < 60000
    assert sum(points) < 136000
    assert trim_bench.SETTLING_START_HOLD + trim_bench.CODE_EDGE + trim_bench.SETTLING_HOLD < 60000 * 0.4e-12
    assert 2 * trim_bench.SETTLING_HOLD + trim_bench.SUPPLY_EDGE < 60000 * 0.4e-12


def test_a_held_run_fits_after_its_settle():
    parameters = trim_bench.held(11, 3e-9)
    assert parameters == {"code": 11, "stop": pytest.approx(3e-9 + FIT_WINDOW + trim_bench.MARGIN)}
    assert parameters["stop"] >= 3e-9 + FIT_WINDOW + 0.5 / F_LO


def test_the_whole_period_run_holds_its_settle_and_one_if_period_at_the_fine_step():
    parameters = trim_bench.held_whole(11)
    assert parameters["code"] == 11
    assert parameters["max_step"] == pytest.approx(0.2e-12)
    assert parameters["stop"] == pytest.approx(trim_bench.WHOLE_SETTLE + 1 / F_IF)
    assert trim_bench.WHOLE_POINT in trim_bench.DRIFT_POINTS


def tone_columns(output, incident, code=11, stop=12e-9, step=1e-12):
    time = np.arange(0, stop + step / 2, step)
    pins = {f"code{bit}": np.full_like(time, 2.5 * ((code >> bit) & 1)) for bit in range(4)}
    return {"time": time, "vif": output * np.cos(2 * np.pi * F_IF * time + 0.3),
            "vsrc": 2 * incident * np.sin(2 * np.pi * F_RF * time), **pins}


@pytest.mark.parametrize("output, incident, expected", [(0.02, 0.01, 6.0206), (0.01, 0.02, -6.0206)])
def test_read_whole_gives_the_gain_of_a_known_tone(output, incident, expected):
    assert trim_bench.read_whole(tone_columns(output, incident), "run", 11) == pytest.approx(expected, abs=0.01)


def test_read_whole_refuses_another_code_a_short_run_and_a_missing_column():
    with pytest.raises(trim_bench.BenchError, match="read codes"):
        trim_bench.read_whole(tone_columns(0.02, 0.01, code=9), "run", 11)
    with pytest.raises(trim_bench.BenchError, match="whole IF period"):
        trim_bench.read_whole(tone_columns(0.02, 0.01, stop=8e-9), "run", 11)
    columns = tone_columns(0.02, 0.01)
    del columns["vif"]
    with pytest.raises(trim_bench.BenchError, match="vif"):
        trim_bench.read_whole(columns, "run", 11)


def test_read_codes_wants_exactly_the_codes_of_the_run(monkeypatch):
    found = {15: (16.3, 0.001), 8: (11.0, 0.0005)}
    monkeypatch.setattr(trim_bench, "fits_by_code", lambda columns, settle, first: found)
    assert trim_bench.read_codes({}, "run", [8, 15]) == {15: 16.3, 8: 11.0}
    for codes in ([15], [8, 15, 7], [7, 15]):
        with pytest.raises(trim_bench.BenchError, match="read codes"):
            trim_bench.read_codes({}, "run", codes)


def test_read_supplies_wants_low_then_high(monkeypatch):
    found = [(2.375, 9.8, 0.02), (2.625, 10.3, 0.021)]
    monkeypatch.setattr(trim_bench, "fits_by_supply", lambda columns, settle, first: found)
    assert trim_bench.read_supplies({}, "run") == [(2.375, 9.8), (2.625, 10.3)]
    for wrong in (found[::-1], found[:1], [(2.375, 9.8, 0.02), (2.5, 10.3, 0.021)]):
        monkeypatch.setattr(trim_bench, "fits_by_supply", lambda columns, settle, first, wrong=wrong: wrong)
        with pytest.raises(trim_bench.BenchError, match="read supplies"):
            trim_bench.read_supplies({}, "run")


def test_cost_is_printed_per_run_and_in_total(capsys):
    costs = {"a": {"iterations": 10, "tran_iterations": 8, "tran_points": 300, "tran_cpu_s": 1.5},
             "b": {"iterations": 20, "tran_iterations": 16, "tran_points": 500, "tran_cpu_s": 2.5}}
    trim_bench.report_cost(costs)
    printed = capsys.readouterr().out
    assert "run a: 300 time points, 10 iterations, 1.5 CPU s" in printed
    assert re.search(r"(?m)^tran_points = 800$", printed)
    assert re.search(r"(?m)^tran_points_max = 500$", printed)
    assert re.search(r"(?m)^iterations = 30$", printed)


def test_the_bench_refuses_unknown_arguments(capsys):
    assert trim_bench.main(["settling", "temperature"]) == 2
    assert trim_bench.main(["settling"]) == 2


def test_the_supply_settling_run_needs_a_whole_code(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CODE", "7.5")
    monkeypatch.setenv("SIGNOFF_TEMP", "70")
    with pytest.raises(trim_bench.BenchError, match="not a code"):
        trim_bench.settling(tmp_path, HEADER, tmp_path / "cells.spice", frozenset(), "supply")
    monkeypatch.delenv("SIGNOFF_CODE")
    with pytest.raises(trim_bench.BenchError, match="SIGNOFF_CODE"):
        trim_bench.settling(tmp_path, HEADER, tmp_path / "cells.spice", frozenset(), "supply")
