import cmath
import math

import numpy as np
import pytest

from rawmix import codes, measure, post
from rawmix.measure import MeasurementError
from test_measure import uneven_time
from test_post import write_columns

UNIT = 0.05 * cmath.exp(0.3j)


def binary(base=0j, unit=UNIT):
    """Code 0 and the single slices of an ideal binary mixer: each slice adds its weight in units to code 0."""
    return {0: base, **{one: base + one * unit for one in codes.SLICES}}


def gains_above_code_zero(measured):
    return codes.gains_db({code: value for code, value in codes.build(measured).items() if code})


def test_built_codes_are_code_zero_plus_each_slice():
    measured = {0: 0.01 + 0.002j, 1: 0.03 - 0.01j, 2: -0.02 + 0.05j, 4: 0.11 + 0.0j, 8: 0.2 + 0.3j}
    built = codes.build(measured)
    assert sorted(built) == list(range(16))
    for one in (0, *codes.SLICES):
        assert built[one] == pytest.approx(measured[one])
    assert built[5] == pytest.approx(measured[1] + measured[4] - measured[0])
    assert built[15] == pytest.approx(sum(measured[one] for one in codes.SLICES) - 3 * measured[0])


def test_binary_slices_give_gain_in_proportion_to_the_code():
    gains = gains_above_code_zero(binary())
    assert gains[2] - gains[1] == pytest.approx(20 * math.log10(2))
    assert gains[15] - gains[3] == pytest.approx(20 * math.log10(5))
    assert measure.smallest_step({code: gains[code] for code in range(1, 16)}) == pytest.approx(20 * math.log10(15 / 14))


def test_a_slice_of_twice_its_weight_shows():
    measured = binary()
    measured[4] = 8 * UNIT
    gains = gains_above_code_zero(measured)
    assert gains[4] - gains[2] == pytest.approx(20 * math.log10(4))
    assert gains[7] - gains[3] == pytest.approx(20 * math.log10(11 / 3))


def test_a_slice_of_the_wrong_sign_cancels():
    measured = binary()
    measured[2] = -2 * UNIT
    built = codes.build(measured)
    assert abs(built[3]) == pytest.approx(abs(UNIT))
    gains = gains_above_code_zero(measured)
    assert gains[3] - gains[2] == pytest.approx(-20 * math.log10(2))
    assert measure.smallest_step(gains) < 0


def test_code_zero_is_taken_out_of_every_slice():
    base = 0.02 * cmath.exp(-1j)
    gains = codes.gains_db(codes.build(binary(base)))
    assert gains[15] == pytest.approx(20 * math.log10(abs(base + 15 * UNIT)))
    assert gains[15] != pytest.approx(20 * math.log10(abs(4 * base + 15 * UNIT)), abs=0.01)


@pytest.mark.parametrize("missing", [0, 1, 2, 4, 8])
def test_a_missing_slice_fails(missing):
    measured = binary()
    del measured[missing]
    with pytest.raises(MeasurementError, match=f"code {missing} was not measured"):
        codes.build(measured)


@pytest.mark.parametrize("garbled", [float("nan"), complex(1, float("inf")), "0.1", None])
def test_a_garbled_gain_fails(garbled):
    measured = binary()
    measured[4] = garbled
    with pytest.raises(MeasurementError, match="code 4"):
        codes.build(measured)


def test_a_zero_gain_fails():
    with pytest.raises(MeasurementError, match="code 3"):
        codes.gains_db({3: 0j})


def test_superposition_needs_the_measured_full_code():
    with pytest.raises(MeasurementError, match="15"):
        codes.superposition(binary(0.001))
    measured = binary(0.001)
    measured[15] = (0.001 + 15 * UNIT) * 10 ** (0.1 / 20)
    _, built, found = codes.superposition(measured)
    assert found - built == pytest.approx(0.1)


