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


def test_tail_lines_pick_devices_by_base_and_name_their_twins():
    found = probes.transistors(probes.read_subcircuits([CASES / "probe_hierarchy.spice"]), "top", "xwake", ["supply", "0", "in1", "in2"])
    saves, lets = probes.tail_lines(found, "in2", "xfe")
    assert saves == [".save @q.xwake.xright.xq1.qnpn13g2[ic] @q.xfe.xright.xq1.qnpn13g2[ic]",
                     ".save @q.xwake.xright.xq2.qnpn13g2[ic] @q.xfe.xright.xq2.qnpn13g2[ic]"]
    assert lets[:2] == ["let i_tail1 = @q.xwake.xright.xq1.qnpn13g2[ic]", "let f_tail1 = @q.xfe.xright.xq1.qnpn13g2[ic]"]
    with pytest.raises(probes.NetlistError, match="fewer than 2"):
        probes.tail_lines(found, "in9", "xfe")
