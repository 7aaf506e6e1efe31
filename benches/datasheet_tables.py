#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from run_times import bench_times

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot")
LOGS = ("post.log", "command.log", "run.log")
FIGURE = re.compile(r"^\s*([a-z][a-z_0-9]*)\s*=\s*([-+]?[\d.]+(?:e[-+]?\d+)?)\s*$", re.MULTILINE)
GAINS = re.compile(r"^gain code (\d+): ([-\d. ]+) MHz/V", re.MULTILINE)
BIAS = re.compile(r"^bias within 2% after PWR: BOOST low ([\d.]+) ns .*BOOST high ([\d.]+) ns", re.MULTILINE)

# parameter, condition, bench, figure, pick, digits, limit, source
RESULTS = (
    ("code 0, lowest frequency (GHz)", "VTUNE 0.2 V", "tuning", "f_low_ghz", "one", 4, "at most 2.33",
     "extracted core"),
    ("code 7, highest frequency (GHz)", "VTUNE 1.6 V", "tuning", "f_high_ghz", "one", 4, "at least 2.55",
     "extracted core"),
    ("least overlap of adjacent codes (MHz)", "between the VTUNE ends", "tuning", "overlap_mhz", "one", 2,
     "at least 0", "extracted core"),
    ("steady differential amplitude (mV peak)", "least over codes and VTUNE ends", "tuning", "vdiff_min_mv", "one",
     1, "at least 300", "extracted core"),
    ("code 0 at VTUNE 0.2 V (GHz)", "one tuning point, the bank fault's row", "band_edge", "f_low_ghz", "one", 4,
     "at most 2.33 (project row)", "extracted core"),
    ("model frequency error (%)", "worst of the 8 codes at VTUNE 1.6 V", "model", "f_error_pct", "one", 3,
     "at most 1", "model against extracted core"),
    ("smallest tuning gain (MHz/V)", "codes 0 and 7, VTUNE 0.2 to 1.6 V in 0.1 V steps, driven runs", "model",
     "gain_min_mhz_per_v", "one", 2, "at least 20 (project row)", "extracted core"),
    ("tuning gain spread", "largest over smallest within code 0 or 7, the same runs", "model", "gain_spread",
     "one", 2, "at most 4 (stretch)", "extracted core"),
    ("supply pushing (MHz/V)", "code 4, VTUNE 0.2, 0.9 and 1.6 V, VDD 20 mV either side", "pushing",
     "pushing_max_mhz_per_v", "one", 1, "at most 30 (stretch)", "extracted core"),
    ("wake-up, EN to within 10% (ns)", "code 0, VTUNE 0.2 V, worse of two wake-ups", "wakeup", "t_settle_ns", "one",
     2, "at most 150", "extracted core"),
    ("bias within 2% (ns)", "EN to VBN, VBC and the legs' filtered gate, the same runs", "wakeup", "t_bias_ns",
     "one", 2, "at most 10 (project row, open)", "extracted core"),
    ("EN to READY (ns)", "the same runs, EN 19.05 ns after a CLK_REF rising edge", "wakeup", "t_ready_ns", "one", 2,
     "at most 150 (project row)", "extracted core"),
    ("carrier within (ppm), 200 ns from READY", "VTUNE 0.2 V and 0.9 V at the earliest READY", "settling",
     "settle_ppm", "one", 1, "at most 100 (project row)", "extracted core"),
    ("LO at the mixer gates (mV peak, differential)", "after READY", "wakeup", "lo_pk_mv", "one", 2, "at least 300",
     "extracted core"),
    ("active power, boost off (mW)", "VDD, VDDD and IREF", "wakeup", "p_active_mw", "one", 3, "at most 21 at tt",
     "extracted core"),
    ("power-down current (uA)", "EN low, CLK_REF running", "powerdown", "i_pd_ua", "one", 4, "at most 5",
     "extracted core"),
    ("negative conductance over loss", "worst of codes 0 and 7 at both VTUNE ends", "negres", "ratio", "min", 3,
     "at least 1.5", "extracted core"),
    ("phase noise at 1 MHz (dBc/Hz), estimate", "2.44 GHz", "pnoise", "pn_1m_dbc", "one", 2,
     "at most -108 at ss_hot", "extracted core"),
)

# device, voltage, bench, figure, limit
DEVICES = (
    ("pair, Vgs or Vgd, steady", "peak over codes and VTUNE ends", "tuning", "v_pair_max_v", "1.9 V"),
    ("pair during wake-up", "peak differential tank voltage", "wakeup", "v_pair_peak_v", "1.9 V"),
    ("varactor, gate to well or to source and drain", "steady, the worse of the two", "tuning", "v_varactor_max_v",
     "1.9 V"),
    ("off bank switch, drain to gate", "steady, off units only", "tuning", "v_switch_max_v", "1.9 V"),
)


