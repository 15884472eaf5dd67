#!/usr/bin/env python3
import argparse
import concurrent.futures
import os
import sys
import tomllib

import numpy

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import benchrun  # noqa: E402
import model  # noqa: E402
from benchrun import BenchError, parse_figures, single  # noqa: E402
from netlists import describe, leaf_netlists  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BUILD = os.path.join(ROOT, "build", "plots")
IMAGES = os.path.join(ROOT, "doc", "img")
MACRO_CONFIG = "signoff/witra.toml"
SEQUENCER = "netlist/witra_seq_cosim.sp"

SIZE = (5, 3.2)
STACKED_SIZE = (5, 4.2)
DPI = 100


# NETLISTS

def read_config(path):
    with open(os.path.join(ROOT, path), "rb") as handle:
        return tomllib.load(handle)


def corner(name):
    """The process, supplies and temperature of a locked corner."""
    config = read_config(MACRO_CONFIG)
    corners = list(config.get("corner", []))
    if "include" in config:
        corners += read_config(config["include"]).get("corner", [])
    for entry in corners:
        if entry["name"] == name:
            return entry
    raise BenchError(f"no corner {name} in {MACRO_CONFIG}")


class Run:
    """One run folder with the corner's header and the leaf cells."""

    def __init__(self, name, corner_name, leaves):
        self.corner = corner_name
        self.folder = os.path.join(BUILD, f"{name}_{corner_name}")
        os.makedirs(self.folder, exist_ok=True)
        for stale in os.listdir(self.folder):
            if stale.endswith((".txt", ".log")):
                os.remove(os.path.join(self.folder, stale))
        entry = corner(corner_name)
        self.vka = float(entry["params"]["vka"])
        self.header = os.path.join(self.folder, "header.sp")
        with open(self.header, "w") as handle:
            handle.write(f"* {corner_name}\n")
            handle.write(model.local_header(entry["process"], entry["vdd"], entry["temp"],
                                            self.vka))
            handle.write(".option seed=1\n")
        self.netlist = os.path.join(self.folder, "cells.sp")
        with open(self.netlist, "w") as handle:
            handle.writelines(f".include {os.path.join(ROOT, path)}\n" for _, path, _ in leaves)
        benchrun.write_spiceinit(self.folder)

    def deck(self, path, values=None):
        with open(os.path.join(ROOT, path)) as handle:
            body = benchrun.expand(handle.read(), ROOT, values or {})
        name = os.path.splitext(os.path.basename(path))[0]
        text = benchrun.compose(f"witra plot {name} at {self.corner}", self.header, self.netlist,
                                body, {})
        return benchrun.run_ngspice(text, self.folder, name)

    def trim(self):
        return benchrun.trim_search(ROOT, self.header, self.netlist, self.folder, {}, self.corner)

    def table(self, name):
        return read_table(os.path.join(self.folder, name))


class Table(dict):
    def __init__(self, path, columns):
        super().__init__(columns)
        self.path = path


def read_table(path):
    """The columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, by
    name. A missing, empty or ragged file is an error."""
    if not os.path.exists(path):
        raise BenchError(f"{path} was not written")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 3:
        raise BenchError(f"{path} holds no data")
    names, rows = lines[0], lines[1:]
    if any(len(row) != len(names) for row in rows):
        raise BenchError(f"{path} has rows of another width than its {len(names)} names")
    try:
        values = numpy.array(rows, dtype=float)
    except ValueError as error:
        raise BenchError(f"{path} holds a value that is not a number: {error}") from None
    if not numpy.all(numpy.isfinite(values)):
        raise BenchError(f"{path} holds a value that is not finite")
    return Table(path, {name: values[:, index] for index, name in enumerate(names)})


def printed(log, names):
    """{name: [values]} of the figures that a bench prints, leaving ngspice's own meas lines
    aside."""
    return {name: parse_figures(log, name).get(name, []) for name in names}


def column(table, name):
    if name not in table:
        raise BenchError(f"column {name} missing from {table.path}")
    return table[name]


# PLOTS

def pyplot():
    # matplotlib is imported here, so that the unit tests run where only make plots installs it
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot

    return matplotlib.pyplot


def finish(figure, name):
    figure.tight_layout()
    os.makedirs(IMAGES, exist_ok=True)
    path = os.path.join(IMAGES, f"{name}.png")
    figure.savefig(path, dpi=DPI)
    pyplot().close(figure)
    return os.path.relpath(path, ROOT)


