#!/usr/bin/env python3
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from analysis.gain import tuning_gain
from analysis.measure import frequency, read_wrdata
from analysis.runs import SPICEINIT, environment, render, simulate
from model.extract import growth_rate, inductor, stages, steady

KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
WORKERS = 2
VERILOG_A = ROOT / "model" / "amecolpitts.va"
BENCHES = ROOT / "benches"

# the bank is taken at the low end of VTUNE, and the varactor at the lowest and highest codes, because its
# swing-averaged capacitance falls as the amplitude grows with the code; the model is judged against the
# transistors at the high end of VTUNE, so the comparison also tests how the bank and varactor add
CODES = range(8)
VTUNES = (0.2, 0.4, 0.6, 0.8, 1.0, 1.2, 1.4, 1.6)
BANK_VTUNE = 0.2
VARACTOR_CODES = (0, 7)
COMPARE_VTUNE = 1.6

# tuning gain at the varactor codes in 0.1 V steps from the same driven runs, and one free-running step at
# the top of code 0's range to confirm them
GAIN_VTUNES = tuple(round(0.2 + 0.1 * step, 1) for step in range(15))
GAIN_CHECK = (0, 1.5)

# envelope rates and steady amplitudes at the wake-up bench's code and VTUNE
ENVELOPE_CODE = 0
ENVELOPE_VTUNE = 0.2

# driven runs: a 2 ns ramp, 4 ns at the first amplitude for the bias, then 4 ns at each further one,
# each read over its last 4 carrier periods; the stages bracket the steady amplitudes, from 0.78 V
# (code 0 at VTUNE 0.2 V, ss_cold) to 1.70 V (ff_hot)
STAGES = (0.6, 1.0, 1.4, 1.8)
FIRST_STAGE = 6e-9
STAGE = 4e-9
RAMP = 0.5e-9

# free-running transistors from the active operating point, read once the carrier and the varactor
# gates have settled, with the drift between the window's halves as the residual
TRANSISTOR_STOP = 32e-9
TRANSISTOR_WINDOW = (22e-9, 32e-9)

# the model starts at its steady amplitude with the tails on, and its drift over the window is printed
MODEL_STOP = 100e-9
MODEL_WINDOW = (70e-9, 100e-9)


def printed(log, name):
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", log, re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"{name} printed {len(found)} times, once expected")
    return float(found[0])


# small-signal pass

def small_signal_cases(points):
    lines = []
    for index, (code, vtune) in enumerate(points):
        lines += [f"alterparam code={code}", f"alterparam vtune={vtune}", "reset", "ac lin 301 1.6g 4.6g",
                  "let yon = -i(vcp)/0.5", "let ytank = -i(vtp)/0.5", "let ysum_im = imag(yon + ytank)",
                  "meas ac fres when ysum_im=0 cross=1", f"echo \"fres_{index} = $&fres\""]
    # envelope rates: core on, with boost, and with its tails off, the loss of the tank beside them
    lines += [f"alterparam code={ENVELOPE_CODE}", f"alterparam vtune={ENVELOPE_VTUNE}", "reset",
              "ac lin 301 1.6g 4.6g",
              "let yon = -i(vcp)/0.5", "let ytank = -i(vtp)/0.5", "let ysum_im = imag(yon + ytank)",
              "meas ac fenv when ysum_im=0 cross=1", "set fenv_value = \"$&fenv\"",
              "let gon = real(yon)", "let con = imag(yon)/(2*pi*frequency)", "let gtank = real(ytank)",
              "meas ac g_on find gon at=$fenv_value", "meas ac c_on find con at=$fenv_value",
              "meas ac g_tank find gtank at=$fenv_value",
              "echo \"small_f_envelope = $&fenv\"", "echo \"small_g_on = $&g_on\"", "echo \"small_c_on = $&c_on\"",
              "echo \"small_g_tank = $&g_tank\"",
              "alterparam boost=1", "reset", "ac lin 301 1.6g 4.6g",
              "let gboost = real(-i(vcp)/0.5)", "meas ac g_boost find gboost at=$fenv_value",
              "echo \"small_g_boost = $&g_boost\"",
              "alterparam boost=0", "reset",
              # the reference source and its 1 Mohm taken off, so the tails carry nothing and the bank stays biased
              "alter iset dc = 0", "alter rrs = 1e15", "ac lin 301 1.6g 4.6g",
              "let goff = real(-i(vcp)/0.5)", "meas ac g_off find goff at=$fenv_value", "echo \"small_g_off = $&g_off\"",
              "alter iset dc = 10u", "alter rrs = 1meg",
              # the inductor alone, at 2.44 GHz
              "ac lin 1 2.44g 2.44g", "let zl = 1/(-i(vlx))",
              "let zl_re = real(zl)", "let zl_im = imag(zl)",
              "echo \"z_re = $&zl_re\"", "echo \"z_im = $&zl_im\""]
    return "\n".join(lines)


