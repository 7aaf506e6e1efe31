#!/usr/bin/env python3
import argparse
import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from design.gmid import (LIMITS, NFET, PFET, ROOT, VARACTOR, GmidError, capacitance_name,
                         load_capacitance, load_table, read_corners, table_name)

FINGER_WIDTH = 5.0
F_CENTRE = 2.44e9
C_STEP = 89e-15
Q_SWITCH = 40.0
CHECK_CORNER = "ss_hot"


@dataclass
class Sized:
    block: str
    device: str
    kind: str
    w: float
    l: float
    target: str
    point: dict = None
    note: str = ""
    switch: bool = False

    @property
    def fingers(self):
        return max(1, math.ceil(self.w / FINGER_WIDTH - 1e-9))

    def total(self, name):
        if self.point is None:
            return None
        value = self.point[name]
        return value * self.w if name in ("id", "gm", "gds", "cgg") else value

    def record(self):
        # a switch carries no bias current, so only its gate voltage is an operating point
        saturated = not self.switch
        gm_id = self.total("gm_id") if saturated else None
        return {
            "block": self.block, "device": self.device, "type": self.kind,
            "w_um": round(self.w, 3), "l_um": self.l, "nf": self.fingers, "target": self.target,
            "id_a": self.total("id") if saturated else None,
            "gm_s": self.total("gm") if saturated else None, "gm_id": gm_id,
            "vgs_v": self.total("vgs"), "vds_v": self.total("vds"),
            "vdsat_v": 2 / gm_id if gm_id else None, "note": self.note,
        }


class Tables:
    def __init__(self, folder, corner):
        self.folder = Path(folder) / corner
        self.corner = corner
        self.cache = {}

    def __call__(self, device, length):
        key = (device, length)
        if key not in self.cache:
            self.cache[key] = load_table(self.folder / table_name(device, length))
        return self.cache[key]

    def capacitance(self, device, length):
        return load_capacitance(self.folder / capacitance_name(device, length))


def kind(device):
    return "nfet" if device == NFET else "pfet"


def sized_at_gm_id(block, name, device, length, current, gm_id, vds, tables, target, note=""):
    point = tables(device, length).at_gm_id(gm_id, vds)
    return Sized(block, name, kind(device), current / point["id"], length, target, point, note)


def colpitts_core(tables, vdd, check_tables, check_vdd):
    current, gm = 1.5e-3, 12e-3
    pair = sized_at_gm_id("colpitts_core", "M_P, M_N", NFET, 0.15, current, gm / current, vdd / 2,
                          tables, "1.5 mA, gm 12 mS")
    pair.note = f"vds = vdd/2, ft {pair.point['ft'] / 1e9:.1f} GHz"

    check = check_tables(NFET, 0.15).at_current(current / pair.w, check_vdd / 2)
    slow = Sized("colpitts_core", f"M_P, M_N at {check_tables.corner}", "nfet", pair.w, 0.15,
                 "gm >= 5.6 mS at 1.5 mA", check, f"same width, vds = vdd/2 = {check_vdd / 2:.2f} V")
    return [pair, slow]