def style(axes):
    axes.grid(True, linewidth=0.3)
    axes.tick_params(labelsize=8)


# WAKE-UP

def simulate_wake(leaves, corners):
    run = Run("wake", "tt", leaves)
    values = benchrun.sequenced_values(ROOT, run.folder, run.vka, SEQUENCER)
    code = benchrun.trim_search(ROOT, run.header, run.netlist, run.folder, values, run.corner)
    log = benchrun.run_trimmed(ROOT, "benches/plots/wake.sp", "wake", run.header, run.netlist,
                               run.folder, values, run.corner, code)
    raw = parse_figures(log, "raw_")
    figures = {"trim_code": code}
    figures.update(benchrun.wake_at_power_good(raw))
    figures["iin_peak_ma"] = single(raw, "raw_iin_peak") * 1e3
    marks = (single(raw, "raw_t_en") * 1e6, single(raw, "raw_t_pg") * 1e6)
    return {"corners": "tt", "figures": figures, "marks": marks, "waves": run.table("wake.txt")}


def draw_wake(data, text):
    waves, figures = data["waves"], data["figures"]
    time = column(waves, "time") * 1e6
    figure, (logic, rails, current) = pyplot().subplots(
        3, 1, sharex=True, figsize=STACKED_SIZE, gridspec_kw={"height_ratios": [1, 1.4, 1]})
    logic.plot(time, column(waves, "v(en)"), label="en")
    logic.plot(time, column(waves, "v(xdut.ref_en)"), label="ref_en", linewidth=0.8)
    logic.plot(time, column(waves, "v(power_good)"), label="power_good")
    logic.set_ylabel("V", fontsize=8)
    logic.legend(fontsize=7, loc="center right")
    rails.plot(time, column(waves, "v(vout_1v0)"), label="vout_1v0")
    rails.plot(time, column(waves, "v(vout_0v5)"), label="vout_0v5")
    rails.set_ylabel("V", fontsize=8)
    rails.legend(fontsize=7, loc="center right")
    current.plot(time, column(waves, "iin") * 1e3, label="from vin")
    current.set_ylabel("mA", fontsize=8)
    current.set_xlabel("time (us)", fontsize=8)
    current.legend(fontsize=7, loc="upper right")
    for axes in (logic, rails, current):
        style(axes)
        for mark in data["marks"]:
            axes.axvline(mark, color="grey", linewidth=0.6, linestyle=":")
    current.set_xlim(0, time[-1])
    logic.set_title(f"wake-up at tt, trim code {figures['trim_code']}: {figures['wake_us']:.1f} us"
                    f" from en to power_good\n{text}", fontsize=8)
    return finish(figure, "wake_up")


# LOAD STEP

def simulate_step(leaves, corners):
    run = Run("step", "tt", leaves)
    names = ("trim_code", "dip_mv", "overshoot_mv", "settle_rise_pct", "settle_fall_pct")
    raw = printed(run.deck("benches/plots/step.sp"), names)
    figures = {name: single(raw, name) for name in names}
    return {"corners": "tt", "figures": figures, "waves": run.table("step.txt")}


def draw_step(data, text):
    waves, figures = data["waves"], data["figures"]
    time = column(waves, "time") * 1e6
    figure, (upper, lower) = pyplot().subplots(
        2, 1, sharex=True, figsize=SIZE, gridspec_kw={"height_ratios": [1, 2.2]})
    upper.plot(time, column(waves, "@istep[current]") * 1e6, color="tab:orange")
    upper.set_ylabel("load (uA)", fontsize=8)
    lower.plot(time, column(waves, "v(vout_1v0)"))
    lower.set_ylabel("vout_1v0 (V)", fontsize=8)
    lower.set_xlabel("time (us)", fontsize=8)
    lower.ticklabel_format(axis="y", useOffset=False)
    for axes in (upper, lower):
        style(axes)
    lower.set_xlim(0, time[-1])
    upper.set_title(f"1.0 V load step at tt, trim code {figures['trim_code']:.0f}: "
                    f"{figures['dip_mv']:.1f} mV dip, {figures['overshoot_mv']:.1f} mV overshoot"
                    f"\n{text}", fontsize=8)
    return finish(figure, "step_1v0")


# LOOP GAINS

LOOPS = (
    ("1.0 V", "1v0", ("0", "500u"), ("0 uA", "500 uA")),
    ("0.5 V", "0v5", ("0", "50u"), ("0 uA", "50 uA")),
)


