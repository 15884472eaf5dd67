#!/usr/bin/env python3
import math
import os
import re
import subprocess
import sys

FIGURE_LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*?)\s*$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")

CLOCK_PERIOD_S = 1 / 1.28e6
NOMINAL_1V0 = 1.0
NOMINAL_0V5 = 0.5

OSDI_FILES = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")

SEQ_CELLS = "build/seq/witra_seq_cells.sp"
IQ_LOGIC_DECK = "benches/iq_logic.sp"
FIXTURE_DECKS = ("iq",)
FLOP_CELL = re.compile(r"^X\S*\s.*\ssg13g2_(dfrbp|dfrbpq|sdfbbp)_\d+\s*$", re.IGNORECASE)


class BenchError(RuntimeError):
    pass


# PARSING

def parse_figures(text, prefix):
    """Return {name: [values]} for every 'name = number' line whose name starts with prefix.

    Such a line whose value is not a number is an error, because a figure that cannot be
    read must never pass as missing or zero. ngspice's own meas lines use other names.
    """
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if not match or not match.group(1).startswith(prefix):
            continue
        name, value = match.groups()
        if not NUMBER.match(value):
            raise BenchError(f"unreadable figure line: {line.strip()!r}")
        figures.setdefault(name, []).append(float(value))
    return figures


def single(figures, name):
    values = figures.get(name)
    if not values:
        raise BenchError(f"figure {name} missing from the simulation output")
    if len(values) != 1:
        raise BenchError(f"figure {name} printed {len(values)} times, expected once")
    return values[0]


def trim_bits(code):
    if not isinstance(code, int) or not 0 <= code <= 15:
        raise BenchError(f"trim code {code!r} is not a whole number from 0 to 15")
    return [(code >> bit) & 1 for bit in range(4)]


# FIGURES

def rail_error_pct(volts, nominal):
    if nominal <= 0:
        raise BenchError("nominal rail voltage must be positive")
    return abs(volts - nominal) / nominal * 100


def above_pct(volts, nominal):
    """Signed distance above nominal, in percent; negative when the rail stays below it."""
    if nominal <= 0:
        raise BenchError("nominal rail voltage must be positive")
    return (volts - nominal) / nominal * 100


def worst_rail_error_pct(readings):
    """Largest error of (volts, nominal) pairs, in percent."""
    if not readings:
        raise BenchError("no rail readings")
    return max(rail_error_pct(volts, nominal) for volts, nominal in readings)


def excursion_pct(highest, lowest_after_pg, nominal):
    """Largest distance from nominal, in percent: above it at any time, below it once
    power_good has risen (a rail is still ramping up before that)."""
    above = rail_error_pct(highest, nominal) if highest > nominal else 0.0
    below = rail_error_pct(lowest_after_pg, nominal) if lowest_after_pg < nominal else 0.0
    return max(above, below)


def wake_at_power_good(raw):
    t_en = single(raw, "raw_t_en")
    t_pg = single(raw, "raw_t_pg")
    if t_pg <= t_en:
        raise BenchError(f"power_good rose at {t_pg} s, before enable at {t_en} s")
    return {
        "wake_us": (t_pg - t_en) * 1e6,
        "pg_err_pct": worst_rail_error_pct(
            [(single(raw, "raw_v1_pg"), NOMINAL_1V0), (single(raw, "raw_v5_pg"), NOMINAL_0V5)]
        ),
    }


def cycle_figures(raw):
    figures = wake_at_power_good(raw)
    settled = [
        (single(raw, f"raw_v1_{point}"), NOMINAL_1V0) for point in ("light", "full", "back")
    ] + [
        (single(raw, f"raw_v5_{point}"), NOMINAL_0V5) for point in ("light", "full", "back")
    ]
    t_ref_off = single(raw, "raw_t_ref_off")
    pg_low = max(single(raw, "raw_t_pg1_low"), single(raw, "raw_t_pg5_low"))
    figures.update({
        "settled_err_pct": worst_rail_error_pct(settled),
        "iin_peak_ma": single(raw, "raw_iin_peak") * 1e3,
        "ika_off_ua": single(raw, "raw_ika_off") * 1e6,
        "pg_fall_cycles": max(pg_low - t_ref_off, 0.0) / CLOCK_PERIOD_S,
        "pg_on_min_frac": single(raw, "raw_pg_on_frac"),
        "v1_peak_pct": above_pct(single(raw, "raw_v1_peak_wake"), NOMINAL_1V0),
        "wake_peak_pct": max(
            above_pct(single(raw, "raw_v1_peak_wake"), NOMINAL_1V0),
            above_pct(single(raw, "raw_v5_peak_wake"), NOMINAL_0V5),
        ),
        "release_peak_pct": max(
            above_pct(single(raw, "raw_v1_peak_release"), NOMINAL_1V0),
            above_pct(single(raw, "raw_v5_peak_release"), NOMINAL_0V5),
        ),
    })
    return figures