def read_run(folder):
    """Every 'name = number' line of a run's logs, in order."""
    figures, text = {}, ""
    for name in LOGS:
        path = folder / name
        if path.is_file():
            text += path.read_text(errors="replace") + "\n"
    for key, value in FIGURE.findall(text):
        figures.setdefault(key, []).append(float(value))
    return figures, text


def read_spec(spec):
    runs = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        for folder in sorted(path for path in bench.iterdir() if path.is_dir()):
            runs[(bench.name, folder.name)] = read_run(folder)
    if not runs:
        raise ValueError(f"{spec}: no bench runs")
    return runs


def pick(runs, bench, corner, figure, how="one"):
    """A figure of one run, None where the bench did not run at that corner."""
    if (bench, corner) not in runs:
        return None
    values = runs[(bench, corner)][0].get(figure)
    if not values:
        raise ValueError(f"{bench} at {corner} printed no {figure}")
    if how == "min":
        return min(values)
    if how == "max":
        return max(values)
    if len(values) != 1:
        raise ValueError(f"{bench} at {corner} printed {figure} {len(values)} times, once expected")
    return values[0]


def number(value, digits):
    return "" if value is None else f"{value:.{digits}f}"


def list_table(caption, header, rows, widths=None):
    lines = [f".. list-table:: {caption}", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(str(width) for width in widths)}")
    lines.append("")
    for row in [header, *rows]:
        for index, cell in enumerate(row):
            text = str(cell)
            lines.append(f"   {'*' if index == 0 else ' '} - {text}".rstrip())
    return "\n".join(lines)


def results(runs, run):
    rows = []
    for parameter, condition, bench, figure, how, digits, limit, source in RESULTS:
        rows.append([parameter, condition,
                     *(number(pick(runs, bench, corner, figure, how), digits) for corner in CORNERS), limit, source])
    return list_table(f"Figures from {run}", ["Parameter", "Condition", *CORNERS, "Limit", "Source"], rows)


def gains(runs, run):
    rows = []
    for corner in CORNERS:
        if ("model", corner) not in runs:
            continue
        found = {int(code): [float(value) for value in steps.split()]
                 for code, steps in GAINS.findall(runs[("model", corner)][1])}
        if set(found) != {0, 7}:
            raise ValueError(f"model at {corner} printed gains of codes {sorted(found)}, 0 and 7 expected")
        rows.append([corner, f"{min(found[0]):.1f}, {max(found[0]):.1f}", f"{min(found[7]):.1f}, {max(found[7]):.1f}",
                     number(pick(runs, "model", corner, "gain_spread"), 2),
                     number(pick(runs, "model", corner, "gain_check_free_mhz_per_v"), 2),
                     number(pick(runs, "model", corner, "gain_check_driven_mhz_per_v"), 2)])
    return list_table(f"Tuning gain of codes 0 and 7 over VTUNE 0.2 to 1.6 V in 0.1 V steps, the model bench's driven "
                      f"transistor runs of the extracted core in {run}",
                      ["Corner", "code 0, smallest and largest (MHz/V)", "code 7, smallest and largest (MHz/V)",
                       "spread", "code 0 from 1.5 to 1.6 V, free-running (MHz/V)", "the same step, driven (MHz/V)"],
                      rows)


def pushing(runs, run):
    rows = []
    for corner in CORNERS:
        if ("pushing", corner) in runs:
            rows.append([corner, *(number(pick(runs, "pushing", corner, f"pushing_{point}_mhz_per_v"), 1)
                                   for point in ("0p2", "0p9", "1p6")),
                         number(pick(runs, "pushing", corner, "f_0p9_ghz"), 4),
                         number(pick(runs, "pushing", corner, "f_drift_ppm"), 0)])
    return list_table(f"pushing bench in {run}, extracted core, carrier shift per volt of VDD",
                      ["Corner", "VTUNE 0.2 V (MHz/V)", "VTUNE 0.9 V (MHz/V)", "VTUNE 1.6 V (MHz/V)",
                       "carrier at 0.9 V (GHz)", "residual drift (ppm)"], rows)


def startup(runs, run):
    rows = []
    for corner in CORNERS:
        if ("startup", corner) not in runs:
            continue
        bias = BIAS.findall(runs[("startup", corner)][1])
        if len(bias) != 1:
            raise ValueError(f"startup at {corner} printed its bias line {len(bias)} times, once expected")
        rows.append([corner, number(pick(runs, "startup", corner, "t_settle_ns"), 2),
                     number(pick(runs, "startup", corner, "t_settle_boost_ns"), 2), f"{bias[0][0]}, {bias[0][1]}",
                     number(pick(runs, "startup", corner, "p_mw"), 2),
                     number(pick(runs, "startup", corner, "p_boost_mw"), 2),
                     f"+{pick(runs, 'startup', corner, 'boost_amplitude_pct'):.1f}%"])
    return list_table(f"startup bench in {run}, extracted core, times from PWR",
                      ["Corner", "within 10%, BOOST low (ns)", "within 10%, BOOST high (ns)",
                       "bias within 2%, low and high (ns)", "power, low (mW)", "power, high (mW)",
                       "boosted amplitude"], rows)