def held_run(gains, phases, lead=7.6e-9, slot=4.6e-9, level=0.01):
    """A codes run through the codes of gains in order, each with its own complex gain, as the deck writes it."""
    order = list(gains)
    stop = lead + slot * (len(order) - 1)
    time = uneven_time(stop, 0.4e-12)
    rf_open = 6.3e-3
    index = np.clip(np.floor((time - lead) / slot).astype(int) + 1, 0, len(order) - 1)
    code = np.array(order)[index]
    ratio = np.array([gains[one] * cmath.exp(1j * phases[one]) for one in order])[index]
    columns = {
        "time": time,
        "vif": level + rf_open / 2 * np.abs(ratio) * np.cos(2 * math.pi * measure.F_IF * time + np.angle(ratio)),
        "vsrc": rf_open * np.sin(2 * math.pi * measure.F_RF * time),
        "supply": np.full_like(time, 2.5),
    }
    for bit in range(4):
        columns[f"code{bit}"] = np.where(code >> bit & 1, 2.5, 0.0)
    return columns


SEQUENCE = (0, 1, 2, 4, 8, 15)


def slices_with_phases(full_error_db=0.0):
    """Code 0 small, each slice at its own phase, and code 15 at their sum times full_error_db."""
    phases = {0: 2.0, 1: 0.3, 2: 0.25, 4: 0.35, 8: 0.3}
    values = {0: 0.004 * cmath.exp(2j)}
    for one in codes.SLICES:
        values[one] = values[0] + one * 0.3 * cmath.exp(1j * phases[one])
    values[15] = codes.build(values)[15] * 10 ** (full_error_db / 20)
    return {code: abs(value) for code, value in values.items()}, {code: cmath.phase(value) for code, value in values.items()}


RUSAGE = "Total iterations = {0}\nTransient iterations = {1}\nTransient timepoints = {2}\nTransient analysis time = 2.5\n"


def write_held_runs(folder, gains, phases):
    """One file a code, as the deck writes them after each reset, and a log with one rusage a run."""
    for code in gains:
        write_columns(folder / f"codes_{code}.txt", held_run({code: gains[code]}, phases, lead=6.1e-9))
    (folder / "run.log").write_text("".join(RUSAGE.format(4000 + code, 3000 + code, 1000 + code) for code in gains))


def test_post_builds_every_code_and_checks_the_full_code(tmp_path):
    gains, phases = slices_with_phases()
    write_held_runs(tmp_path, gains, phases)
    figures = post.codes(tmp_path)
    expected = codes.gains_db(codes.build({code: gains[code] * cmath.exp(1j * phases[code]) for code in gains}))
    for code in range(16):
        assert figures[f"gain_code{code:02d}_db"] == pytest.approx(expected[code], abs=0.02)
    assert figures["superposition_error_db"] < 0.02
    assert figures["min_step_db"] == pytest.approx(measure.smallest_step(expected), abs=0.02)

    gains, phases = slices_with_phases(full_error_db=-0.3)
    write_held_runs(tmp_path, gains, phases)
    figures = post.codes(tmp_path)
    assert figures["superposition_error_db"] == pytest.approx(0.3, abs=0.02)
    assert figures["gain_code15_measured_db"] < figures["gain_code15_built_db"]


def test_post_adds_the_cost_of_every_held_run(tmp_path):
    gains, phases = slices_with_phases()
    write_held_runs(tmp_path, gains, phases)
    figures = post.codes(tmp_path)
    assert figures["tran_points"] == 6000 + sum(gains)
    assert figures["tran_points_max"] == 1015
    assert figures["tran_cpu_s"] == pytest.approx(15.0)
    log = (tmp_path / "run.log").read_text()
    (tmp_path / "run.log").write_text(log.replace("Transient timepoints = 1015\n", ""))
    with pytest.raises(MeasurementError, match="incomplete"):
        post.codes(tmp_path)


def test_post_fails_without_a_slice(tmp_path):
    gains, phases = slices_with_phases()
    del gains[4]
    write_held_runs(tmp_path, gains, phases)
    with pytest.raises(MeasurementError, match="code 4"):
        post.codes(tmp_path)


