import re

import pytest

from rawmix import start
from rawmix.measure import MeasurementError, read_raw_last

# A three-point temperature sweep in ngspice's ASCII raw format, typed in for the reader's tests
SWEEP = """Title: * temperature sweep of a test deck
Date: Sun Dec 20 18:29:41  2026
Command: ngspice-45
Plotname: DC transfer characteristic
Flags: real
No. Variables: 5
No. Points: 3
Variables:
	0	temp-sweep	temp-sweep
	1	v(vcc)	voltage
	2	v(xfe.vtail)	voltage
	3	v(n.xfe.xbias.xma.nsg13_hv_pmos#bi)	voltage
	4	i(vsup)	current
Values:
 0	2.700000000000000e+01
	2.375000000000000e+00
	1.031063722844742e+00
	2.375000000000000e+00
	-4.100000000000000e-02
 1	4.850000000000000e+01
	2.375000000000000e+00
	1.025000000000000e+00
	2.375000000000000e+00
	-4.200000000000000e-02
 2	7.000000000000000e+01
	2.375000000000000e+00
	1.022409183673132e+00
	2.375000000000000e+00
	-4.300000000000000e-02
"""

DECK = """* run at tt, 2.375 V, 70 C
.lib /kit/cornerHBT.lib hbt_typ
.temp 70
.param vdd=2.375
.include cells.spice
Vsup vcc 0 {vdd}
.nodeset v(xfe.xbias.core_a)=0.89
.save v(ifp) v(ifn)
* start from a sweep
.control
shell env PYTHONPATH=/repo python3 -m rawmix.start $inputdir
source restart.sp
quit
.endc

.control
tran 0.4p 17n
print v(ifp)
.endc

.end
"""


@pytest.fixture
def sweep(tmp_path):
    path = tmp_path / "sweep.raw"
    path.write_text(SWEEP)
    return path


def test_the_last_point_of_a_raw_file_is_read(sweep):
    values = read_raw_last(sweep)
    assert values["temp-sweep"] == 70.0
    assert values["v(xfe.vtail)"] == pytest.approx(1.022409183673132)
    assert values["i(vsup)"] == pytest.approx(-0.043)


def test_a_garbled_raw_file_is_refused(tmp_path):
    text = SWEEP
    cases = {
        "short": text.rsplit("\n", 3)[0],
        "count": text.replace("No. Variables: 5", "No. Variables: 6"),
        "complex": text.replace("Flags: real", "Flags: complex"),
        "word": text.replace("-4.300000000000000e-02", "-4.3OOe-02"),
        "nan": text.replace("1.022409183673132e+00", "nan"),
    }
    for name, garbled in cases.items():
        path = tmp_path / f"{name}.raw"
        path.write_text(garbled)
        with pytest.raises(MeasurementError):
            read_raw_last(path)
    with pytest.raises(MeasurementError):
        read_raw_last(tmp_path / "missing.raw")


def test_the_sweep_steps_temperature_from_0_c_with_every_node_saved():
    text = start.sweep_text(DECK, 70.0)
    assert re.findall(r"(?m)^\.temp .*", text) == [".temp 0"]
    assert "dc temp 0 70 0.5" in text
    assert "write start_sweep.raw" in text
    assert "tran " not in text and "rawmix.start" not in text
    assert text.count(".control") == 1
    assert not re.search(r"(?mi)^\.save\b", text)
    assert ".nodeset v(xfe.xbias.core_a)=0.89" in text
    assert text.rstrip().endswith(".end")


def test_cold_and_room_temperature_sweeps():
    cold = start.sweep_text(DECK.replace(".temp 70", ".temp 0"), 0.0)
    assert "dc temp 0 0 1" in cold and re.findall(r"(?m)^\.temp .*", cold) == [".temp 0"]
    assert "dc temp 0 27 0.5" in start.sweep_text(DECK.replace(".temp 70", ".temp 27"), 27.0)


def test_a_deck_without_one_temperature_is_refused():
    with pytest.raises(start.StartError):
        start.sweep_text(DECK.replace(".temp 70\n", ""), 70.0)
    with pytest.raises(start.StartError):
        start.sweep_text(DECK.replace(".temp 70\n", ".temp 70\n.temp 0\n"), 70.0)


def test_the_start_holds_every_circuit_node_of_the_last_point(sweep):
    lines = start.start_lines(read_raw_last(sweep), 70.0)
    assert lines[0].startswith("*")
    assert lines[1:] == [".nodeset v(vcc)=2.375", ".nodeset v(xfe.vtail)=1.02240918"]


def test_a_sweep_short_of_the_temperature_or_without_nodes_fails(sweep):
    values = read_raw_last(sweep)
    with pytest.raises(start.StartError):
        start.start_lines(values, 0.0)
    with pytest.raises(start.StartError):
        start.start_lines({"temp-sweep": 70.0, "i(vsup)": 0.01}, 70.0)


def test_the_restart_keeps_the_analysis_with_the_sweep_nodesets():
    text = start.restart_text(DECK, [".nodeset v(vcc)=2.375"])
    assert "rawmix.start" not in text
    assert text.count(".control") == 1 and "tran 0.4p 17n" in text
    assert re.findall(r"(?m)^\.nodeset .*", text) == [".nodeset v(vcc)=2.375"]
    assert re.findall(r"(?m)^\.temp .*", text) == [".temp 70"]
    assert text.rstrip().endswith(".end")


def test_a_deck_whose_first_block_does_not_call_the_start_is_refused():
    swapped = DECK.replace("shell env PYTHONPATH=/repo python3 -m rawmix.start $inputdir\n", "op\n")
    with pytest.raises(start.StartError):
        start.restart_text(swapped, [".nodeset v(vcc)=2.375"])


def test_exactly_one_deck_of_the_folder_calls_the_start(tmp_path):
    (tmp_path / "run.sp").write_text(DECK)
    (tmp_path / "other.sp").write_text(DECK.replace("python3 -m rawmix.start", "echo"))
    assert start.find_deck(tmp_path) == tmp_path / "run.sp"
    (tmp_path / "copy.sp").write_text(DECK)
    with pytest.raises(start.StartError):
        start.find_deck(tmp_path)
    with pytest.raises(start.StartError):
        start.find_deck(tmp_path / "empty")


def test_the_sweep_can_save_device_currents_beside_every_node():
    text = start.sweep_text(DECK, 70.0, ["@q.xfe.xq1.qnpn13g2[ic]"])
    assert re.findall(r"(?m)^\.save .*", text) == [".save all", ".save @q.xfe.xq1.qnpn13g2[ic]"]
    assert text.index(".save all") < text.index("dc temp 0 70 0.5")


def test_a_failure_names_the_lines_that_say_why():
    log = ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\n"
           "Warning: True gmin stepping failed\nWarning: Dynamic gmin stepping failed\n"
           "doAnalyses: iteration limit reached\nrun simulation(s) aborted\n")
    assert start.failure_reason(log) == ("Warning: Dynamic gmin stepping failed; Warning: True gmin stepping failed; "
                                         "doAnalyses: iteration limit reached; run simulation(s) aborted")
    assert start.failure_reason("Note: nothing\n") == "no reason printed"