def simulate_loops(leaves, corners):
    curves, figures = [], {}
    for rail, suffix, loads, labels in LOOPS:
        run = Run(f"ac_{suffix}", "tt", leaves)
        raw = printed(run.deck(f"benches/plots/ac_{suffix}.sp"), ("trim_code", "pm_deg", "ugf_hz"))
        margins, crossovers = raw.get("pm_deg", []), raw.get("ugf_hz", [])
        if len(margins) != len(loads) or len(crossovers) != len(loads):
            raise BenchError(f"ac_{suffix} printed {len(margins)} margins and {len(crossovers)}"
                             f" crossovers for {len(loads)} loads")
        figures[f"trim_code_{suffix}"] = single(raw, "trim_code")
        for load, label, margin, crossover in zip(loads, labels, margins, crossovers):
            curves.append((f"{rail}, {label}", margin, crossover, run.table(f"loop_{load}.txt")))
            figures[f"pm_deg_{suffix}_{load}"] = margin
            figures[f"ugf_hz_{suffix}_{load}"] = crossover
    return {"corners": "tt", "figures": figures, "curves": curves}


def draw_loops(data, text):
    figure, (magnitude, phase) = pyplot().subplots(2, 1, sharex=True, figsize=STACKED_SIZE)
    for label, margin, crossover, loop in data["curves"]:
        frequency = column(loop, "frequency")
        angle = column(loop, "loop_phase")
        line, = magnitude.semilogx(frequency, column(loop, "loop_db"), linewidth=1,
                                   label=f"{label}: {margin:.1f} deg at {crossover / 1e3:.2f} kHz")
        color = line.get_color()
        at_crossover = numpy.interp(numpy.log10(crossover), numpy.log10(frequency), angle)
        magnitude.plot(crossover, 0, "o", color=color, markersize=3)
        phase.semilogx(frequency, angle, linewidth=1, color=color)
        phase.plot(crossover, at_crossover, "o", color=color, markersize=3)
        phase.vlines(crossover, -180, at_crossover, color=color, linewidth=0.8)
    magnitude.axhline(0, color="grey", linewidth=0.6)
    phase.axhline(-180, color="grey", linewidth=0.6)
    magnitude.set_ylabel("loop gain (dB)", fontsize=8)
    phase.set_ylabel("phase (deg)", fontsize=8)
    phase.set_xlabel("frequency (Hz)", fontsize=8)
    magnitude.set_ylim(bottom=-60)
    phase.set_ylim(-200, 20)
    magnitude.legend(fontsize=6.5, loc="lower left")
    for axes in (magnitude, phase):
        style(axes)
    magnitude.set_title(f"loop gains at tt, phase margin marked at crossover\n{text}", fontsize=8)
    return finish(figure, "loop_gain")


# LINE REGULATION

LINE_LOADS = (("0", "0 uA"), ("500u", "500 uA"))


def simulate_line(leaves, corners):
    run = Run("line", "tt", leaves)
    raw = printed(run.deck("benches/plots/line.sp"), ("trim_code", "reg_mv_per_v"))
    regulation = raw.get("reg_mv_per_v", [])
    if len(regulation) != len(LINE_LOADS):
        raise BenchError(f"line printed {len(regulation)} regulation figures for"
                         f" {len(LINE_LOADS)} loads")
    figures = {"trim_code": single(raw, "trim_code")}
    sweeps = []
    for (load, label), figure_mv in zip(LINE_LOADS, regulation):
        sweeps.append((label, figure_mv, run.table(f"line_{load}.txt")))
        figures[f"reg_mv_per_v_{load}"] = figure_mv
    return {"corners": "tt", "figures": figures, "sweeps": sweeps}


def draw_line(data, text):
    figure, axes = pyplot().subplots(figsize=SIZE)
    for label, figure_mv, sweep in data["sweeps"]:
        axes.plot(column(sweep, "v-sweep"), column(sweep, "v(vout_1v0)") * 1e3,
                  label=f"{label}: {figure_mv * 1e3:.1f} uV/V")
    axes.set_xlabel("vin source (V)", fontsize=8)
    axes.set_ylabel("vout_1v0 (mV)", fontsize=8)
    axes.ticklabel_format(axis="y", useOffset=False)
    axes.legend(fontsize=7)
    style(axes)
    axes.set_title(f"1.0 V line regulation at tt, trim code {data['figures']['trim_code']:.0f}"
                   f"\n{text}", fontsize=8)
    return finish(figure, "line_1v0")