def settling(runs, run):
    rows = []
    for corner in CORNERS:
        if ("settling", corner) in runs:
            rows.append([corner, *(number(pick(runs, "settling", corner, name), digits) for name, digits in
                                   (("settle_low_ppm", 1), ("settle_mid_ppm", 1), ("ready_low_ns", 2),
                                    ("ready_mid_ns", 2), ("settled_drift_ppm", 1), ("filter_offset_uv", 1)))])
    return list_table(f"settling bench in {run}, extracted core",
                      ["Corner", "VTUNE 0.2 V (ppm)", "mid range (ppm)", "READY at 0.2 V (ns)",
                       "READY at mid range (ns)", "settled run's drift (ppm)", "filter offset (uV)"], rows)


def phase_noise(runs, run):
    rows = []
    for corner in CORNERS:
        if ("pnoise", corner) not in runs:
            continue
        value = lambda name, digits: number(pick(runs, "pnoise", corner, name), digits)
        rows.append([corner, f"{value('code', 0)}, {value('vtune_v', 2)} V, {value('frequency_ghz', 4)} GHz",
                     value("pn_1m_dbc", 2), value("tail_flicker_pct", 1), value("tail_white_pct", 1),
                     value("tank_network_pct", 1), value("pair_pct", 1),
                     f"{value('cm_direct_low_mhz_per_ma', 1)}, {value('cm_direct_mid_mhz_per_ma', 1)}, "
                     f"{value('cm_direct_high_mhz_per_ma', 1)}", value("cm_check_db", 2)])
    return list_table(f"pnoise bench in {run}, extracted core, estimate at 1 MHz offset",
                      ["Corner", "code, VTUNE, carrier", "dBc/Hz", "tail flicker (%)", "tail white (%)",
                       "tank network (%)", "pair (%)", "common mode at VTUNE 0.2, 0.9, 1.6 V (MHz/mA)",
                       "estimator against injection (dB)"], rows)


def devices(runs, run):
    rows = []
    for device, voltage, bench, figure, limit in DEVICES:
        found = [(pick(runs, bench, corner, figure), corner) for corner in CORNERS if (bench, corner) in runs]
        if not found:
            raise ValueError(f"{bench} ran at no corner")
        worst, corner = max(found)
        rows.append([device, voltage, f"{worst:.3f} V", corner, limit])
    return list_table(f"Peak device voltages from the tuning and wakeup benches of {run}, extracted core, read after "
                      f"the bias has settled", ["Device", "Voltage", "Worst", "Corner", "Limit"], rows)


def times(spec, run):
    rows = bench_times(spec)
    return list_table(f"Time of each run in {run}, from the first to the last file of its run folder",
                      ["Bench", "Runs", "Seconds, longest run", "Seconds, all runs"],
                      [[name, count, f"{longest:.0f}", f"{total:.0f}"] for total, name, count, longest in rows]
                      + [["all", sum(row[2] for row in rows), "", f"{sum(row[0] for row in rows):.0f}"]])


TABLES = {"results": results, "gains": gains, "pushing": pushing, "startup": startup, "settling": settling,
          "phase_noise": phase_noise, "devices": devices}


def replace_blocks(text, blocks):
    """Swaps the text between each '.. begin table NAME' and '.. end table NAME' for a fresh table."""
    for name, table in blocks.items():
        pattern = re.compile(rf"(^\.\. begin table {name}\b[^\n]*\n)(.*?)(^\.\. end table {name}$)",
                             re.MULTILINE | re.DOTALL)
        if len(pattern.findall(text)) != 1:
            raise ValueError(f"table {name}: one begin and end marker expected")
        text = pattern.sub(lambda match: f"{match.group(1)}\n{table}\n\n{match.group(3)}", text)
    return text


def main():
    parser = argparse.ArgumentParser(description="datasheet tables from a sign-off run's bench logs")
    parser.add_argument("spec", type=Path, help="the run's spec folder, build/signoff/NAME/spec")
    parser.add_argument("--run", required=True, help="the run as the captions name it, 'the CI run at commit X'")
    parser.add_argument("--write", type=Path, help="the document whose marked tables are replaced")
    args = parser.parse_args()
    try:
        if not args.spec.is_dir():
            raise ValueError(f"{args.spec}: no such folder")
        runs = read_spec(args.spec)
        blocks = {name: make(runs, args.run) for name, make in TABLES.items()}
        blocks["times"] = times(args.spec, args.run)
        if args.write:
            args.write.write_text(replace_blocks(args.write.read_text(), blocks))
        else:
            print("\n\n".join(blocks.values()))
    except ValueError as error:
        print(f"datasheet tables: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
