import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from rawmix import probes

CASES = Path(__file__).parent / "cases"


def test_walk_maps_ports_and_inner_nodes():
    found = probes.transistors(probes.read_subcircuits([CASES / "probe_hierarchy.spice"]), "top", "xfe", ["supply", "0", "in1", "in2"])
    assert found == [
        ("xfe.xleft.xq1", "supply", "in1", "xfe.mid"),
        ("xfe.xleft.xq2", "xfe.xleft.vcc_local", "in1", "xfe.mid"),
        ("xfe.xright.xq1", "supply", "in2", "xfe.mid"),
        ("xfe.xright.xq2", "xfe.xright.vcc_local", "in2", "xfe.mid"),
        ("xfe.xq9", "supply", "in1", "0"),
    ]
    assert probes.save_lines(found)[:4] == [".save v(supply)", ".save v(xfe.mid)", ".save v(xfe.xleft.vcc_local)",
                                            ".save v(xfe.xright.vcc_local)"]
    assert probes.save_lines(found)[4] == ".save @q.xfe.xleft.xq1.qnpn13g2[ic]"


def test_node_count_must_match_the_ports():
    with pytest.raises(probes.NetlistError, match="ports"):
        probes.transistors(probes.read_subcircuits([CASES / "probe_hierarchy.spice"]), "top", "xfe", ["vcc", "0"])


def test_wrong_port_count_is_refused(tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text(".subckt leaf a b\nXQ1 a b b b npn13G2\n.ends\n.subckt top a\nX1 a leaf\n.ends\n")
    with pytest.raises(probes.NetlistError, match="ports"):
        probes.transistors(probes.read_subcircuits([bad]), "top", "x", ["a"])


@pytest.mark.parametrize("text", [".subckt top a\nXQ1 a a npn13G2\n", ".ends\n", ".subckt top a\n.subckt inner b\n"])
def test_garbled_netlists_are_refused(tmp_path, text):
    bad = tmp_path / "bad.spice"
    bad.write_text(text)
    with pytest.raises(probes.NetlistError):
        probes.transistors(probes.read_subcircuits([bad]), "top", "x", ["a"])


def test_missing_top_or_file_is_refused(tmp_path):
    with pytest.raises(probes.NetlistError):
        probes.transistors(probes.read_subcircuits([CASES / "probe_hierarchy.spice"]), "absent", "x", [])
    with pytest.raises(probes.NetlistError):
        probes.read_subcircuits([tmp_path / "absent.spice"])


def run_probe_deck(tmp_path, devices):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    if not shutil.which("ngspice") or not kit.exists():
        pytest.fail("ngspice and the ihp-sg13g2 kit are needed for this test")
    shutil.copy(kit, tmp_path / ".spiceinit")
    deck = (CASES / "probe_vce.sp").read_text().replace("CONTROL", "\n".join(probes.control_lines(devices)))
    (tmp_path / "probe.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "probe.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120,
                          env=os.environ | {"PDK": "ihp-sg13g2"})
    values = dict(re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout))
    return {name: float(values[name]) for name in ("vce_max_v", "vce_min_v", "conducting_npn")}, done.stdout


@pytest.mark.parametrize("order", [1, -1])
def test_probe_skips_devices_that_are_off(tmp_path, order):
    devices = [("xqa", "c1", "b1", "0"), ("xqb", "c2", "b2", "0"), ("xqc", "c3", "b3", "0"), ("xqd", "c4", "b4", "0")][::order]
    values, log = run_probe_deck(tmp_path, devices)
    assert values["vce_max_v"] == pytest.approx(1.2, abs=1e-3)
    assert values["vce_min_v"] == pytest.approx(0.3, abs=1e-3)
    assert values["conducting_npn"] == 2
    assert "highest VCE at xqa and lowest at xqc" in log


