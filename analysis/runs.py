import os
import re
import subprocess
from pathlib import Path

SPICEINIT = ("set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set ngbehavior=hsa")
PROBLEM = re.compile(r"\berror\b|timestep too small|aborted|interrupted|mismatched", re.IGNORECASE)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise ValueError(f"{name} is not set")
    return value


def render(template, values):
    text = Path(template).read_text()
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    left = sorted(set(re.findall(r"@[A-Z_]+@", text)))
    if left:
        raise ValueError(f"{Path(template).name}: no value for {' '.join(left)}")
    return text


def simulate(folder, text, output, spiceinit=SPICEINIT, timeout=1800):
    """Runs deck.sp in its own folder and returns the path of its output, or of its log without one."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(spiceinit) + "\n")
    (folder / "deck.sp").write_text(text)
    if output:
        (folder / output).unlink(missing_ok=True)
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=timeout)
    except FileNotFoundError:
        raise ValueError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise ValueError(f"{folder.name}: ngspice took more than {timeout} s") from None
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    for line in log.splitlines():
        if PROBLEM.search(line):
            raise ValueError(f"{folder.name}: ngspice reported '{line.strip()}'")
    if done.returncode != 0:
        raise ValueError(f"{folder.name}: ngspice exited with {done.returncode}")
    if output and not (folder / output).is_file():
        raise ValueError(f"{folder.name}: ngspice wrote no {output}")
    return folder / (output or "run.log")