def test_runs_of_held_codes_add_up_as_one_stepped_run(tmp_path):
    gains, phases = slices_with_phases()
    for code in SEQUENCE:
        (tmp_path / f"s{code}").mkdir()
        write_columns(tmp_path / f"s{code}" / "codes.txt", held_run({code: gains[code]}, phases, lead=7.6e-9))
    (tmp_path / "stepped").mkdir()
    write_columns(tmp_path / "stepped" / "codes.txt", held_run(gains, phases))
    assert set(codes.measured_codes(tmp_path / "s0")) == {0}
    separate = {code: codes.measured_codes(tmp_path / f"s{code}")[code] for code in SEQUENCE}
    together = codes.measured_codes(tmp_path / "stepped")
    rows = codes.compare_steps(separate, together)
    assert len(rows) == 15
    assert max(abs(row[3]) for row in rows) < 0.01
    with pytest.raises(MeasurementError, match="read in both"):
        codes.measured_codes(tmp_path)


def test_compare_codes_needs_all_sixteen():
    with pytest.raises(MeasurementError, match=r"not measured: \[3"):
        codes.compare_codes(binary(0.001), binary(0.001))
    measured = codes.build(binary(0.001))
    rows = codes.compare_codes(measured, binary(0.001))
    assert max(abs(row[3]) for row in rows) < 1e-9


@pytest.mark.parametrize("shift", [(0.08, 0.02), (0.02, 0.08)])
def test_report_judges_the_largest_difference_in_either_order(shift, capsys):
    rows = [(3, 1.0, 1.0 + shift[0], shift[0]), (9, 2.0, 2.0 - shift[1], -shift[1])]
    assert not codes.report(rows, ("code", "a", "b", "difference"), 0.05)
    worst = 3 if shift[0] > shift[1] else 9
    assert f"at code {worst}, over" in capsys.readouterr().out
    assert codes.report([(3, 1.0, 1.01, 0.01), (9, 2.0, 1.97, -0.03)], ("code", "a", "b", "difference"), 0.05)


def test_command_fails_on_a_folder_without_runs(tmp_path, capsys):
    assert codes.main(["steps", str(tmp_path), str(tmp_path)]) == 1
    assert "holds no codes*.txt" in capsys.readouterr().err


def test_a_run_held_at_code_zero_needs_its_supply():
    columns = held_run({0: 0.01}, {0: 0.5})
    assert list(measure.phasors_by_code(columns)) == [0]
    del columns["supply"]
    with pytest.raises(MeasurementError, match="no code pin"):
        measure.phasors_by_code(columns)


def test_a_code_held_twice_in_one_run_fails():
    columns = held_run({0: 0.01, 1: 0.02}, {0: 0.5, 1: 0.5})
    repeated = held_run({0: 0.01, 1: 0.02, 2: 0.03}, {0: 0.5, 1: 0.5, 2: 0.5})
    for bit in range(4):
        repeated[f"code{bit}"] = np.where(repeated["time"] > 12.2e-9, columns[f"code{bit}"][0], repeated[f"code{bit}"])
    with pytest.raises(MeasurementError, match="held twice"):
        measure.phasors_by_code(repeated)


def test_settling_follows_a_gain_that_moves_after_the_step():
    columns = held_run({1: 0.5, 2: 1.0}, {1: 0.3, 2: 0.3}, lead=12e-9, slot=12e-9)
    later = columns["time"] > 12e-9 + 6e-9
    columns["vif"] = np.where(later, 0.01 + 2 * (columns["vif"] - 0.01), columns["vif"])
    rows = codes.settling_rows(columns)
    first = [row for row in rows if row[0] == 2][0]
    last = [row for row in rows if row[0] == 2][-1]
    assert first[2] == pytest.approx(20 * math.log10(1.0), abs=0.05)
    assert last[2] == pytest.approx(20 * math.log10(2.0), abs=0.05)
    assert [row for row in rows if row[0] == 1][-1][2] == pytest.approx(20 * math.log10(0.5), abs=0.05)
