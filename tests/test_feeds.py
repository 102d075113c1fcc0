import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("feeds", ROOT / "layout" / "feeds.py")
feeds = importlib.util.module_from_spec(spec)
spec.loader.exec_module(feeds)


def row(text, net):
    return next(line for line in text.splitlines() if line.startswith(f"| {net} |")).split("|")[1:-1]


def test_capacitance_sums_each_pair_in_either_order(capsys):
    feeds.capacitance(Path(__file__).parent / "cases" / "feeds_extracted.spice")
    text = capsys.readouterr().out
    lop, lon = row(text, "lop"), row(text, "lon")
    assert float(lop[1]) == pytest.approx(16)
    assert float(lop[2]) == pytest.approx(5.5)
    assert float(lop[4]) == pytest.approx(10)
    assert float(lop[9]) == pytest.approx(0.5)
    assert float(lon[1]) == pytest.approx(12)
    assert float(lon[3]) == pytest.approx(10)


def test_capacitance_refuses_a_garbled_value(tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text("Cw1 lop lon tenf\n")
    with pytest.raises(Exception):
        feeds.capacitance(bad)


def test_resistance_of_lines_and_via_arrays():
    sheet = {"TopMetal2": 0.011, "Via3": 9.0, "TopVia1": 2.2, "Metal5": 0.088, "Via4": 9.0}
    assert feeds.resistance("trunk", (80.0, 3.0, 80.0 / 3.0), sheet) == pytest.approx(0.011 * 80 / 3)
    assert feeds.resistance("leaf", (0.0, None, 4), sheet) == pytest.approx(2.25)
    assert feeds.resistance("junction", (6.0, 6.0, (2, 4)), sheet) == pytest.approx(1.1 + 0.088 + 2.25)


def test_kit_sheet_resistance_of_the_top_metals():
    typical, high = feeds.kit_resistance("(),(lvs)"), feeds.kit_resistance("(hrhc),(hrlc)")
    assert 0.005 < typical["TopMetal2"] < typical["TopMetal1"] < typical["Metal4"] < 0.2
    assert high["TopMetal2"] > typical["TopMetal2"]
