import os
import re
import subprocess

CONFIG = "signoff/haltank.toml"
RUNS = "build/signoff/haltank.sim.{bench}/spec/{bench}"
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def simulate(bench, at=None, capture=False, jobs=None):
    """signoff sim of one bench at the typical corner, optionally over --at points."""
    command = ["signoff", "sim", CONFIG, bench, "--corner", "typ"]
    if at:
        command += ["--at", at]
    if jobs:
        command += ["-j", str(jobs)]
    if not capture:
        print(" ".join(command), flush=True)
    return subprocess.run(command, check=True, capture_output=capture, text=True)


def run_folder(bench, where=""):
    """Run folder of one point, where being signoff's 'name=value' list after the corner."""
    folder = "_".join(["typ"] + [token.replace("=", "_") for token in where.split()])
    return os.path.join(RUNS.format(bench=bench), folder)


def figures(folder):
    """Figures that a bench's post script printed, at full precision."""
    values = {}
    with open(os.path.join(folder, "post.log")) as handle:
        for line in handle:
            match = FIGURE.match(line.strip())
            if match:
                values[match.group(1)] = float(match.group(2))
    return values