# REFERENCE OVER TEMPERATURE

def simulate_vref(leaves, corners):
    curves, figures = [], {}
    for corner_name in corners:
        run = Run("ref_temp", corner_name, leaves)
        code = run.trim()
        run.deck("benches/plots/ref_temp.sp", {"$CODE": str(code)})
        figures[f"trim_code_{corner_name}"] = code
        for shown in dict.fromkeys((8, code)):
            sweep = run.table(f"ref_temp_{shown}.txt")
            temperature = column(sweep, "temp-sweep")
            vref = column(sweep, "v(vref)")
            drift = (vref.max() - vref.min()) / numpy.interp(27, temperature, vref) / 70 * 1e6
            curves.append((corner_name, shown, shown == code, drift, temperature, vref))
            figures[f"vref_tc_ppm_{corner_name}_code_{shown}"] = drift
    return {"corners": ", ".join(corners), "figures": figures, "curves": curves}


def draw_vref(data, text):
    figure, axes = pyplot().subplots(figsize=SIZE)
    colors = {}
    for corner_name, code, trimmed, drift, temperature, vref in data["curves"]:
        kind = "trimmed" if trimmed else "untrimmed"
        line, = axes.plot(temperature, vref, "-" if trimmed else "--",
                          color=colors.get(corner_name), linewidth=1,
                          label=f"{corner_name}, code {code} ({kind}): {drift:.0f} ppm/C")
        colors[corner_name] = line.get_color()
    axes.set_xlabel("temperature (C)", fontsize=8)
    axes.set_ylabel("vref (V)", fontsize=8)
    low, high = axes.get_ylim()
    axes.set_ylim(low, high + 0.45 * (high - low))
    axes.legend(fontsize=6, ncol=2, loc="upper center")
    style(axes)
    axes.set_title(f"vref against temperature at each process corner\n{text}", fontsize=8)
    return finish(figure, "vref_temp")


# RUNS

PLOTS = {
    "wake": (simulate_wake, draw_wake, "wake_up"),
    "step": (simulate_step, draw_step, "step_1v0"),
    "loops": (simulate_loops, draw_loops, "loop_gain"),
    "line": (simulate_line, draw_line, "line_1v0"),
    "vref": (simulate_vref, draw_vref, "vref_temp"),
}
ERRORS = (BenchError, KeyError, OSError, ValueError)


def main(argv):
    parser = argparse.ArgumentParser(prog="plot_datasheet.py")
    parser.add_argument("plots", nargs="*",
                        help=f"plots to make, of {', '.join(PLOTS)} (default: all)")
    parser.add_argument("--jobs", type=int, default=2, help="simulations at a time (default 2)")
    parser.add_argument("--corners", default="tt,ss,ff",
                        help="corners of the vref plot (default tt,ss,ff)")
    options = parser.parse_args(argv[1:])
    names = options.plots or list(PLOTS)
    unknown = [name for name in names if name not in PLOTS]
    if unknown:
        parser.error(f"unknown plot {', '.join(unknown)}")
    corners = options.corners.split(",")
    try:
        leaves = leaf_netlists()
        for corner_name in corners:
            corner(corner_name)
    except ERRORS as error:
        print(f"ERROR: {error}", file=sys.stderr)
        return 1
    text = describe(leaves)
    print(f"netlists: {text}")
    for cell, path, kind in leaves:
        print(f"  {cell}: {path} ({kind})")

    # Simulations run in parallel, and pyplot, which is not thread-safe, draws in this thread.
    failed = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=options.jobs) as pool:
        jobs = {name: pool.submit(PLOTS[name][0], leaves, corners) for name in names}
        for name in names:
            draw, image = PLOTS[name][1], PLOTS[name][2]
            try:
                data = jobs[name].result()
                path = draw(data, text)
            except ERRORS as error:
                failed.append(name)
                print(f"ERROR: plot {name} failed: {error}", file=sys.stderr)
                stale = os.path.join(IMAGES, f"{image}.png")
                if os.path.exists(stale):
                    os.remove(stale)
                continue
            listed = ", ".join(f"{key} = {value:.4g}" for key, value in data["figures"].items())
            print(f"wrote {path} ({data['corners']}, {text}): {listed}", flush=True)
    if failed:
        print(f"ERROR: {len(failed)} of {len(names)} plots failed: {', '.join(failed)}",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
