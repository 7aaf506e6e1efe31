import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from layout.schematic import SchematicError, read_subcircuit

BLOCK = """* test block
.subckt block A B VDD VSS
* switch
xm_sw a B VSS VSS sky130_fd_pr__nfet_01v8 w=22 l=0.15 nf=4 ad=3.19 as=4.79 pd=23.2 ps=34.8
xm_up a A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2
+ l=0.35
xr_bias a b VSS sky130_fd_pr__res_high_po w=0.35 l=54
xr_d12a A b VSS sky130_fd_pr__res_high_po w=1.41 l=3.25
xr_d12b b B VSS sky130_fd_pr__res_high_po w=1.41 l=3.25
xc_ua A a sky130_fd_pr__cap_mim_m3_1 w=7.08 l=7.08
xc_ub A a sky130_fd_pr__cap_mim_m3_1 w=7.08 l=7.08
xc_uc A a sky130_fd_pr__cap_mim_m3_1 w=7.08 l=7.08
xc_t A VSS sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6
.ends block
"""


def write(folder, body):
    path = folder / "block.spice"
    path.write_text(body)
    return path


def test_known_lines(tmp_path):
    devices = read_subcircuit(write(tmp_path, BLOCK))
    assert list(devices) == ["sw", "up", "r_bias", "r_d12a", "r_d12b", "c_u", "c_t"]

    switch = devices["sw"]
    assert (switch.kind, switch.w, switch.l, switch.fingers, switch.units) == ("nfet", 22.0, 0.15, 4, 1)
    assert switch.nets == ("a", "B", "VSS", "VSS")

    assert (devices["up"].kind, devices["up"].l, devices["up"].fingers) == ("pfet_lvt", 0.35, 1)
    assert devices["r_bias"].nets == ("a", "b", "VSS")
    assert devices["c_t"].units == 1


def test_repeated_instances(tmp_path):
    devices = read_subcircuit(write(tmp_path, BLOCK))
    unit = devices["c_u"]
    assert unit.units == 3
    assert unit.instances == ("xc_ua", "xc_ub", "xc_uc")
    assert (unit.w, unit.l, unit.nets) == (7.08, 7.08, ("A", "a"))

    # a series chain shares a stem but not its nets, so it stays two resistors
    assert devices["r_d12a"].units == devices["r_d12b"].units == 1


@pytest.mark.parametrize("line, message", [
    ("xm_bad a B VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=O.15", "not a number"),
    ("xm_bad a B VSS VSS sky130_fd_pr__nfet_01v8 w=2", "has no l"),
    ("xm_bad a B VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15", "4 terminals"),
    ("xm_bad a B VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2.5", "nf=2.5"),
    ("xm_bad a B VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 mult=2", "unexpected parameter"),
    ("xq_bad a B VSS sky130_fd_pr__npn_05v5 area=1", "unknown model"),
    ("r_bad a b 10k", "only kit devices"),
    (".param w=2", "cannot be drawn"),
])
def test_bad_line_fails(tmp_path, line, message):
    body = BLOCK.replace(".ends block", f"{line}\n.ends block")
    with pytest.raises(SchematicError, match=message):
        read_subcircuit(write(tmp_path, body))


def test_units_and_device_of_one_name_fail(tmp_path):
    body = BLOCK.replace(".ends block", "xc_u A a sky130_fd_pr__cap_mim_m3_1 w=2 l=2\n.ends block")
    with pytest.raises(SchematicError, match="c_u"):
        read_subcircuit(write(tmp_path, body))


def test_missing_subcircuit_fails(tmp_path):
    with pytest.raises(SchematicError, match="no complete subcircuit"):
        read_subcircuit(write(tmp_path, BLOCK.replace(".ends block", "")))
    with pytest.raises(SchematicError, match="other"):
        read_subcircuit(write(tmp_path, BLOCK), "other")


def test_project_schematics():
    core = read_subcircuit(ROOT / "circuits" / "colpitts_core.spice")
    assert core["c2_p"].units == 2 and core["c2_p"].instances == ("xc2_pa", "xc2_pb")
    assert (core["p"].w, core["p"].fingers) == (60.0, 12)
    bank = read_subcircuit(ROOT / "circuits" / "cap_bank.spice")
    assert [bank[f"c_u{bit}p"].units for bit in range(3)] == [1, 2, 4]
