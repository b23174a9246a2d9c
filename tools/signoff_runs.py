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


def printed_texts(path):
    """Every 'name = value' line of a log, as text, the last of each name."""
    texts = {}
    with open(path, errors="replace") as handle:
        for line in handle:
            match = FIGURE.match(line.strip())
            if match:
                texts[match.group(1)] = match.group(2)
    return texts


def figures(folder):
    """Figures that a bench's post script printed, at full precision."""
    return {name: float(text) for name, text in printed_texts(os.path.join(folder, "post.log")).items()}
