import os
import subprocess
from pathlib import Path

import pytest

from scripts import load as load_script

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "merge_fingers_core.spice"
PDK = Path(os.environ.get("PDK_ROOT", "")) / "sky130A"


def load():
    return load_script("layout/merge_fingers.py")


def mosfets(lines, module):
    return [line for line in lines if module.is_mosfet(line)]


def test_fingers_between_the_same_nets_become_one_device():
    module = load()
    merged = mosfets(module.merge(CASE.read_text().splitlines()), module)
    assert len(merged) == 3
    first = merged[0].split()
    assert first[:6] == ["X0", "D", "G", "S", "B", "sky130_fd_pr__pfet_01v8"]
    assert "m=4" in first and "mult=4" in first


def test_swapped_fingers_keep_the_junction_sums():
    module = load()
    merged = module.merge(CASE.read_text().splitlines())
    params = dict(field.split("=") for field in mosfets(merged, module)[0].split()[6:])
    # drain side: 0.29 + 0.145 + 0.145 + 0.145 over four, source side 0.145 + 0.145 + 0.145 + 0.29
    assert float(params["ad"]) == pytest.approx(0.725 / 4)
    assert float(params["as"]) == pytest.approx(0.725 / 4)
    assert float(params["pd"]) == pytest.approx(6.45 / 4)


def test_other_lines_pass_unchanged():
    module = load()
    merged = module.merge(CASE.read_text().splitlines())
    assert "X6 OUT S B sky130_fd_pr__res_high_po_0p35 l=3.5" in merged
    assert "Cw0 D S 1.5f" in merged


def test_continuation_and_multiplied_devices_are_refused():
    module = load()
    with pytest.raises(ValueError):
        module.merge(["X0 D G S B sky130_fd_pr__nfet_01v8 w=1 l=0.15", "+ ad=1", ".ends"])
    with pytest.raises(ValueError):
        module.merge(["X0 D G S B sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2", ".ends"])


def operating_current(folder, netlist):
    deck = folder / f"{netlist.stem}.sp"
    corner = PDK / "libs.tech" / "combined"
    deck.write_text("\n".join([
        "* merge check",
        ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1",
        *(f".include {corner}/continuous/{name}.spice" for name in
          ("parameters_fet_tt", "parameters_res_nom", "parameters_cap_nom", "models_global", "models_fet",
           "models_resistors", "models_capacitors")),
        f".include {corner}/corners/tt.spice",
        f".include {corner}/rescap/res_typical__cap_typical.spice",
        f".include {netlist}",
        "xcore d g 0 0 out core",
        "vd d 0 -1.0",
        "vg g 0 -0.9",
        "vo out 0 -0.6",
        ".control",
        "set num_threads=1",
        "op",
        "print i(vd) i(vo)",
        ".endc",
        ".end",
    ]) + "\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=folder, timeout=300)
    values = {}
    for line in done.stdout.splitlines():
        name, sep, text = line.partition("=")
        if sep and name.strip() in ("i(vd)", "i(vo)"):
            values[name.strip()] = float(text)
    assert len(values) == 2, done.stdout + done.stderr
    return values


def test_merged_netlist_draws_the_same_currents(tmp_path):
    module = load()
    merged = tmp_path / "merged.spice"
    merged.write_text("\n".join(module.merge(CASE.read_text().splitlines())) + "\n")
    fingers = operating_current(tmp_path, CASE)
    copies = operating_current(tmp_path, merged)
    for name, current in fingers.items():
        assert copies[name] == pytest.approx(current, rel=1e-6)
