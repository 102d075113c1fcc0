import numpy as np
import pytest

from rawmix import wake_bench
from rawmix.trim_bench import BenchError


def write_columns(path, columns):
    names = list(columns)
    rows = np.stack([columns[name] for name in names], axis=1)
    path.write_text(" " + " ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n")


def run_folder(tmp_path, vtail=1.031):
    time = np.linspace(0, 1e-7, 101)
    write_columns(tmp_path / "wake.txt", {"time": time, "pd": np.zeros_like(time), "ifp": np.full_like(time, 1.24),
                                          "ifn": np.full_like(time, 1.24), "vtail": np.full_like(time, vtail),
                                          "i_core": np.linspace(1.4e-5, 1.5e-5, 101)})
    write_columns(tmp_path / "wake_tails.txt", {"time": time, "i_tail1": np.full_like(time, 1e-3)})
    return {"v(ifp)": 1.24, "v(ifn)": 1.24, "v(xfe.vtail)": 1.031}


def test_a_run_is_read_with_its_tails_and_its_forced_values(tmp_path):
    swept = run_folder(tmp_path)
    columns = wake_bench.read_run(tmp_path, swept)
    assert wake_bench.reference(columns) == {"i_core": pytest.approx(1.5e-5), "i_tail1": pytest.approx(1e-3)}


def test_a_run_that_starts_away_from_the_sweep_is_refused(tmp_path):
    swept = run_folder(tmp_path, vtail=1.04)
    with pytest.raises(BenchError, match="vtail"):
        wake_bench.read_run(tmp_path, swept)
    run_folder(tmp_path)
    with pytest.raises(BenchError, match="ifn"):
        wake_bench.read_run(tmp_path, {"v(ifp)": 1.24, "v(xfe.vtail)": 1.031})


def test_a_missing_tail_file_is_refused(tmp_path):
    swept = run_folder(tmp_path)
    (tmp_path / "wake_tails.txt").unlink()
    with pytest.raises(BenchError, match="can't read"):
        wake_bench.read_run(tmp_path, swept)


def test_the_forced_values_stand_beside_the_released_currents():
    time = np.linspace(0, 1e-6, 11)
    columns = wake_bench.released_columns({"time": time, "i_core": time * 0, "pd": time}, {"i_core": 2e-5})
    assert np.all(columns["f_core"] == 2e-5) and columns["f_core"].shape == time.shape
    with pytest.raises(BenchError, match="i_core"):
        wake_bench.released_columns({"time": time, "i_core": time}, {"i_other": 1e-5})


@pytest.mark.parametrize("order", [1, -1])
def test_every_device_above_the_limit_is_listed_highest_first(order):
    lines = ["npn xfe.xlo.xq8 vce 2.45 ic 0.0012", "npn xfe.xlna.xqcas vce 1.52 ic 0.004",
             "npn xfe.xq1 vce 1.49 ic 5e-05", "npn xfe.xlo.xq2 vce 1.7 ic 0.013"][::order]
    highest, over = wake_bench.edge_figures("\n".join(["Note: run", *lines, "Total iterations = 10"]))
    assert highest == ("xfe.xlo.xq8", 2.45, 0.0012)
    assert [path for path, *_ in over] == ["xfe.xlo.xq8", "xfe.xlo.xq2", "xfe.xlna.xqcas"]
    assert over[2] == ("xfe.xlna.xqcas", 1.52, 0.004)


def test_a_run_where_nothing_conducts_gives_no_vce_and_a_garbled_line_fails():
    assert wake_bench.edge_figures("Note: run\nTotal iterations = 10\n") == (None, [])
    with pytest.raises(BenchError, match="can't be read"):
        wake_bench.edge_figures("npn xfe.xq1 vce 1.6\n")