def stage_wave(amplitudes):
    corners = [(0.0, 0.0), (2e-9, amplitudes[0]), (FIRST_STAGE, amplitudes[0])]
    ends = [FIRST_STAGE]
    for amplitude in amplitudes[1:]:
        start = corners[-1][0]
        corners += [(start + RAMP, amplitude), (start + STAGE, amplitude)]
        ends.append(start + STAGE)
    return " ".join(f"{time:.4g} {value:.4g}" for time, value in corners), ends


def model_card(name, parameters):
    body = " ".join(f"{key}={value:.8g}" for key, value in parameters.items())
    return f".model {name} amecolpitts_vco {body}\n"


def model_deck(card, vddd):
    lines = ["model, the Verilog-A oscillator at each code", f".include {card}", f".param vddd={vddd}",
             "vpwr pwr 0 {vddd}", "vboost boost 0 0", f"vvt vt 0 {COMPARE_VTUNE}"]
    for code in CODES:
        for bit in range(3):
            level = "{vddd}" if code >> bit & 1 else "0"
            lines.append(f"vc{bit}_{code} c{bit}_{code} 0 {level}")
        lines.append(f"nvco{code} tp{code} tn{code} env{code} c0_{code} c1_{code} c2_{code} vt pwr boost 0 vco_card")
    saves = " ".join(f"v(tp{code}) v(tn{code}) v(env{code})" for code in CODES)
    lines += [f".tran 5p {MODEL_STOP:.4g} 0 5p", ".control", "set wr_singlescale", "set wr_vecnames",
              "set numdgt=12", f"save {saves}", "run", f"wrdata model.txt {saves}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def carrier(path, positive, negative, window):
    wave = read_wrdata(path, ["time", positive, negative])
    time, tank = wave["time"], wave[positive] - wave[negative]
    start, stop = window
    middle = (start + stop) / 2
    first, second = frequency(time, tank, start, middle), frequency(time, tank, middle, stop)
    return frequency(time, tank, start, stop), (second - first) / first


def main():
    try:
        run_dir = Path(environment("SIGNOFF_DIR"))
        header = Path(environment("SIGNOFF_HEADER")).resolve()
        netlist = Path(environment("SIGNOFF_NETLIST")).resolve()
        vddd = float(environment("SIGNOFF_VDDD"))
        kit = Path(environment("PDK_ROOT")) / KIT_CELLS
        for path in (header, netlist, kit, VERILOG_A):
            if not path.is_file():
                raise ValueError(f"{path}: no such file")
        if ".subckt vco_core " not in netlist.read_text().lower():
            raise ValueError(f"{netlist}: holds no vco_core")
        common = {"HEADER": header, "NETLIST": netlist, "KIT": kit, "ROOT": ROOT, "VDDD": vddd}
        run_dir.mkdir(parents=True, exist_ok=True)

        # drive frequencies from the small-signal resonance, and the envelope rates
        points = [(code, BANK_VTUNE) for code in CODES]
        points += [(code, vtune) for code in VARACTOR_CODES for vtune in GAIN_VTUNES if vtune != BANK_VTUNE]
        log = simulate(run_dir / "small_signal", render(BENCHES / "model_ac.spt", {**common, "CASES": small_signal_cases(points)}),
                       None).read_text()
        f_small = [printed(log, f"fres_{index}") for index in range(len(points))]
        inductance, resistance = inductor(run_dir / "small_signal" / "run.log", 2.44e9)

        # the first driven run sets how far the large-signal carrier sits below the small-signal one,
        # so every other run is driven close to its own carrier
        def driven(folder, code, vtune, boost, drive, amplitudes):
            wave, ends = stage_wave(amplitudes)
            text = render(BENCHES / "model_driven.spt", {**common, "CODE": code, "VTUNE": vtune, "BOOST": boost,
                                                "DRIVE": f"{drive:.6g}", "STAGES": wave, "STOP": f"{ends[-1]:.4g}"})
            return stages(simulate(run_dir / folder, text, "driven.txt"), drive, ends)

        def transistor(code, vtune=COMPARE_VTUNE, folder=None):
            text = render(BENCHES / "model_transistor.spt", {**common, "CODE": code, "VTUNE": vtune,
                                                    "STOP": f"{TRANSISTOR_STOP:.4g}"})
            path = simulate(run_dir / (folder or f"transistor_{code}"), text, "transistor.txt")
            return carrier(path, "v(tp)", "v(tn)", TRANSISTOR_WINDOW)

        # the core's capacitance moves with the drive frequency through the common-mode second harmonic, so
        # a probe at the small-signal resonance finds how far below it the carrier sits, and every run is then
        # driven at its small-signal resonance scaled by that ratio
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            transistors = [pool.submit(transistor, code) for code in CODES]
            check = pool.submit(transistor, GAIN_CHECK[0], GAIN_CHECK[1], "transistor_gain")
            probe = steady(driven("driven_probe", 0, BANK_VTUNE, 0, f_small[0], STAGES), inductance, resistance,
                           f_small[0])
            ratio = probe.frequency / f_small[0]
            jobs = {(code, vtune): pool.submit(driven, f"driven_{code}_{vtune}", code, vtune, 0,
                                               f_small[index] * ratio, STAGES)
                    for index, (code, vtune) in enumerate(points)}
            boosted = pool.submit(driven, "driven_boost", ENVELOPE_CODE, ENVELOPE_VTUNE, 1,
                                  f_small[0] * ratio, STAGES)
            found = {key: steady(job.result(), inductance, resistance, f_small[index] * ratio)
                     for index, (key, job) in enumerate(jobs.items())}
            boost_point = steady(boosted.result(), inductance, resistance, found[(0, BANK_VTUNE)].frequency)
            measured = [job.result() for job in transistors]
            f_check, check_drift = check.result()

        # parameters
        base = found[(0, BANK_VTUNE)]
        small = printed(log, "small_c_on")
        parameters = {"l_tank": inductance, "r_tank": resistance, "c_core": base.c_core,
                      "c_load": float(np.mean([point.c_load for point in found.values()])),
                      "c_amp": float(np.mean([found[(code, BANK_VTUNE)].c_slope for code in CODES])),
                      "h_harm": float(np.mean([found[(code, BANK_VTUNE)].harmonic for code in CODES]))}
        for code in CODES[1:]:
            parameters[f"dc_code{code}"] = found[(code, BANK_VTUNE)].c_core - base.c_core
        for code, side in zip(VARACTOR_CODES, ("low", "high")):
            for number, vtune in enumerate(VTUNES, start=1):
                parameters[f"dc_var_{side}{number}"] = found[(code, vtune)].c_core - found[(code, BANK_VTUNE)].c_core
        g_tank, g_on, g_boost, g_off = (printed(log, f"small_{name}") for name in ("g_tank", "g_on", "g_boost", "g_off"))
        parameters.update({"a_ss": base.amplitude, "a_boost": boost_point.amplitude,
                           "sigma_on": growth_rate(g_on + g_tank, small),
                           "sigma_boost": growth_rate(g_boost + g_tank, small),
                           "sigma_off": growth_rate(g_off + g_tank, small),
                           "v_cm": float(environment("SIGNOFF_VDD")), "v_logic": vddd / 2})
        card = run_dir / "model_card.inc"
        card.write_text(f"* extracted by benches/model_agreement.py at {environment('SIGNOFF_CORNER')}\n"
                        + model_card("vco_card", parameters))

        # the model at each code, and its error against the transistors
        osdi = run_dir / "amecolpitts.osdi"
        compiled = subprocess.run(["openvaf", str(VERILOG_A), "-o", str(osdi)], capture_output=True, text=True)
        if compiled.returncode != 0 or not osdi.is_file():
            raise ValueError(f"openvaf failed: {compiled.stdout}{compiled.stderr}")
        model_path = simulate(run_dir / "model", model_deck(card, vddd), "model.txt",
                              SPICEINIT + (f"osdi {osdi}",))
        worst, model_drift, transistor_drift = 0.0, 0.0, 0.0
        for code, (f_transistor, drift) in zip(CODES, measured):
            f_model, residual = carrier(model_path, f"v(tp{code})", f"v(tn{code})", MODEL_WINDOW)
            error = f_model / f_transistor - 1
            worst = max(worst, abs(error))
            model_drift, transistor_drift = max(model_drift, abs(residual)), max(transistor_drift, abs(drift), abs(check_drift))
            print(f"code {code} vtune {COMPARE_VTUNE}: transistors {f_transistor / 1e9:.5f} GHz "
                  f"(drift {drift * 1e6:.0f} ppm), model {f_model / 1e9:.5f} GHz, error {error * 100:+.3f}%")
        for (code, vtune), point in found.items():
            print(f"driven code {code} vtune {vtune}: amplitude {point.amplitude:.3f} V, "
                  f"core {point.c_core * 1e15:.2f} fF, load {point.c_load * 1e15:.2f} fF, "
                  f"tank {point.frequency / 1e9:.5f} GHz")
        print(f"driven with boost: amplitude {boost_point.amplitude:.3f} V")

        # gain per 0.1 V step of the driven carriers, the worst code for each figure
        smallest, spread = np.inf, 0.0
        for code in VARACTOR_CODES:
            carriers = [found[(code, vtune)].frequency for vtune in GAIN_VTUNES]
            gains = np.diff(carriers) / np.diff(GAIN_VTUNES)
            low, ratio, step = tuning_gain(GAIN_VTUNES, carriers)
            smallest, spread = min(smallest, low), max(spread, ratio)
            print(f"gain code {code}: " + " ".join(f"{gain / 1e6:.1f}" for gain in gains)
                  + f" MHz/V, smallest {low / 1e6:.1f} from {GAIN_VTUNES[step]} V, spread {ratio:.2f}")
        corner = environment("SIGNOFF_CORNER")
        rows = [f"{corner},{code},{vtune},{found[(code, vtune)].frequency / 1e9:.6f}"
                for code in VARACTOR_CODES for vtune in GAIN_VTUNES]
        (run_dir / "driven_points.csv").write_text("# driven transistor carriers of benches/model_agreement.py\n"
                                                   "corner,code,vtune,f_ghz\n" + "\n".join(rows) + "\n")
        code, vtune = GAIN_CHECK
        f_top = measured[CODES.index(code)][0]
        f_driven = (found[(code, COMPARE_VTUNE)].frequency - found[(code, vtune)].frequency) / (COMPARE_VTUNE - vtune)
        f_free = (f_top - f_check) / (COMPARE_VTUNE - vtune)
        print(f"gain check code {code} from {vtune} to {COMPARE_VTUNE} V: free-running {f_free / 1e6:.2f} MHz/V "
              f"({f_check / 1e9:.5f} GHz at {vtune} V, drift {check_drift * 1e6:.0f} ppm), driven {f_driven / 1e6:.2f} MHz/V")
        print(f"small-signal to large-signal carrier ratio {ratio:.4f}")
        print("card: " + " ".join(f"{key}={value:.5g}" for key, value in parameters.items()))
        print(f"f_error_pct = {worst * 100:.3f}")
        print(f"gain_min_mhz_per_v = {smallest / 1e6:.2f}")
        print(f"gain_spread = {spread:.2f}")
        print(f"gain_check_free_mhz_per_v = {f_free / 1e6:.2f}")
        print(f"gain_check_driven_mhz_per_v = {f_driven / 1e6:.2f}")
        # residuals beside the figure: each run's carrier drift between the halves of its window
        print(f"transistor_drift_ppm = {transistor_drift * 1e6:.1f}")
        print(f"model_drift_ppm = {model_drift * 1e6:.1f}")
    except ValueError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
