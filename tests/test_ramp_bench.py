import pytest

from rawmix import ramp_bench
from rawmix.trim_bench import BenchError


def state(**currents):
    return {f"i(@q.xfe.{name}.qnpn13g2[ic])": value for name, value in currents.items()} | {"v(vcc)": 2.5}


@pytest.mark.parametrize("order", [1, -1])
def test_the_largest_relative_difference_comes_first(order):
    names = ["xlo.xq2", "xbias.xqa", "xcore.x85"][::order]
    swept = state(**dict(zip(names, [13e-3, 15e-6, 1e-3][::order])))
    ramped = state(**dict(zip(names, [13.1e-3, 30e-6, 1.001e-3][::order])))
    errors = ramp_bench.current_errors(swept, ramped)
    assert [device for _, device, *_ in errors] == ["xfe.xbias.xqa", "xfe.xlo.xq2", "xfe.xcore.x85"]
    assert errors[0] == (pytest.approx(1.0), "xfe.xbias.xqa", 15e-6, 30e-6)
    assert errors[1][0] == pytest.approx(0.1 / 13)


def test_devices_off_in_both_states_are_left_out_and_one_on_only_after_the_ramp_counts():
    swept = state(xq1=1e-3, xq2=1e-9, xq3=2e-6)
    ramped = state(xq1=1e-3, xq2=2e-9, xq3=52e-6)
    errors = ramp_bench.current_errors(swept, ramped)
    assert [device for _, device, *_ in errors] == ["xfe.xq3", "xfe.xq1"]
    assert errors[0][0] == pytest.approx(5.0)


def test_a_current_missing_after_the_ramp_or_none_at_all_fails():
    with pytest.raises(BenchError, match="xq2"):
        ramp_bench.current_errors(state(xq1=1e-3, xq2=1e-3), state(xq1=1e-3))
    with pytest.raises(BenchError, match="no collector current"):
        ramp_bench.current_errors({"v(vcc)": 2.5}, {"v(vcc)": 2.5})
    with pytest.raises(BenchError, match="conducts"):
        ramp_bench.current_errors(state(xq1=1e-9), state(xq1=1e-9))


def test_node_differences_largest_first():
    swept = {"v(a)": 1.0, "v(b)": 2.0, "temp-sweep": 27.0}
    ramped = {"v(a)": 1.003, "v(b)": 1.99, "time": 8e-6}
    assert ramp_bench.node_errors(swept, ramped) == [(pytest.approx(0.01), "v(b)"), (pytest.approx(0.003), "v(a)")]
    with pytest.raises(BenchError):
        ramp_bench.node_errors(swept, {"time": 8e-6})
