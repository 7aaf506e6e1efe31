#!/usr/bin/env python3
import argparse
import csv
import math
import os
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "amecolpitts.limits.toml"

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
ALIASES = {"nfet": NFET, "pfet": PFET, NFET: NFET, PFET: PFET}
LENGTHS = (0.15, 0.5, 1.0)
VDS_VALUES = (0.05, 0.1, 0.2, 0.3, 0.45, 0.6, 0.9, 1.2)
VGS_STEP = 0.01
VARACTOR = (PFET, 0.5)

# simulated width, and the kit's usual 0.29 um diffusion extension
WIDTH = 5.0
EXTENSION = 0.29

BASE_COLUMNS = ("vgs", "vds", "id", "gm", "gds", "cgg")
COLUMNS = BASE_COLUMNS + ("gm_id", "gm_gds", "ft")
PARAMETERS = ("id", "gm", "gds", "cgg", "cgso", "cgdo", "cgbo")
CAPACITANCE_COLUMNS = ("vgs", "cgg")
LOG_ERRORS = re.compile(r"error|no such vector|not found|singular|too small|abort|fatal|warning: can't", re.I)
BISECTIONS = 60
DIODE_ITERATIONS = 40


class GmidError(RuntimeError):
    pass


def device_name(device):
    try:
        return ALIASES[device]
    except KeyError:
        raise ValueError(f"unknown device {device!r}, expected one of {NFET} or {PFET}") from None


def table_name(device, length):
    return f"{device_name(device)}_l{length:g}.csv"


def capacitance_name(device, length):
    return f"{device_name(device)}_l{length:g}_cv.csv"


def _locate(axis, x, label):
    tolerance = 1e-9
    if not axis[0] - tolerance <= x <= axis[-1] + tolerance:
        raise ValueError(f"{label} {x:g} V is outside the table ({axis[0]:g} to {axis[-1]:g} V)")
    index = int(np.searchsorted(axis, x, side="right")) - 1
    index = min(max(index, 0), len(axis) - 2)
    fraction = (x - axis[index]) / (axis[index + 1] - axis[index])
    return index, min(max(fraction, 0.0), 1.0)


def _derived(point):
    gm, current, gds, cgg = point["gm"], point["id"], point["gds"], point["cgg"]
    point["gm_id"] = gm / current if current > 0 else math.nan
    point["gm_gds"] = gm / gds if gds > 0 else math.nan
    point["ft"] = gm / (2 * math.pi * cgg) if cgg > 0 else math.nan
    return point


