import pytest

from rawmix import cost
from rawmix.measure import MeasurementError

LOG = """No. of Data Rows : 2008
Total iterations = 4100
Transient iterations = 4014
Transient timepoints = 2008
Transient analysis time = 0.25
"""


def test_counts_are_read():
    found = cost.read_cost(LOG)
    assert found == {"iterations": 4100, "tran_iterations": 4014, "tran_points": 2008, "tran_cpu_s": 0.25}


def test_the_last_rusage_counts():
    later = LOG.replace("2008\n", "4016\n").replace("4014", "8030").replace("4100", "8200").replace("0.25", "0.5")
    assert cost.read_cost(LOG + later)["tran_points"] == 4016


def test_a_missing_line_fails():
    with pytest.raises(MeasurementError, match="timepoints"):
        cost.read_cost(LOG.replace("Transient timepoints = 2008\n", ""))


def test_a_garbled_count_fails():
    with pytest.raises(MeasurementError):
        cost.read_cost(LOG.replace("= 2008", "= 20x8"))
    with pytest.raises(MeasurementError):
        cost.read_cost(LOG.replace("= 2008", "= 2008.5"))


def test_totals_add_runs_and_keep_the_longest_in_either_order():
    short, long = cost.read_cost(LOG), cost.read_cost(LOG.replace("= 2008", "= 5000"))
    for runs in ([short, long], [long, short]):
        figures = cost.totals(runs)
        assert figures["tran_points"] == 7008
        assert figures["tran_points_max"] == 5000
        assert figures["tran_cpu_s"] == pytest.approx(0.5)


def test_no_run_fails():
    with pytest.raises(MeasurementError):
        cost.totals([])


def write_run(folder, name, points, seconds=1.5, log="post.log"):
    run = folder / name
    run.mkdir(parents=True)
    (run / log).write_text(f"gain = 3\ntran_points = {points}\ntran_points_max = {points}\n"
                           f"tran_iterations = {4 * points}\ntran_cpu_s = {seconds}\n")


def test_table_lists_every_run_and_the_sum(tmp_path):
    write_run(tmp_path, "spec/conv/tt", 42000)
    write_run(tmp_path, "spec/conv/fast", 41000, log="run.log")
    write_run(tmp_path, "spec/trim/tt", 90000, log="command.log")
    (tmp_path / "spec/ifac/tt").mkdir(parents=True)
    (tmp_path / "spec/ifac/tt/run.log").write_text("flatness_db = 0.06\n")
    rows = cost.table(tmp_path)
    assert [row[0] for row in rows] == ["spec/conv/fast", "spec/conv/tt", "spec/trim/tt"]
    assert sum(row[1] for row in rows) == 173000
    assert rows[0][3] == 164000


def test_table_of_nothing_fails(tmp_path):
    with pytest.raises(MeasurementError):
        cost.table(tmp_path)


def test_incomplete_cost_figures_fail(tmp_path):
    run = tmp_path / "spec/pd/fast"
    run.mkdir(parents=True)
    (run / "post.log").write_text("tran_points = 5000\ntran_cpu_s = 3\n")
    with pytest.raises(MeasurementError, match="incomplete"):
        cost.table(tmp_path)


def test_totals_are_printed_with_the_cpu_of_the_runs(capsys):
    cost.print_totals([cost.read_cost(LOG), cost.read_cost(LOG.replace("= 2008", "= 3000"))])
    printed = capsys.readouterr().out
    assert "tran_points = 5008\n" in printed
    assert "tran_points_max = 3000\n" in printed
    assert "cpu_s = " in printed
