import math

import pytest

from rawmix import trim


def gains_for(units_gain, offset=0.0):
    """Full-code and code-8 gains in dB of a chain whose voltage gain is units_gain * n + offset."""
    return 20 * math.log10(15 * units_gain + offset), 20 * math.log10(8 * units_gain + offset)


def test_proportional_gain_lands_on_the_nearest_code():
    # 14.5 dB at code 15 is 0.354 a unit, so 10 dB needs 8.93 units
    full, code8 = gains_for(10 ** (14.5 / 20) / 15)
    assert trim.choose_code(full, code8) == 9


def test_offset_is_taken_from_the_two_points():
    # 0.3 a unit plus 0.8 of feedthrough: 10 dB sits at 7.87 units
    full, code8 = gains_for(0.3, 0.8)
    assert trim.choose_code(full, code8) == 8
    slope, offset = trim.fit(full, code8)
    assert slope == pytest.approx(0.3)
    assert offset == pytest.approx(0.8)


def test_power_and_voltage_gain_are_not_confused():
    # A fit of power in place of voltage would pick code 5 here
    full, code8 = gains_for(10 ** (14.5 / 20) / 15)
    assert trim.choose_code(full, code8) not in (4, 5, 6)


def test_other_targets():
    full, code8 = gains_for(0.4)
    assert trim.choose_code(full, code8, target_db=20 * math.log10(0.4 * 12)) == 12
    assert trim.choose_code(full, code8, target_db=20 * math.log10(0.4 * 3)) == 3


def test_swapped_gains_are_refused():
    full, code8 = gains_for(0.4)
    with pytest.raises(trim.TrimError, match="not below"):
        trim.choose_code(code8, full)


def test_equal_gains_are_refused():
    with pytest.raises(trim.TrimError, match="not below"):
        trim.choose_code(12.0, 12.0)


def test_target_above_full_code_is_refused():
    full, code8 = gains_for(0.15)
    with pytest.raises(trim.TrimError, match="reachable"):
        trim.choose_code(full, code8)


def test_target_below_one_unit_is_refused():
    full, code8 = gains_for(3.5)
    with pytest.raises(trim.TrimError, match="reachable"):
        trim.choose_code(full, code8)


@pytest.mark.parametrize("value", ["", "twelve", "nan", "inf", None, "12 dB"])
def test_garbled_numbers_are_refused(value):
    with pytest.raises(trim.TrimError):
        trim.choose_code(value, 9.0)
    with pytest.raises(trim.TrimError):
        trim.choose_code(14.0, value)


def test_command_prints_the_code(capsys):
    full, code8 = gains_for(10 ** (14.5 / 20) / 15)
    assert trim.main(["--full", f"{full}", "--code8", f"{code8}"]) == 0
    assert "code = 9" in capsys.readouterr().out


@pytest.mark.parametrize("full, code8", [("14", "15"), ("5", "1"), ("abc", "9"), ("14", "")])
def test_command_refuses_with_a_message(full, code8, capsys):
    assert trim.main(["--full", full, "--code8", code8]) == 2
    assert capsys.readouterr().err.startswith("trim: ")
