import numpy as np

from rawmix import pd_window


def write_run(path, stop=25e-9, final=0.164, start=0.213):
    time = np.linspace(0, stop, int(stop / 2e-12) + 1)
    drawn = final + (start - final) * np.exp(-time / 6e-9)
    path.write_text("time drawn_ua\n" + "".join(f"{t:.6e} {value:.6e}\n" for t, value in zip(time, drawn)))


def figures(printed):
    return {name: float(value) for name, value in (line.split(" = ") for line in printed.splitlines() if " = " in line)}


def test_window_of_a_falling_current(tmp_path, capsys):
    write_run(tmp_path / "pd_on.txt")
    assert pd_window.main([str(tmp_path / "pd_on.txt")]) == 0
    printed = capsys.readouterr().out
    found = figures(printed)
    # mean over 20 to 25 ns: 0.164 + 0.049 * 6 / 5 * (exp(-20 / 6) - exp(-25 / 6)) = 0.165186
    assert "0.1652 uA over 20 to 25 ns" in printed
    # 0.185125 uA from 4.8 to 5.3 ns, and 0.185946 from 4.7 to 5.2 ns
    assert found["window_to_ns"] == 5.3
    assert abs(found["window_from_ns"] - 4.8) < 1e-9
    assert "0.1851 uA in the window" in printed


def test_the_window_holds_at_every_corner_given(tmp_path, capsys):
    write_run(tmp_path / "fast.txt")
    write_run(tmp_path / "slow.txt", final=0.02, start=-0.06)
    assert pd_window.main([str(tmp_path / "fast.txt"), str(tmp_path / "slow.txt")]) == 0
    found = figures(capsys.readouterr().out)
    # the slow run's reference is 0.018064, and 0.02 - 0.08 * 12 * (exp(-a / 6) - exp(-b / 6)) first reads within
    # 0.02 of it from 7.6 to 8.1 ns (-0.00163), but above zero only from 8.1 to 8.6 ns (0.0001), far later than the
    # fast run's 5.3 ns
    assert found["window_to_ns"] == 8.6
    assert abs(found["window_from_ns"] - 8.1) < 1e-9


def test_a_run_that_ends_short_or_a_garbled_file_fails(tmp_path):
    write_run(tmp_path / "short.txt", stop=15e-9)
    assert pd_window.main([str(tmp_path / "short.txt")]) == 1
    (tmp_path / "garbled.txt").write_text("time drawn_ua\n0 0.2\n1e-9 x\n")
    assert pd_window.main([str(tmp_path / "garbled.txt")]) == 1
    (tmp_path / "other.txt").write_text("time ivcc\n0 0.2\n1e-9 0.2\n2e-9 0.2\n")
    assert pd_window.main([str(tmp_path / "other.txt")]) == 1
    assert pd_window.main([str(tmp_path / "missing.txt")]) == 1
    assert pd_window.main([]) == 2
    write_run(tmp_path / "fine.txt")
    assert pd_window.main([str(tmp_path / "fine.txt"), str(tmp_path / "missing.txt")]) == 1