def tail_mirror(tables, vdd):
    leg, reference, iref = 1.5e-3, 100e-6, 10e-6
    mirror_vds, cascode_vds = 0.2, 0.15
    rows = []

    iref_diode = tables(NFET, 1.0).diode_at_gm_id(10)
    iref_width = iref / iref_diode["id"]
    rows.append(Sized("tail_mirror", "IREF diode", "nfet", iref_width, 1.0, "10 uA, diode, gm/ID 10",
                      iref_diode))
    rows.append(Sized("tail_mirror", "pre-mirror copy", "nfet", 10 * iref_width, 1.0,
                      "100 uA, 10 x IREF diode", iref_diode, "drain at the diode's vgs"))

    vbn = sized_at_gm_id("tail_mirror", "VBN diode", NFET, 0.5, reference, 10, mirror_vds, tables,
                         "100 uA, gm/ID 10", "drain held at the legs' 0.2 V by its cascode")
    rows.append(vbn)

    cascode = tables(NFET, 0.15).at_gm_id(14, cascode_vds)
    rows.append(Sized("tail_mirror", "VBN branch cascode", "nfet", reference / cascode["id"], 0.15,
                      "100 uA, gm/ID 14", cascode))
    vbc = cascode["vgs"] + mirror_vds
    vbc_point = tables(NFET, 0.5).lookup(vbc, vbc)
    rows.append(Sized("tail_mirror", "VBC diode", "nfet", reference / vbc_point["id"], 0.5,
                      f"100 uA at vgs {vbc:.3f} V", vbc_point,
                      "vbc = cascode vgs + 0.2 V, body effect of the cascode not included"))

    for name in ("nominal", "boost"):
        rows.append(Sized("tail_mirror", f"{name} leg mirror", "nfet", 15 * vbn.w, 0.5,
                          "1.5 mA per half, 15 x VBN diode", vbn.point))
        rows.append(Sized("tail_mirror", f"{name} leg cascode", "nfet", leg / cascode["id"], 0.15,
                          "1.5 mA per half, gm/ID 14", cascode, "vds 0.15 V"))
    return rows


def cap_bank(tables, vdd):
    rows = []
    for unit in (1, 2, 4):
        capacitance = unit * C_STEP
        resistance = 2 / (2 * math.pi * F_CENTRE * capacitance * Q_SWITCH)
        point = tables(NFET, 0.15).lookup(vdd, 0.05)
        width = 1 / (resistance * point["gds"])
        rows.append(Sized("cap_bank", f"unit {unit} switch", "nfet", width, 0.15,
                          f"Q 40 at 2.44 GHz, r_on {resistance:.2f} ohm", point,
                          f"MIM {capacitance * 1e15:.0f} fF each side, vgs = vdd, "
                          f"gate {point['cgg'] * width * 1e15:.1f} fF", switch=True))
    return rows


def lo_buffer(tables, vdd):
    pair = sized_at_gm_id("lo_buffer", "input pair", NFET, 0.15, 1e-3, 10, 0.6, tables,
                          "1 mA per side, gm/ID 10", "vds 0.6 V")
    vbn = tables(NFET, 0.5).at_gm_id(10, 0.2)
    point = tables(NFET, 0.5).lookup(vbn["vgs"], 0.3)
    tail = Sized("lo_buffer", "tail", "nfet", 2e-3 / point["id"], 0.5, "2 mA, gate on VBN", point,
                 "vds 0.3 V")
    return [pair, tail]


def envelope_detector(tables, vdd):
    current = 5e-6
    diode = tables(NFET, 0.15).diode_at_gm_id(20)
    width = current / diode["id"]
    rows = [Sized("envelope_detector", name, "nfet", width, 0.15, "5 uA, diode, gm/ID 20", diode)
            for name in ("rectifier", "replica")]
    rows.append(sized_at_gm_id("envelope_detector", "bias", NFET, 0.15, current, 20, 0.3, tables,
                               "5 uA, gm/ID 20", "vds 0.3 V"))
    return rows


def strongarm_latch(tables, vdd):
    vds = vdd / 2
    pair = tables(NFET, 0.15).at_gm_id(12, vds)
    rows = [Sized("strongarm_latch", "input pair", "nfet", 2.0, 0.15, "w 2 um, gm/ID 12", pair,
                  f"ft {pair['ft'] / 1e9:.1f} GHz")]
    points = {}
    for device in (NFET, PFET):
        point = tables(device, 0.15).at_gm_id(12, vds)
        points[device] = point
        rows.append(Sized("strongarm_latch", f"cross-coupled {kind(device)}", kind(device), 1.0, 0.15,
                          "w 1 um, gm/ID 12", point,
                          f"cgg/gm {point['cgg'] / point['gm'] * 1e12:.2f} ps"))
    tau = sum(p["cgg"] for p in points.values()) / sum(p["gm"] for p in points.values())
    rows[-1].note += f", inverter pair (cgg_n + cgg_p)/(gm_n + gm_p) {tau * 1e12:.2f} ps"
    return rows