def wake_figures(raw):
    figures = wake_at_power_good(raw)
    figures["settled_err_pct"] = worst_rail_error_pct(
        [(single(raw, "raw_v1_end"), NOMINAL_1V0), (single(raw, "raw_v5_end"), NOMINAL_0V5)]
    )
    figures["iin_peak_ma"] = single(raw, "raw_iin_peak") * 1e3
    return figures


def mode_figures(raw):
    """A wake in an unusual order of supplies and enable: error at power_good and the
    excursion of each rail."""
    figures = wake_at_power_good(raw)
    figures["v1_excursion_pct"] = excursion_pct(
        single(raw, "raw_v1_max"), single(raw, "raw_v1_min_after"), NOMINAL_1V0
    )
    figures["v5_excursion_pct"] = excursion_pct(
        single(raw, "raw_v5_max"), single(raw, "raw_v5_min_after"), NOMINAL_0V5
    )
    return figures


def count_flops(text):
    """Number of flop instances in a standard-cell SPICE netlist."""
    flops = sum(1 for line in text.splitlines() if FLOP_CELL.match(line.strip()))
    if flops == 0:
        raise BenchError("no flop instance in the standard-cell netlist")
    return flops


def iq_figures(raw):
    """The analog core at its operating point, plus the sequencer's kit cells: its static input
    and output buffers, the clock input buffer, and one measured kit flop scaled by the flop
    count of the synthesised netlist, which stands in for the flops' clock current."""
    analog = single(raw, "raw_i_vin") + single(raw, "raw_i_vka_analog")
    buffers = single(raw, "raw_i_vka_logic")
    clock_buffer = single(raw, "raw_i_clock_buffer")
    flops = single(raw, "raw_seq_flops")
    flop = single(raw, "raw_i_flop")
    if flop <= 0:
        raise BenchError(f"stand-in flop current {flop} A is not positive")
    if clock_buffer <= 0:
        raise BenchError(f"clock buffer current {clock_buffer} A is not positive")
    clock = flop * flops
    logic = buffers + clock_buffer + clock
    return {
        "iq_analog_ua": analog * 1e6,
        "iq_logic_ua": logic * 1e6,
        "iq_flop_standin_ua": clock * 1e6,
        "iq_clock_buffer_ua": clock_buffer * 1e6,
        "iq_ua": (analog + logic) * 1e6,
    }


def pd_figures(raw):
    return {
        "ipd_ua": single(raw, "raw_i_vin") * 1e6,
        "vout_1v0_off_mv": single(raw, "raw_v1_off") * 1e3,
        "vout_0v5_off_mv": single(raw, "raw_v5_off") * 1e3,
    }


BENCHES = {
    "cycle": ("benches/cycle.sp", "netlist/witra_seq_cosim.sp", cycle_figures),
    "iq": ("benches/iq.sp", "netlist/witra_seq_cosim.sp", iq_figures),
    "pd": ("benches/pd.sp", "netlist/witra_seq_cosim.sp", pd_figures),
    "wake_full": ("benches/wake_full.sp", "netlist/witra_seq_cosim.sp", wake_figures),
    "vin_late": ("benches/vin_late.sp", "netlist/witra_seq_cosim.sp", mode_figures),
    "repower": ("benches/repower.sp", "netlist/witra_seq_cosim.sp", mode_figures),
}


# DECKS

def expand(text, root, values):
    text = text.replace("$ROOT", root)
    for key, value in values.items():
        text = text.replace(key, value)
    return text


def compose(title, header, netlist, body, params):
    lines = [f"* {title}", f".include {header}", f".include {netlist}"]
    lines += [f".param {name}={value}" for name, value in params.items()]
    return "\n".join(lines) + "\n" + body


