import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from design import gmid
from design.gmid import GmidError, Table, build_table, load_table

CASES = ROOT / "tests" / "cases"
RUN = ROOT / "build" / "gmid_test"
A = 2.0 ** -20


@pytest.fixture(scope="module")
def table():
    return load_table(CASES / "gmid_table.csv")


# interpolation

def test_grid_point_is_returned_unchanged(table):
    point = table.lookup(0.75, 0.5)
    assert point["id"] == 10 * A
    assert point["gm"] == 80 * A
    assert point["gm_id"] == 8.0


def test_midpoint_along_vgs_is_the_average(table):
    point = table.lookup(0.625, 0.25)
    assert point["id"] == (A + 8 * A) / 2
    assert point["gm"] == (16 * A + 64 * A) / 2
    assert point["gds"] == (A / 2 + 4 * A) / 2
    assert point["cgg"] == (2.0 ** -50 + 2.0 ** -49) / 2


def test_midpoint_along_vds_is_the_average(table):
    point = table.lookup(1.0, 0.375)
    assert point["id"] == (64 * A + 80 * A) / 2
    assert point["gds"] == (32 * A + 16 * A) / 2


def test_cell_centre_is_the_average_of_four(table):
    point = table.lookup(0.875, 0.375)
    assert point["id"] == (8 * A + 64 * A + 10 * A + 80 * A) / 4


@pytest.mark.parametrize("vgs, vds", [(0.49, 0.3), (1.01, 0.3), (0.7, 0.24), (0.7, 0.51)])
def test_outside_the_table_raises(table, vgs, vds):
    with pytest.raises(ValueError):
        table.lookup(vgs, vds)


def test_gm_id_inverse_has_the_closed_form(table):
    # along vgs, id = A (1 + 7t) and gm = A (16 + 48t), so gm/ID = 12 at t = 1/9
    point = table.at_gm_id(12, 0.25)
    assert point["vgs"] == pytest.approx(0.5 + 0.25 / 9, abs=1e-12)
    assert point["gm_id"] == pytest.approx(12, rel=1e-12)


def test_gm_id_out_of_reach_raises(table):
    with pytest.raises(ValueError):
        table.at_gm_id(30, 0.25)


def test_current_inverse(table):
    point = table.at_current(4.5 * A, 0.25)
    assert point["vgs"] == pytest.approx(0.625, abs=1e-12)


@pytest.mark.parametrize("ratios", [(10, 20, 8), (8, 20, 10)])
def test_gm_id_takes_the_strong_inversion_crossing(ratios):
    vgs = [0.2, 0.4, 0.6]
    current = np.array([[1e-9, 1e-8, 1e-7]] * 2)
    values = {"id": current, "gm": current * np.array(ratios), "gds": current / 10,
              "cgg": np.full((2, 3), 1e-15)}
    folded = Table(vgs, [0.1, 0.9], values, source="folded")
    point = folded.at_gm_id(12, 0.5)
    assert 0.4 < point["vgs"] < 0.6
    assert point["gm_id"] == pytest.approx(12, rel=1e-9)


# garbled and missing tables

def test_missing_table_fails():
    with pytest.raises(FileNotFoundError):
        load_table(CASES / "gmid_absent.csv")


@pytest.mark.parametrize("name, message", [
    ("gmid_bad_cell.csv", "not a number"),
    ("gmid_nan_cell.csv", "not finite"),
    ("gmid_missing_column.csv", "missing column gds"),
    ("gmid_missing_point.csv", "missing points"),
])
def test_garbled_table_fails(name, message):
    with pytest.raises(ValueError, match=message):
        load_table(CASES / name)


# command line

def test_unknown_kit_fails():
    result = subprocess.run([sys.executable, str(ROOT / "design" / "gmid.py"), "--kit", "nokit",
                             "--out", str(RUN / "nokit")], capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "kit 'nokit' is not supported" in result.stderr
    assert not (RUN / "nokit").exists()


def test_unknown_corner_fails():
    result = subprocess.run([sys.executable, str(ROOT / "design" / "gmid.py"), "--corner", "nocorner",
                             "--out", str(RUN / "nocorner")], capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "unknown corner nocorner" in result.stderr


# real ngspice builds

@pytest.fixture(scope="module")
def header():
    _, corners = gmid.read_corners()
    return gmid.corner_header(corners["tt"], gmid.models_path("sky130"))


@pytest.fixture(scope="module", params=["nfet", "pfet"])
def built(request, header):
    table = build_table(request.param, 0.15, header, RUN / request.param, vgs_step=0.05,
                        vds_values=(0.1, 0.9))
    return request.param, table


def test_build_writes_a_table_that_loads_back(built):
    device, table = built
    loaded = load_table(RUN / device / gmid.table_name(device, 0.15))
    assert len(loaded.vgs) == 37 and list(loaded.vds) == [0.1, 0.9]
    assert loaded.lookup(1.2, 0.9)["id"] == pytest.approx(table.lookup(1.2, 0.9)["id"], rel=1e-6)


def test_build_current_rises_with_vgs(built):
    _, table = built
    current = table.values["id"][1]
    assert np.all(np.diff(current) > 0)


def test_build_gm_id_falls_from_weak_to_strong_inversion(built):
    _, table = built
    low, high = table.lookup(0.2, 0.9)["gm_id"], table.lookup(1.5, 0.9)["gm_id"]
    assert low > high
    # weak inversion is bounded by q/kT = 38.7 per volt at 27 C, and the slope factor stays below 3
    assert 12.9 < low < 38.7
    assert high < 3


def test_build_gm_matches_the_slope_of_id(built):
    # source resistance puts the terminal slope a few per cent below the device's own gm
    _, table = built
    slope = np.gradient(table.values["id"][1], table.vgs)
    strong = (table.vgs >= 1.0) & (table.vgs <= 1.5)
    ratio = slope[strong] / table.values["gm"][1][strong]
    assert np.all((ratio > 0.88) & (ratio < 1.02))


def test_build_gate_capacitance_per_um(built):
    # about 8 fF/um2 of oxide on a 0.13 um channel plus overlap, per um of width
    _, table = built
    assert 0.8e-15 < table.lookup(1.5, 0.9)["cgg"] < 2.0e-15


def test_missing_vector_fails(header, monkeypatch):
    deck = gmid._deck

    def without_gds(*args, **kwargs):
        return "\n".join(line for line in deck(*args, **kwargs).splitlines()
                         if not (line.startswith("save ") and line.endswith("_0.msky130_fd_pr__nfet_01v8[gds]")))

    monkeypatch.setattr(gmid, "_deck", without_gds)
    with pytest.raises(GmidError, match=r"no vector .*\[gds\]"):
        build_table("nfet", 0.15, header, RUN / "novector", vgs_step=0.1, vds_values=(0.1, 0.9))


def test_ngspice_error_fails_the_command(capsys):
    status = gmid.main(["--limits", str(CASES / "gmid_limits_nosuch.toml"), "--out", str(RUN / "cli")])
    assert status != 0
    assert "section definition nosuch not found" in capsys.readouterr().err