class Table:
    def __init__(self, vgs, vds, values, source=""):
        self.vgs = np.asarray(vgs, dtype=float)
        self.vds = np.asarray(vds, dtype=float)
        self.source = str(source)
        if len(self.vgs) < 2 or len(self.vds) < 2:
            raise ValueError(f"{self.source}: a table needs at least two vgs and two vds values")
        if np.any(np.diff(self.vgs) <= 0) or np.any(np.diff(self.vds) <= 0):
            raise ValueError(f"{self.source}: the vgs and vds axes must rise")
        shape = (len(self.vds), len(self.vgs))
        self.values = {}
        for name in BASE_COLUMNS[2:]:
            array = np.asarray(values[name], dtype=float)
            if array.shape != shape:
                raise ValueError(f"{self.source}: column {name} has shape {array.shape}, expected {shape}")
            if not np.all(np.isfinite(array)):
                raise ValueError(f"{self.source}: column {name} holds a value that is not finite")
            self.values[name] = array

    def lookup(self, vgs, vds):
        i, t = _locate(self.vgs, vgs, "vgs")
        j, u = _locate(self.vds, vds, "vds")
        weights = ((j, i, (1 - t) * (1 - u)), (j, i + 1, t * (1 - u)),
                   (j + 1, i, (1 - t) * u), (j + 1, i + 1, t * u))
        point = {"vgs": float(vgs), "vds": float(vds)}
        for name, array in self.values.items():
            point[name] = float(sum(weight * array[row, column] for row, column, weight in weights))
        return _derived(point)

    def _row(self, name, vds):
        j, u = _locate(self.vds, vds, "vds")
        array = self.values[name]
        return (1 - u) * array[j] + u * array[j + 1]

    def _solve(self, target, vds, function, row, label, highest):
        difference = row - target
        brackets = [k for k in range(len(self.vgs) - 1) if difference[k] * difference[k + 1] <= 0]
        if not brackets:
            raise ValueError(f"{label} {target:g} is not reached at vds {vds:g} V "
                             f"(table spans {np.nanmin(row):g} to {np.nanmax(row):g})")
        k = brackets[-1] if highest else brackets[0]
        low, high = self.vgs[k], self.vgs[k + 1]
        low_sign = function(low) - target
        for _ in range(BISECTIONS):
            middle = 0.5 * (low + high)
            value = function(middle) - target
            if value == 0:
                low = high = middle
                break
            if (value < 0) == (low_sign < 0):
                low, low_sign = middle, value
            else:
                high = middle
        return self.lookup(0.5 * (low + high), vds)

    def at_gm_id(self, gm_id, vds):
        current = self._row("id", vds)
        ratio = np.where(current > 0, self._row("gm", vds) / np.where(current > 0, current, 1), np.nan)
        # gm/ID can fold over near vgs = 0 where leakage floors the current, so take the
        # crossing on the strong-inversion side
        return self._solve(gm_id, vds, lambda v: self.lookup(v, vds)["gm_id"], ratio, "gm/ID", True)

    def at_current(self, current, vds):
        return self._solve(current, vds, lambda v: self.lookup(v, vds)["id"], self._row("id", vds),
                           "id", False)

    def diode_at_gm_id(self, gm_id):
        vds = float(np.clip(0.5 * (self.vds[0] + self.vds[-1]), self.vds[0], self.vds[-1]))
        for _ in range(DIODE_ITERATIONS):
            point = self.at_gm_id(gm_id, vds)
            if abs(point["vgs"] - vds) < 1e-6:
                return self.lookup(point["vgs"], point["vgs"])
            vds = point["vgs"]
        raise ValueError(f"{self.source}: diode at gm/ID {gm_id:g} did not settle")

    def rows(self):
        for j, vds in enumerate(self.vds):
            for i, vgs in enumerate(self.vgs):
                point = {"vgs": vgs, "vds": vds}
                point.update({name: array[j, i] for name, array in self.values.items()})
                yield _derived(point)

    def write(self, path):
        path = Path(path)
        with path.open("w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(COLUMNS)
            for point in self.rows():
                writer.writerow([f"{point[name]:.6g}" if name in ("vgs", "vds") else f"{point[name]:.7e}"
                                 for name in COLUMNS])
        return path


class CapacitanceCurve:
    def __init__(self, vgs, cgg, source=""):
        self.vgs = np.asarray(vgs, dtype=float)
        self.cgg = np.asarray(cgg, dtype=float)
        self.source = str(source)
        if len(self.vgs) < 2 or np.any(np.diff(self.vgs) <= 0):
            raise ValueError(f"{self.source}: the vgs axis must rise over at least two points")
        if self.cgg.shape != self.vgs.shape or not np.all(np.isfinite(self.cgg)):
            raise ValueError(f"{self.source}: cgg must be finite at every vgs")

    def at(self, vgs):
        i, t = _locate(self.vgs, vgs, "vgs")
        return float((1 - t) * self.cgg[i] + t * self.cgg[i + 1])

    def write(self, path):
        path = Path(path)
        with path.open("w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(CAPACITANCE_COLUMNS)
            for vgs, cgg in zip(self.vgs, self.cgg):
                writer.writerow([f"{vgs:.6g}", f"{cgg:.7e}"])
        return path


def _read_csv(path, required):
    path = Path(path)
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if not header:
            raise ValueError(f"{path}: empty file")
        header = [name.strip() for name in header]
        missing = [name for name in required if name not in header]
        if missing:
            raise ValueError(f"{path}: missing column {', '.join(missing)}")
        columns = {name: [] for name in required}
        for line, row in enumerate(reader, start=2):
            if len(row) != len(header):
                raise ValueError(f"{path}:{line}: {len(row)} cells, expected {len(header)}")
            for name, cell in zip(header, row):
                if name not in columns:
                    continue
                try:
                    value = float(cell)
                except ValueError:
                    raise ValueError(f"{path}:{line}: {name} {cell!r} is not a number") from None
                if not math.isfinite(value):
                    raise ValueError(f"{path}:{line}: {name} {cell!r} is not finite")
                columns[name].append(value)
    if not columns[required[0]]:
        raise ValueError(f"{path}: no data rows")
    return {name: np.array(values) for name, values in columns.items()}


def load_table(path):
    columns = _read_csv(path, BASE_COLUMNS)
    vgs_keys = np.round(columns["vgs"], 9)
    vds_keys = np.round(columns["vds"], 9)
    vgs_axis = np.unique(vgs_keys)
    vds_axis = np.unique(vds_keys)
    shape = (len(vds_axis), len(vgs_axis))
    filled = np.zeros(shape, dtype=bool)
    values = {name: np.full(shape, np.nan) for name in BASE_COLUMNS[2:]}
    rows = np.searchsorted(vds_axis, vds_keys)
    cols = np.searchsorted(vgs_axis, vgs_keys)
    for k, (row, column) in enumerate(zip(rows, cols)):
        if filled[row, column]:
            raise ValueError(f"{path}: point vgs {vgs_axis[column]:g}, vds {vds_axis[row]:g} appears twice")
        filled[row, column] = True
        for name in values:
            values[name][row, column] = columns[name][k]
    if not filled.all():
        raise ValueError(f"{path}: the grid of {shape[1]} vgs by {shape[0]} vds values has "
                         f"{int((~filled).sum())} missing points")
    return Table(vgs_axis, vds_axis, values, source=path)


def load_capacitance(path):
    columns = _read_csv(path, CAPACITANCE_COLUMNS)
    return CapacitanceCurve(columns["vgs"], columns["cgg"], source=path)


def _instance(device, length, index):
    return f"x{'n' if device == NFET else 'p'}{length:g}_{index}".replace(".", "p")


def _vector(instance, device, parameter):
    return f"@m.{instance}.m{device}[{parameter}]"


def _mos_line(instance, drain, gate, device, length):
    area = WIDTH * EXTENSION
    perimeter = 2 * (WIDTH + EXTENSION)
    return (f"{instance} {drain} {gate} 0 0 {device} w={WIDTH:g} l={length:g} "
            f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}")


def _deck(devices, header_text, vdd, vgs_step, vds_values, capacitance):
    lines = ["gm/ID characterization", header_text.strip(), "",
             "vg g 0 0",
             "* the pfets see the gate and drain mirrored below their grounded source",
             "egp gp 0 g 0 -1"]
    for index, vds in enumerate(vds_values):
        lines.append(f"vdn{index} dn{index} 0 {vds:g}")
        lines.append(f"vdp{index} dp{index} 0 {-vds:g}")

    saves = []
    for device, length in devices:
        gate, drain = ("g", "dn") if device == NFET else ("gp", "dp")
        for index in range(len(vds_values)):
            instance = _instance(device, length, index)
            lines.append(_mos_line(instance, f"{drain}{index}", gate, device, length))
            saves += [_vector(instance, device, parameter) for parameter in PARAMETERS]
    for device, length in capacitance:
        gate = "g" if device == NFET else "gp"
        instance = _instance(device, length, "cv")
        lines.append(_mos_line(instance, "0", gate, device, length))
        saves += [_vector(instance, device, parameter) for parameter in ("cgg", "cgso", "cgdo", "cgbo")]

    lines += ["", ".control", "set filetype=ascii"]
    lines += [f"save {name}" for name in saves]
    lines += [f"dc vg 0 {vdd:g} {vgs_step:g}", "write data.raw", ".endc", ".end", ""]
    return "\n".join(lines)


def _read_raw(path):
    text = Path(path).read_text()
    head, found, body = text.partition("Values:\n")
    if not found:
        raise GmidError(f"{path}: no values in the raw file")
    count = re.search(r"^No\. Variables:\s*(\d+)", head, re.M)
    points = re.search(r"^No\. Points:\s*(\d+)", head, re.M)
    if not count or not points:
        raise GmidError(f"{path}: raw header lacks the variable or point count")
    count, points = int(count.group(1)), int(points.group(1))
    names = re.findall(r"^\s+\d+\s+(\S+)\s+\S+\s*$", head.partition("Variables:\n")[2], re.M)
    if len(names) != count:
        raise GmidError(f"{path}: {len(names)} variable names, expected {count}")
    tokens = body.split()
    if len(tokens) != points * (count + 1):
        raise GmidError(f"{path}: {len(tokens)} values, expected {points * (count + 1)}")
    data = np.array(tokens, dtype=float).reshape(points, count + 1)
    if not np.array_equal(data[:, 0], np.arange(points)):
        raise GmidError(f"{path}: point indices out of order")
    # ngspice wraps some names as v(...) or i(...) in the raw file
    names = [re.sub(r"^[vi]\((.*)\)$", r"\1", name.lower()) for name in names]
    return {name: data[:, k + 1] for k, name in enumerate(names)}


def _run(folder, deck):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("data.raw", "ngspice.log"):
        (folder / stale).unlink(missing_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    (folder / "sweep.cir").write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "sweep.cir"], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=600)
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    problems = [line.strip() for line in log.splitlines() if LOG_ERRORS.search(line)]
    if result.returncode != 0 or problems:
        detail = "; ".join(problems[:5]) or f"exit code {result.returncode}"
        raise GmidError(f"ngspice failed in {folder}: {detail}")
    return _read_raw(folder / "data.raw")


def _vector_data(vectors, name, folder):
    try:
        values = vectors[name.lower()]
    except KeyError:
        raise GmidError(f"{folder}: ngspice wrote no vector {name}") from None
    if not np.all(np.isfinite(values)):
        raise GmidError(f"{folder}: vector {name} is not finite")
    return values


def _total_cgg(vectors, instance, device, folder):
    # the model reports the overlap capacitances apart from its intrinsic cgg, and both
    # belong in the gate capacitance that sets ft and loads the driving node
    return sum(_vector_data(vectors, _vector(instance, device, parameter), folder)
               for parameter in ("cgg", "cgso", "cgdo", "cgbo"))


def build_tables(devices, header_text, folder, vdd=1.8, vgs_step=VGS_STEP, vds_values=None,
                 capacitance=()):
    devices = [(device_name(device), float(length)) for device, length in devices]
    capacitance = [(device_name(device), float(length)) for device, length in capacitance]
    if vds_values is None:
        vds_values = VDS_VALUES + (vdd,)
    vds_values = sorted({round(float(v), 6) for v in vds_values})
    if vds_values[0] <= 0 or vds_values[-1] > vdd + 1e-9:
        raise ValueError(f"vds values must lie in (0, {vdd:g}] V")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("*.csv"):
        stale.unlink()

    vectors = _run(folder, _deck(devices, header_text, vdd, vgs_step, vds_values, capacitance))
    sweep = _vector_data(vectors, "v-sweep", folder)
    expected = int(round(vdd / vgs_step)) + 1
    if len(sweep) != expected or abs(sweep[-1] - vdd) > 1e-6:
        raise GmidError(f"{folder}: sweep has {len(sweep)} points ending at {sweep[-1]:g} V, "
                        f"expected {expected} ending at {vdd:g} V")
    vgs = np.round(sweep, 9)

    tables = {}
    for device, length in devices:
        values = {name: np.zeros((len(vds_values), len(vgs))) for name in BASE_COLUMNS[2:]}
        for index in range(len(vds_values)):
            instance = _instance(device, length, index)
            for name in ("id", "gm", "gds"):
                values[name][index] = np.abs(_vector_data(vectors, _vector(instance, device, name), folder))
            values["cgg"][index] = _total_cgg(vectors, instance, device, folder) / WIDTH
            for name in ("id", "gm", "gds"):
                values[name][index] /= WIDTH
        for name in ("id", "gds", "cgg"):
            if np.any(values[name] <= 0):
                raise GmidError(f"{folder}: {device} l {length:g} has {name} <= 0 in the sweep")
        path = folder / table_name(device, length)
        table = Table(vgs, vds_values, values, source=path)
        table.write(path)
        tables[(device, length)] = table

    curves = {}
    for device, length in capacitance:
        instance = _instance(device, length, "cv")
        path = folder / capacitance_name(device, length)
        curve = CapacitanceCurve(vgs, _total_cgg(vectors, instance, device, folder) / WIDTH, source=path)
        curve.write(path)
        curves[(device, length)] = curve
    return tables, curves


def build_table(device, length, header_text, folder, vdd=1.8, vgs_step=VGS_STEP, vds_values=None):
    tables, _ = build_tables([(device, length)], header_text, folder, vdd=vdd, vgs_step=vgs_step,
                             vds_values=vds_values)
    return tables[(device_name(device), float(length))]


def models_path(kit):
    if kit != "sky130":
        raise GmidError(f"kit {kit!r} is not supported, only sky130 is")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise GmidError("PDK_ROOT is not set")
    path = Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise GmidError(f"the sky130 models are missing at {path}")
    return path


def read_corners(limits=LIMITS):
    with Path(limits).open("rb") as handle:
        document = tomllib.load(handle)
    corners = {}
    for corner in document.get("corner", []):
        for key in ("name", "process", "vdd", "temp"):
            if key not in corner:
                raise GmidError(f"{limits}: a corner lacks {key}")
        corners[corner["name"]] = corner
    if not corners:
        raise GmidError(f"{limits}: no corners")
    return document.get("kit"), corners


def corner_header(corner, models):
    lines = [f".lib {models} {corner['process']}", f".temp {corner['temp']:g}"]
    lines += [f".param {name}={value:g}" for name, value in corner.get("params", {}).items()]
    return "\n".join(lines)


def build_corner(corner, out, models):
    start = time.perf_counter()
    folder = Path(out) / corner["name"]
    devices = [(device, length) for device in (NFET, PFET) for length in LENGTHS]
    tables, curves = build_tables(devices, corner_header(corner, models), folder,
                                  vdd=float(corner["vdd"]), capacitance=[VARACTOR])
    return corner["name"], len(tables) + len(curves), time.perf_counter() - start


def main(argv=None):
    parser = argparse.ArgumentParser(description="Build gm/ID tables from the kit's models.")
    parser.add_argument("--corner", action="append", metavar="NAME",
                        help="corner of the limits file, repeatable (default: every corner)")
    parser.add_argument("--out", default=str(ROOT / "build" / "gmid"), help="output folder")
    parser.add_argument("--kit", default="sky130", help="kit name (only sky130)")
    parser.add_argument("--limits", default=str(LIMITS), help=argparse.SUPPRESS)
    args = parser.parse_args(argv)

    try:
        models = models_path(args.kit)
        kit, corners = read_corners(args.limits)
        if kit != args.kit:
            raise GmidError(f"the limits file is for kit {kit!r}, not {args.kit!r}")
        names = args.corner or list(corners)
        unknown = [name for name in names if name not in corners]
        if unknown:
            raise GmidError(f"unknown corner {', '.join(unknown)}, expected {', '.join(corners)}")
    except (GmidError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"gmid: {error}", file=sys.stderr)
        return 1

    start = time.perf_counter()
    failures = []
    # two ngspice sessions at most, one thread each
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {name: pool.submit(build_corner, corners[name], args.out, models) for name in names}
        for name, job in jobs.items():
            try:
                corner, count, seconds = job.result()
                print(f"{corner}: {count} tables in {seconds:.1f} s")
            except (GmidError, ValueError, OSError, subprocess.TimeoutExpired) as error:
                failures.append(name)
                print(f"gmid: {name}: {error}", file=sys.stderr)
    print(f"total {time.perf_counter() - start:.1f} s")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