def write_spiceinit(folder):
    models = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    for name in OSDI_FILES:
        path = os.path.join(models, name)
        if not os.path.exists(path):
            raise BenchError(f"compiled model {path} missing")
        lines.append(f"osdi {path}")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def run_ngspice(deck, folder, name):
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    result = subprocess.run(
        ["ngspice", "-b", path], cwd=folder, capture_output=True, text=True, check=False
    )
    log = result.stdout + result.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(log)
    # After a failed operating point a deck goes on with its readings missing, and a search can
    # take that for an answer, so any error line of ngspice's fails the run.
    if result.returncode != 0 or re.search(r"^(ERROR|Error)\b", log, re.MULTILINE):
        tail = "\n".join(log.splitlines()[-15:])
        raise BenchError(f"ngspice run {name} failed (exit {result.returncode}):\n{tail}")
    return log


def sequenced_values(root, folder, vka, sequencer):
    """Write the run folder's .spiceinit and sequencer copy, and return the placeholders of a
    whole-macro deck."""
    write_spiceinit(folder)
    sequencer_path = os.path.join(root, sequencer)
    if not os.path.exists(sequencer_path):
        raise BenchError(f"{sequencer} missing; build it with make seq-models")
    with open(sequencer_path) as handle:
        sequencer_text = expand(handle.read(), root, {})
    sequencer_copy = os.path.join(folder, "sequencer.sp")
    with open(sequencer_copy, "w") as handle:
        handle.write(sequencer_text)
    return {
        "$VKAHALF": f"{vka / 2:.6g}",
        "$SEQ_NETLIST": sequencer_copy,
        "$STDCELLS": os.path.join(
            os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "spice",
            "sg13g2_stdcell.spice",
        ),
    }


def trim_search(root, header, netlist, folder, values, corner):
    """The trim code that benches/trim.sp picks at this corner."""
    with open(os.path.join(root, "benches/trim.sp")) as handle:
        trim_body = expand(handle.read(), root, values)
    trim_log = run_ngspice(
        compose(f"witra trim search at {corner}", header, netlist, trim_body, {}),
        folder, "trim",
    )
    code = single(parse_figures(trim_log, "trim_code"), "trim_code")
    if code != int(code):
        raise BenchError(f"trim code {code} is not whole")
    return int(code)


def run_trimmed(root, deck_path, name, header, netlist, folder, values, corner, code):
    """One whole-macro deck at a trim code; returns its log."""
    bits = trim_bits(code)
    values = dict(values)
    values.update({f"$TRIM{bit}": str(bits[bit]) for bit in range(4)})
    with open(os.path.join(root, deck_path)) as handle:
        body = expand(handle.read(), root, values)
    # the fixture's decks set the trim code with alterparam, since a .param line here would
    # be overridden by the fixture's own
    params = {} if name in FIXTURE_DECKS else {f"trim{bit}": bits[bit] for bit in range(4)}
    return run_ngspice(
        compose(f"witra {name} at {corner}", header, netlist, body, params),
        folder, name,
    )


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: benchrun.py {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    deck_path, sequencer, derive = BENCHES[argv[1]]
    root = os.getcwd()
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = os.environ["SIGNOFF_DIR"]
        vka = float(os.environ["SIGNOFF_VKA"])
        corner = os.environ.get("SIGNOFF_CORNER", "run")
        values = sequenced_values(root, folder, vka, sequencer)
        code = trim_search(root, header, netlist, folder, values, corner)
        log = run_trimmed(root, deck_path, argv[1], header, netlist, folder, values, corner, code)
        raw = parse_figures(log, "raw_")
        if argv[1] == "iq":
            cells_path = os.path.join(root, SEQ_CELLS)
            if not os.path.exists(cells_path):
                raise BenchError(f"{SEQ_CELLS} missing; build it with make seq-models")
            with open(cells_path) as handle:
                raw["raw_seq_flops"] = [float(count_flops(handle.read()))]
            with open(os.path.join(root, IQ_LOGIC_DECK)) as handle:
                logic_body = expand(handle.read(), root, values)
            logic_log = run_ngspice(
                compose(f"witra iq logic part at {corner}", header, netlist, logic_body, {}),
                folder, "iq_logic",
            )
            raw.update(parse_figures(logic_log, "raw_"))
        figures = derive(raw)
    except (BenchError, KeyError, OSError, ValueError) as error:
        print(f"ERROR: {error}", file=sys.stderr)
        return 1

    print(f"trim_code = {code}")
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"ERROR: figure {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
