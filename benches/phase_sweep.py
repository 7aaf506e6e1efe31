import re
import subprocess
import sys

PERIOD_NS = 25.0
PHASES = 8


def main():
    print("EN phase sweep of the wakeup bench at tt, schematic, 8 phases of CLK_REF")
    print(f"{'phase (ns)':>10} {'t_settle_ns':>12} {'t_ready_ns':>11} {'released_by_trip':>17}")
    worst = None
    for step in range(PHASES):
        phase = 0.3 + step * PERIOD_NS / PHASES
        done = subprocess.run(["signoff", "sim", "signoff/amecolpitts.toml", "wakeup", "--corner", "tt", "--at", f"en_phase={phase:.3f}n"],
                              capture_output=True, text=True)
        line = next((text for text in done.stdout.splitlines() if text.startswith("wakeup tt")), "")
        figures = dict(re.findall(r"(\w+)=([-\d.e+]+)", line))
        if done.returncode or not {"t_settle_ns", "t_ready_ns", "released_by_trip"} <= figures.keys():
            print(f"{phase:10.3f} run failed: {(done.stdout + done.stderr).strip().splitlines()[-1:]}")
            return 1
        print(f"{phase:10.3f} {float(figures['t_settle_ns']):12.2f} {float(figures['t_ready_ns']):11.2f} {figures['released_by_trip']:>17}")
        if worst is None or float(figures["t_ready_ns"]) > worst[1]:
            worst = (phase, float(figures["t_ready_ns"]))
    print(f"worst phase {worst[0]:.3f} ns, READY {worst[1]:.2f} ns after EN")
    return 0


if __name__ == "__main__":
    sys.exit(main())
