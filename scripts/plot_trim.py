#!/usr/bin/env python3
# Writes doc/img/vref_trim.png from benches/ref_trim.sp at tt, ss and ff (make plots).
import os
import re
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from netlists import leaf_netlists  # noqa: E402
from benchrun import BenchError  # noqa: E402

CORNERS = ("ss", "tt", "ff")
CODE_LINE = re.compile(r"^vref_code_(\d+)\s*=\s*([-+0-9.eE]+)\s*$", re.MULTILINE)


def trim_curve(corner, folder, netlist):
    result = subprocess.run(
        ["scripts/sim.sh", corner, "benches/ref_trim.sp", folder, netlist],
        capture_output=True, text=True, check=False,
    )
    if result.returncode != 0:
        sys.exit(f"ref_trim at {corner} failed:\n{result.stdout}{result.stderr}")
    points = sorted((int(code), float(volts)) for code, volts in CODE_LINE.findall(result.stdout))
    if [code for code, _ in points] != list(range(16)):
        sys.exit(f"ref_trim at {corner} did not print all 16 codes")
    return points


def main():
    try:
        _, netlist, kind = next(leaf for leaf in leaf_netlists() if leaf[0] == "ref")
    except BenchError as error:
        sys.exit(f"ERROR: {error}")
    print(f"ref: {netlist} ({kind})")
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for corner in CORNERS:
        points = trim_curve(corner, os.path.join("build", "plots", f"ref_trim_{corner}"), netlist)
        axes.plot([code for code, _ in points], [volts for _, volts in points], marker="o",
                  markersize=3, label=corner)
    axes.axhline(0.5, color="grey", linewidth=0.8, linestyle="--")
    axes.set_xlabel("trim code")
    axes.set_ylabel("vref (V)")
    axes.set_title(f"vref against trim code at 27 C, ref {kind}", fontsize=9)
    axes.legend(fontsize=8)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    os.makedirs(os.path.join("doc", "img"), exist_ok=True)
    figure.savefig(os.path.join("doc", "img", "vref_trim.png"))


if __name__ == "__main__":
    main()