def test_xschem_top_cell_is_read():
    found = probes.transistors(probes.read_subcircuits([CASES / "probe_xschem.spice"]), "leaf", "xdut", ["vdd", "0", "a", "b"])
    assert found == [("xdut.xq1", "b", "a", "xdut.tail")]


def test_tail_lines_take_every_device_with_its_base_on_the_node():
    found = probes.transistors(probes.read_subcircuits([CASES / "probe_hierarchy.spice"]), "top", "xfe", ["supply", "0", "in1", "in2"])
    saves, lines = probes.tail_lines(found, "in2", "tails.txt")
    assert saves == [".save @q.xfe.xright.xq1.qnpn13g2[ic]", ".save @q.xfe.xright.xq2.qnpn13g2[ic]"]
    assert lines[:2] == ["let i_tail1 = @q.xfe.xright.xq1.qnpn13g2[ic]", "let i_tail2 = @q.xfe.xright.xq2.qnpn13g2[ic]"]
    assert lines[-1] == "wrdata tails.txt i_tail1 i_tail2"
    assert len(probes.tail_lines(found, "in1", "tails.txt")[0]) == 3
    with pytest.raises(probes.NetlistError, match="in9"):
        probes.tail_lines(found, "in9", "tails.txt")


@pytest.mark.parametrize("order", [1, -1])
def test_device_lines_give_each_conducting_device_its_highest_vce_and_current(tmp_path, order):
    devices = [("xqa", "c1", "b1", "0"), ("xqb", "c2", "b2", "0"), ("xqc", "c3", "b3", "0"), ("xqd", "c4", "b4", "0")][::order]
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    shutil.copy(kit, tmp_path / ".spiceinit")
    deck = (CASES / "probe_vce.sp").read_text().replace("CONTROL", "\n".join(probes.device_lines(devices)))
    (tmp_path / "probe.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "probe.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120,
                          env=os.environ | {"PDK": "ihp-sg13g2"})
    found = {path: (vce, current) for path, vce, current in probes.read_device_lines(done.stdout)}
    assert sorted(found) == ["xqa", "xqc"]
    assert found["xqa"][0] == pytest.approx(1.2, abs=1e-3)
    assert found["xqc"][0] == pytest.approx(0.3, abs=1e-3)
    assert found["xqa"][1] > 1e-4 and found["xqc"][1] > 1e-4
    assert found["xqa"][1] != pytest.approx(found["xqc"][1], rel=0.1)


def test_device_lines_are_read_and_garbled_ones_refused():
    text = "Note: something\nnpn xfe.xlo.xq8 vce 1.61 ic 0.0012\nnpn xfe.xq1 vce 0.8 ic 5e-05\n"
    assert probes.read_device_lines(text) == [("xfe.xlo.xq8", 1.61, 0.0012), ("xfe.xq1", 0.8, 5e-05)]
    with pytest.raises(probes.NetlistError, match="not a number"):
        probes.read_device_lines("npn xfe.xq1 vce nan? ic 1e-3\n")
    with pytest.raises(probes.NetlistError, match="can't be read"):
        probes.read_device_lines(text + "npn xfe.xq2 vce 0.9\n")
    assert probes.read_device_lines("Note: nothing\n") == []


def test_device_lines_take_the_current_at_the_highest_vce(tmp_path):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    shutil.copy(kit, tmp_path / ".spiceinit")
    deck = (CASES / "probe_edge.sp").read_text().replace("CONTROL", "\n".join(probes.device_lines([("xqa", "c1", "b1", "0")])))
    (tmp_path / "probe.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "probe.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120,
                          env=os.environ | {"PDK": "ihp-sg13g2"})
    first, last = map(float, re.search(r"(?m)^first (\S+) last (\S+)$", done.stdout).groups())
    assert first > 2 * last > 2e-5
    [(path, vce, current)] = probes.read_device_lines(done.stdout)
    assert vce == pytest.approx(1.8, abs=1e-3)
    assert current == pytest.approx(last, rel=1e-3)