def varactor(tables, vdd):
    device, length = VARACTOR
    curve = tables.capacitance(device, length)
    inversion = curve.at(1.6) / length
    depletion = curve.at(0.2) / length
    span = 1.6 * C_STEP
    area = span / (inversion - depletion)
    return [Sized("cap_bank", "varactor", "pfet", area / length, length,
                  "span 1.6 x 89 fF per half, vsd 0", None,
                  f"cgg {inversion * 1e15:.2f} fF/um2 at vsg 1.6 V, {depletion * 1e15:.2f} fF/um2 at vsg 0.2 V, "
                  f"area {area:.1f} um2 per half")]


BLOCKS = (tail_mirror, cap_bank, varactor, lo_buffer, envelope_detector, strongarm_latch)


def size(folder, corner, corners):
    tables = Tables(folder, corner)
    vdd = float(corners[corner]["vdd"])
    rows = colpitts_core(tables, vdd, Tables(folder, CHECK_CORNER), float(corners[CHECK_CORNER]["vdd"]))
    for block in BLOCKS:
        rows += block(tables, vdd)
    return rows


def engineering(value, unit):
    if value is None:
        return "-"
    for scale, prefix in ((1, ""), (1e-3, "m"), (1e-6, "u"), (1e-9, "n"), (1e-12, "p")):
        if abs(value) >= 0.9995 * scale or prefix == "p":
            return f"{value / scale:.3g} {prefix}{unit}"


def text(rows, corner):
    header = ("block", "device", "type", "w um", "l um", "nf", "target", "id", "gm", "gm/ID", "vgs",
              "vdsat", "note")
    lines = [header]
    for row in rows:
        record = row.record()
        lines.append((record["block"], record["device"], record["type"], f"{record['w_um']:.2f}",
                      f"{record['l_um']:g}", str(record["nf"]), record["target"],
                      engineering(record["id_a"], "A"), engineering(record["gm_s"], "S"),
                      "-" if record["gm_id"] is None else f"{record['gm_id']:.1f}",
                      "-" if record["vgs_v"] is None else f"{record['vgs_v']:.3f}",
                      "-" if record["vdsat_v"] is None else f"{record['vdsat_v']:.3f}",
                      record["note"]))
    widths = [max(len(line[k]) for line in lines) for k in range(len(header) - 1)]
    output = [f"corner {corner}"]
    for line in lines:
        output.append("  ".join(cell.ljust(width) for cell, width in zip(line, widths)) + "  " + line[-1])
    return "\n".join(output)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print device sizes from the gm/ID tables.")
    parser.add_argument("--corner", default="tt", help="corner whose tables set the sizes")
    parser.add_argument("--tables", default=str(ROOT / "build" / "gmid"), help="gm/ID table folder")
    parser.add_argument("--json", action="store_true", help="print JSON instead of text")
    args = parser.parse_args(argv)

    try:
        _, corners = read_corners(LIMITS)
        if args.corner not in corners:
            raise GmidError(f"unknown corner {args.corner}, expected {', '.join(corners)}")
        rows = size(args.tables, args.corner, corners)
    except FileNotFoundError as error:
        print(f"size: {error.filename} is missing, build the tables with design/gmid.py", file=sys.stderr)
        return 1
    except (GmidError, ValueError, OSError) as error:
        print(f"size: {error}", file=sys.stderr)
        return 1

    if args.json:
        print(json.dumps({"corner": args.corner, "devices": [row.record() for row in rows]}, indent=2))
    else:
        print(text(rows, args.corner))
    return 0


if __name__ == "__main__":
    sys.exit(main())
