#!/usr/bin/env python3
import argparse
import concurrent.futures
import math
import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import benchrun  # noqa: E402
from benchrun import BenchError, parse_figures, single  # noqa: E402
from netlists import cell_netlist, describe, leaf_netlists  # noqa: E402

CELLS = ("ref", "ota", "pass_1v0", "pass_0v5", "div", "pgcmp", "ovcmp", "pgwin", "uvlo", "lvlshift", "discharge", "softstart")
MODEL_SOURCES = ("tests/model/tb_witra_model.sv", "model/witra_model.sv", "rtl/witra_seq.sv")

# bench loads, the same in benches/model/rails.sp and benches/model/wake.sp
LOAD_1V0_F = 100e-9
LOAD_0V5_F = 10e-9
WAKE_LOAD_A = 0.0

# crossing levels of benches/model/rails.sp, as fractions of the final value
RAMP_LOW = 0.1
RAMP_HIGH = 0.7
TAIL_FRACTION = 0.3
NO_TAIL_S = 1e-9  # settling time constant of a rail that overshoots at the knee
START_SLACK_S = 1e-6  # extrapolated ramp start allowed before the shifter edge
OVERSHOOT_V = 1e-4  # peak over the final value that counts as an overshoot, as in rails.sp
FALL_WINDOW_S = 30e-6  # the fall after a peak in benches/model/sequenced.sp
NOT_MEASURED = -1.0  # what the model benches print for a crossing they did not reach
REF_EDGE_S = 2e-6  # ref_en in benches/model/sequenced.sp
SEQUENCED_TAIL_S = 120e-6  # run of benches/model/sequenced.sp after the 0.5 V enable
OPEN_WINDOW_RATIO = 2.0  # over-voltage trip of the first model wake, out of every rail's reach

WAKE_LIMIT_US = 200.0
RAIL_LIMIT_PCT = 3.0
SWEEP_TEMPS = range(0, 75, 5)


# BLOCK FIGURES

def ordered(names_and_times):
    """Raise unless the (name, seconds) pairs are in strictly rising time order."""
    for (first, early), (second, late) in zip(names_and_times, names_and_times[1:]):
        if not late > early:
            raise BenchError(f"{second} at {late} s does not follow {first} at {early} s")


def trip_ratios(raw, t_en, name, prefix, reference, low, high):
    """Trip and release of one comparator on the ramp of benches/model/ref.sp, each as the ratio
    of its input to its reference there. Both lie between low and high, the release under the
    trip."""
    ordered([("enable", t_en), (f"{name} trip", single(raw, f"raw_t_{prefix}rise")),
             (f"{name} release", single(raw, f"raw_t_{prefix}fall"))])
    rise, fall = (single(raw, f"raw_vinp_{prefix}{edge}")
                  / single(raw, f"raw_{reference}_{prefix}{edge}") for edge in ("rise", "fall"))
    if not low < fall < rise < high:
        raise BenchError(f"{name} trips out of order, rising {rise}, falling {fall}")
    return rise, fall


def ref_parameters(raw):
    vref = single(raw, "raw_vref")
    vtap = single(raw, "raw_vtap")
    if not 0.35 < vref < 0.65 or not 0 < vtap < vref:
        raise BenchError(f"reference out of range, vref {vref} V, vtap {vtap} V")
    t_en = single(raw, "raw_t_en")
    ordered([("enable", t_en), ("vref at 90 %", single(raw, "raw_t_vref"))])
    ordered([("enable", t_en), ("ready", single(raw, "raw_t_ready"))])
    rise_ratio, fall_ratio = trip_ratios(raw, t_en, "power-good", "", "vtap", 0.8, 1.2)
    ordered([("step up", single(raw, "raw_t_step_up")),
             ("comparator rise", single(raw, "raw_t_step_rise")),
             ("step down", single(raw, "raw_t_step_down")),
             ("comparator fall", single(raw, "raw_t_step_fall"))])
    vhi = single(raw, "raw_vhi")
    if not vref < vhi < 1.1 * vref:
        raise BenchError(f"over-voltage tap {vhi} V out of range against vref {vref} V")
    over_rise, over_fall = trip_ratios(raw, t_en, "over-voltage", "ov_", "vhi", 0.95, 1.05)
    discharge_rise, discharge_fall = trip_ratios(raw, t_en, "discharge", "dis_", "vref", 0.95, 1.05)
    return {
        "REF_VREF_V": vref,
        "DIS_RAMP_RISE_RATIO": discharge_rise,
        "DIS_RAMP_FALL_RATIO": discharge_fall,
        "REF_TAP_RATIO": vtap / vref,
        "REF_VHI_RATIO": vhi / vref,
        "OV_RISE_RATIO": over_rise,
        "OV_FALL_RATIO": over_fall,
        "REF_START_S": single(raw, "raw_t_vref") - t_en,
        "REF_READY_DELAY_S": single(raw, "raw_t_ready") - t_en,
        "CMP_RISE_RATIO": rise_ratio,
        "CMP_FALL_RATIO": fall_ratio,
        "CMP_RISE_DELAY_S": single(raw, "raw_t_step_rise") - single(raw, "raw_t_step_up"),
        "CMP_FALL_DELAY_S": single(raw, "raw_t_step_fall") - single(raw, "raw_t_step_down"),
    }


def rail_parameters(raw, rail, cap_f, load_a, regulated=None):
    """Start delay, charging current, knee and settling of one rail from its crossings.

    rail is 1 or 5, as in the names of benches/model/rails.sp. The charging current is net of
    the rail's own bleed, because the bench has no other load. regulated is the rail's value
    from vref, given only for benches/model/sequenced.sp, whose overshoot is taken with its
    fall after the peak.
    """
    final = single(raw, f"raw_v{rail}_end")
    knee = single(raw, f"raw_v{rail}_knee")
    peak = single(raw, f"raw_v{rail}_peak")
    if not RAMP_HIGH * final < knee:
        raise BenchError(f"rail v{rail} knee {knee} V under {RAMP_HIGH} of {final} V")
    # A rail that is at or above its final value at the knee, or rises past it afterwards,
    # overshoots, and the model takes it as a ramp straight to the final value, with no tail.
    # In the sequenced bench that value is the peak, from which the rail falls at its bleed
    # current until it is back at its regulated value.
    overshoot = knee >= final or peak > final + OVERSHOOT_V
    top = final
    bleed = 0.0
    if regulated is not None and peak > final + OVERSHOOT_V:
        start = single(raw, f"raw_v{rail}_fall_start")
        end = single(raw, f"raw_v{rail}_fall_end")
        top = peak
        # A rail that peaks too late for the fall window (the end of a slow soft-start ramp)
        # is held at its peak.
        if start != NOT_MEASURED or end != NOT_MEASURED:
            if not 0 < end < start:
                raise BenchError(
                    f"rail v{rail} does not fall after its peak ({start} V, then {end} V)")
            bleed = (start - end) / FALL_WINDOW_S * cap_f
    names = ("en", "h", "10", "70", "knee") + (() if overshoot else ("tail",))
    times = [(name, single(raw, f"raw_t{rail}_{name}")) for name in names]
    ordered(times)
    t_en, t_shifted, t_low, t_high, t_knee = (value for _, value in times[:5])
    slope = (RAMP_HIGH - RAMP_LOW) * final / (t_high - t_low)
    start = t_low - RAMP_LOW * final / slope - t_shifted
    # A ramp that starts fast and is then held by its current limit extrapolates to a start a
    # little before the shifter edge; the model starts it at the edge.
    if start < -START_SLACK_S:
        raise BenchError(f"rail v{rail} rises {-start} s before its level shifter switches")
    start = max(start, 0.0)
    name = {1: "RAIL_1V0", 5: "RAIL_0V5"}[rail]
    # Past the knee the rail follows its soft-start ramp up to 95 % of its final value, where
    # that is measured; a follow current of zero leaves the one-time-constant settling.
    follow = 0.0
    t_95 = single(raw, f"raw_t{rail}_95") if f"raw_t{rail}_95" in raw else NOT_MEASURED
    if t_95 != NOT_MEASURED:
        if not t_95 > t_knee:
            raise BenchError(f"rail v{rail} reaches 95 % at {t_95} s, not after its knee {t_knee} s")
        follow = (0.95 * final - knee) / (t_95 - t_knee) * cap_f
    return {
        f"SHIFT_DELAY_{name[5:]}_S": t_shifted - t_en,
        f"{name}_START_S": start,
        f"{name}_CHARGE_A": slope * cap_f,
        f"{name}_FOLLOW_A": follow,
        f"{name}_KNEE_V": min(knee, top),
        f"{name}_TAU_S": NO_TAIL_S if overshoot
        else (times[5][1] - t_knee) / math.log(1 / (1 - TAIL_FRACTION)),
        f"{name}_FINAL_V": top,
        f"{name}_BLEED_A": bleed,
        f"{name}_REGULATED_V": top if regulated is None else min(regulated, top),
        f"{name}_CAP_F": cap_f,
        f"{name}_LOAD_A": load_a,
    }


def rails_parameters(raw, sequenced=False):
    ratio = single(raw, "raw_vfb_end") / single(raw, "raw_v1_end")
    if not 0.4 < ratio < 0.6:
        raise BenchError(f"divider ratio {ratio} out of range")
    vref = single(raw, "raw_vref_end") if sequenced else None
    params = rail_parameters(raw, 1, LOAD_1V0_F, WAKE_LOAD_A, None if vref is None else vref / ratio)
    params.update(rail_parameters(raw, 5, LOAD_0V5_F, WAKE_LOAD_A, vref))
    params["DIVIDER_RATIO"] = ratio
    return params


def window_parameters(raw, rise, fall):
    """Over-voltage trip and release of each rail's comparator, as ratios to vhi.

    Where a rail's comparator switched in benches/model/sequenced.sp, its trips are read there,
    at the rail; otherwise they are rise and fall, read on the ramp of benches/model/ref.sp.
    """
    vhi = single(raw, "raw_vhi_end")
    params = {}
    for rail, name, node in ((1, "1V0", "vfb"), (5, "0V5", "v5")):
        rail_rise, rail_fall = rise, fall
        t_over = single(raw, f"raw_t{rail}_over")
        if t_over > 0:
            rail_rise = single(raw, f"raw_{node}_over") / vhi
            t_clear = single(raw, f"raw_t{rail}_clear")
            if t_clear > 0:
                ordered([("over-voltage trip", t_over), ("over-voltage release", t_clear)])
                rail_fall = single(raw, f"raw_{node}_clear") / vhi
        if not 0.95 < rail_fall < rail_rise < 1.05:
            raise BenchError(f"rail v{rail} over-voltage trips out of order, rising {rail_rise}, "
                             f"falling {rail_fall}")
        params[f"OV_{name}_RISE_RATIO"] = rail_rise
        params[f"OV_{name}_FALL_RATIO"] = rail_fall
    return params


def discharge_levels(raw, rise, fall):
    """Set and clear levels of the 0.5 V rail's discharge, as ratios of the rail to vref.

    Where the discharge comparator switched in benches/model/sequenced.sp, the levels are the
    rail's voltage there. Otherwise they come from rise and fall, its trips on the ramp of
    benches/model/ref.sp, which compare the bleed tap with vref, over the tap's ratio.
    """
    vref = single(raw, "raw_vref_end")
    tap = single(raw, "raw_tap5_end") / single(raw, "raw_v5_end")
    if not 0.9 < tap < 1.0:
        raise BenchError(f"bleed tap at {tap} of the 0.5 V rail")
    level_rise, level_fall = rise / tap, fall / tap
    t_set = single(raw, "raw_t5_dis")
    if t_set > 0:
        # A comparator that sets only at the peak is taken as set on the way up, at its ramp
        # level but under the peak, because the model's sink acts only once the pass device is
        # off, from the peak. Where the sink itself ends the rise, the set lands a few ns before
        # the peak's sample at the peak's voltage, so it counts as on the way up only when the
        # rail there is also clearly under the peak. Read at the rail, such a level would sit
        # over the model's own peak, whose vref comes from ref.sp, and the sink would never set.
        rail_at_set, peak = single(raw, "raw_v5_dis"), single(raw, "raw_v5_peak")
        if t_set < single(raw, "raw_t5_peak") and rail_at_set < peak - OVERSHOOT_V:
            level_rise = rail_at_set / vref
        else:
            level_rise = min(level_rise, (peak - OVERSHOOT_V) / vref)
        t_clear = single(raw, "raw_t5_undis")
        if t_clear > 0:
            ordered([("discharge set", t_set), ("discharge clear", t_clear)])
            level_fall = single(raw, "raw_v5_undis") / vref
    if not 0.95 < level_fall < level_rise < 1.1:
        raise BenchError(f"discharge levels out of order, set {level_rise}, clear {level_fall}")
    return {"DIS_RISE_RATIO": level_rise, "DIS_FALL_RATIO": level_fall}


def sink_parameters(raw):
    """Discharge sink at its clear level and at the peak, and the 0.5 V rail's bleed.

    The bleed replaces the one read from the fall in benches/model/sequenced.sp, because once the
    discharge has cleared, the loop takes the rail back and that fall is its recovery.
    """
    low, high = single(raw, "raw_dis_v_low"), single(raw, "raw_dis_v_high")
    current_low, current_high = single(raw, "raw_dis_i_low"), single(raw, "raw_dis_i_high")
    bleed = single(raw, "raw_bleed_i_low")
    if not low < high or not 0 < current_low <= current_high:
        raise BenchError(f"discharge sink {current_low} A at {low} V and {current_high} A at {high} V")
    if not 0 < bleed < current_low:
        raise BenchError(f"bleed of {bleed} A on the 0.5 V rail")
    return {"DIS_SINK_LOW_V": low, "DIS_SINK_HIGH_V": high,
            "DIS_SINK_LOW_A": current_low, "DIS_SINK_HIGH_A": current_high,
            "RAIL_0V5_BLEED_A": bleed}


def sequenced_times(wake):
    """Enable times for benches/model/sequenced.sp from the edges of a model wake."""
    edges = [(name, wake[f"edge_{name}_us"] * 1e-6) for name in ("ref_en", "en_1v0", "en_0v5")]
    if not edges[0][1] >= 0:
        raise BenchError(f"ref_en at {edges[0][1]} s, before enable")
    ordered(edges)
    shift = REF_EDGE_S - edges[0][1]
    t_0v5 = edges[2][1] + shift
    return {"t_ref": REF_EDGE_S, "t_1v0": edges[1][1] + shift, "t_0v5": t_0v5,
            "t_end": t_0v5 + SEQUENCED_TAIL_S}


# WAKE FIGURES

def transistor_wake(raw):
    t_en = single(raw, "raw_t_en")
    t_pg = single(raw, "raw_t_pg")
    ordered([("enable", t_en), ("power_good", t_pg)])
    return {
        "wake_us": (t_pg - t_en) * 1e6,
        "vout_1v0": single(raw, "raw_v1_pg"),
        "vout_0v5": single(raw, "raw_v5_pg"),
    }


def model_wake(text):
    figures = parse_figures(text, "wake_us")
    figures.update(parse_figures(text, "vout_"))
    figures.update(parse_figures(text, "edge_"))
    names = ("wake_us", "vout_1v0", "vout_0v5",
             "edge_ref_en_us", "edge_en_1v0_us", "edge_en_0v5_us")
    wake = {name: single(figures, name) for name in names}
    if wake["wake_us"] <= 0:
        raise BenchError(f"model wake of {wake['wake_us']} us is not after enable")
    return wake


def wake_error_pct(model_us, transistor_us):
    if not transistor_us > 0:
        raise BenchError(f"transistor wake of {transistor_us} us is not after enable")
    return abs(model_us - transistor_us) / transistor_us * 100


def wake_failures(wake):
    """Reasons why a model wake misses the wake-up rows, empty when it meets them."""
    reasons = []
    if wake["wake_us"] > WAKE_LIMIT_US:
        reasons.append(f"wake {wake['wake_us']:.4g} us over {WAKE_LIMIT_US:g} us")
    for name, nominal in (("vout_1v0", benchrun.NOMINAL_1V0), ("vout_0v5", benchrun.NOMINAL_0V5)):
        error = benchrun.rail_error_pct(wake[name], nominal)
        if error > RAIL_LIMIT_PCT:
            reasons.append(f"{name} {wake[name]:.4g} V at power_good, {error:.3g} % off")
    return reasons


# FILES

def params_text(params, origin):
    lines = [f"// {origin}"]
    for name in sorted(params):
        value = params[name]
        if not math.isfinite(value):
            raise BenchError(f"parameter {name} is not finite")
        lines.append(f"localparam real {name} = {value:.9g};")
    return "\n".join(lines) + "\n"


def local_header(process, vdd, temp, vka):
    models = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "models")
    passive = {"tt": "typ", "ss": "wcs", "ff": "bcs"}[process]
    sections = [
        ("cornerMOSlv.lib", f"mos_{process}"), ("cornerMOShv.lib", f"mos_{process}"),
        ("cornerRES.lib", f"res_{passive}"), ("cornerCAP.lib", f"cap_{passive}"),
        ("cornerHBT.lib", f"hbt_{passive}"), ("cornerDIO.lib", f"dio_{process}"),
    ]
    lines = [f".lib {os.path.join(models, name)} {section}" for name, section in sections]
    lines.append(f".include {os.path.join(models, 'sg13g2_bondpad.lib')}")
    lines += [f".temp {temp:g}", f".param vdd={vdd:g}", f".param vka={vka:g}"]
    return "\n".join(lines) + "\n"


# RUNS

class Run:
    def __init__(self, root, header, netlist, folder, vka, corner):
        self.root = root
        self.header = header
        self.netlist = netlist
        self.folder = folder
        self.corner = corner
        self.values = {"$VKAHALF": f"{vka / 2:.6g}"}
        benchrun.write_spiceinit(folder)

    def simulate(self, deck, name, params=None):
        with open(os.path.join(self.root, deck)) as handle:
            body = benchrun.expand(handle.read(), self.root, self.values)
        text = benchrun.compose(f"witra model {name} at {self.corner}", self.header, self.netlist,
                                body, params or {})
        return benchrun.run_ngspice(text, self.folder, name)

    def trim(self):
        log = self.simulate("benches/trim.sp", "trim")
        code = single(parse_figures(log, "trim_code"), "trim_code")
        if code != int(code):
            raise BenchError(f"trim code {code} is not whole")
        bits = benchrun.trim_bits(int(code))
        return int(code), {f"trim{bit}": bits[bit] for bit in range(4)}

    def block_parameters(self, trim, origin):
        """Parameters from the block benches, in two passes.

        The rails are first taken from benches/model/rails.sp, each enabled on its own. A first
        model wake on those gives the sequencer's enable edges, at which
        benches/model/sequenced.sp enables both rails again for the parameters that are kept.
        """
        params = ref_parameters(parse_figures(self.simulate("benches/model/ref.sp", "ref", trim), "raw_"))
        rails = self.simulate("benches/model/rails.sp", "rails", trim)
        params.update(rails_parameters(parse_figures(rails, "raw_")))
        # rails.sp holds each rail long after its enable, so its values after the knee are not
        # those of a sequenced wake, and the first wake leaves the over-voltage windows open.
        rise, fall = params.pop("OV_RISE_RATIO"), params.pop("OV_FALL_RATIO")
        discharge_rise = params.pop("DIS_RAMP_RISE_RATIO")
        discharge_fall = params.pop("DIS_RAMP_FALL_RATIO")
        opened = {f"OV_{rail}_{edge}_RATIO": OPEN_WINDOW_RATIO
                  for rail in ("1V0", "0V5") for edge in ("RISE", "FALL")}
        opened.update({"DIS_RISE_RATIO": OPEN_WINDOW_RATIO, "DIS_FALL_RATIO": OPEN_WINDOW_RATIO,
                       "DIS_SINK_LOW_V": 0.0, "DIS_SINK_HIGH_V": 1.0,
                       "DIS_SINK_LOW_A": 0.0, "DIS_SINK_HIGH_A": 0.0})
        first = self.model({**params, **opened},
                           f"{origin}, rails enabled one at a time, windows open", "first")
        times = sequenced_times(first)
        log = self.simulate("benches/model/sequenced.sp", "sequenced", {**trim, **times})
        raw = parse_figures(log, "raw_")
        params.update(rails_parameters(raw, sequenced=True))
        params.update(window_parameters(raw, rise, fall))
        params.update(discharge_levels(raw, discharge_rise, discharge_fall))
        levels = {"v_low": params["DIS_FALL_RATIO"] * params["REF_VREF_V"],
                  "v_high": max(params["RAIL_0V5_FINAL_V"],
                                params["DIS_RISE_RATIO"] * params["REF_VREF_V"])}
        log = self.simulate("benches/model/discharge.sp", "discharge", levels)
        params.update(sink_parameters(parse_figures(log, "raw_")))
        return params

    def model(self, params, origin, name="model"):
        """One model wake. The parameters go to params.svh, which the model includes, and to
        NAME.svh beside NAME.log for the record."""
        for file_name in ("params.svh", f"{name}.svh"):
            with open(os.path.join(self.folder, file_name), "w") as handle:
                handle.write(params_text(params, origin))
        binary = os.path.join(self.folder, "tb_witra_model.vvp")
        sources = [os.path.join(self.root, path) for path in MODEL_SOURCES]
        steps = [
            ["iverilog", "-g2012", "-I", self.folder, "-o", binary] + sources,
            ["vvp", "-n", binary],
        ]
        for command in steps:
            result = subprocess.run(command, capture_output=True, text=True, check=False)
            log = result.stdout + result.stderr
            if result.returncode != 0 or "ERROR" in log:
                raise BenchError(f"{command[0]} failed (exit {result.returncode}):\n{log[-1500:]}")
        with open(os.path.join(self.folder, f"{name}.log"), "w") as handle:
            handle.write(log)
        return model_wake(log)

    def transistors(self, trim):
        sequencer = os.path.join(self.root, "netlist/witra_seq_cosim.sp")
        if not os.path.exists(os.path.join(self.root, "build/seq/witra_seq_cosim.so")):
            raise BenchError("build/seq/witra_seq_cosim.so missing; build it with make seq-models")
        with open(sequencer) as handle:
            text = benchrun.expand(handle.read(), self.root, {})
        copy = os.path.join(self.folder, "sequencer.sp")
        with open(copy, "w") as handle:
            handle.write(text)
        self.values["$SEQ_NETLIST"] = copy
        self.values["$STDCELLS"] = os.path.join(
            os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "spice",
            "sg13g2_stdcell.spice",
        )
        log = self.simulate("benches/model/wake.sp", "wake", trim)
        return transistor_wake(parse_figures(log, "raw_"))


def print_figures(figures):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise BenchError(f"figure {name} is not finite")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def signoff_run(root, transistors=True):
    """One corner as signoff runs it: the model against the transistors, or the model alone."""
    folder = os.environ["SIGNOFF_DIR"]
    corner = os.environ.get("SIGNOFF_CORNER", "run")
    run = Run(root, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], folder,
              float(os.environ["SIGNOFF_VKA"]), corner)
    code, trim = run.trim()
    origin = (f"block benches ({describe(leaf_netlists())}) at {corner}, {os.environ['SIGNOFF_TEMP']} C, "
              f"vdd {os.environ['SIGNOFF_VDD']} V, vka {os.environ['SIGNOFF_VKA']} V, trim code {code}, "
              f"run {folder}")
    params = run.block_parameters(trim, origin)
    model = run.model(params, origin)
    if not transistors:
        return {"trim_code": code, "model_wake_us": model["wake_us"],
                "model_vout_1v0": model["vout_1v0"], "model_vout_0v5": model["vout_0v5"]}
    schematic = run.transistors(trim)
    return {
        "trim_code": code,
        "model_wake_us": model["wake_us"],
        "transistor_wake_us": schematic["wake_us"],
        "wake_err_pct": wake_error_pct(model["wake_us"], schematic["wake_us"]),
        "model_vout_1v0": model["vout_1v0"],
        "model_vout_0v5": model["vout_0v5"],
        "transistor_vout_1v0": schematic["vout_1v0"],
        "transistor_vout_0v5": schematic["vout_0v5"],
    }


def local_run(root, folder, process, vdd, temp, vka, transistors):
    """The same outside signoff, with the project's own header and leaf cells."""
    os.makedirs(folder, exist_ok=True)
    header = os.path.join(folder, "header.sp")
    with open(header, "w") as handle:
        handle.write(local_header(process, vdd, temp, vka))
    netlist = os.path.join(folder, "cells.sp")
    with open(netlist, "w") as handle:
        handle.writelines(f".include {cell_netlist(cell)}\n" for cell in CELLS)
    corner = f"{process} {temp:g} C"
    run = Run(root, header, netlist, folder, vka, corner)
    code, trim = run.trim()
    origin = (f"block benches ({describe(leaf_netlists())}) at {process}, {temp:g} C, vdd {vdd:g} V, vka {vka:g} V, "
              f"trim code {code}, run {folder}")
    params = run.block_parameters(trim, origin)
    model = run.model(params, origin)
    figures = {"trim_code": code, "model_wake_us": model["wake_us"],
               "model_vout_1v0": model["vout_1v0"], "model_vout_0v5": model["vout_0v5"]}
    if transistors:
        schematic = run.transistors(trim)
        figures.update({
            "transistor_wake_us": schematic["wake_us"],
            "wake_err_pct": wake_error_pct(model["wake_us"], schematic["wake_us"]),
            "transistor_vout_1v0": schematic["vout_1v0"],
            "transistor_vout_0v5": schematic["vout_0v5"],
        })
    return figures


def sweep(root, folder, process, vdd, vka):
    """The model at every temperature, two at a time. Returns the number of failures."""
    os.makedirs(folder, exist_ok=True)

    def one(temp):
        try:
            figures = local_run(root, os.path.join(folder, f"t{temp}"), process, vdd, temp, vka, False)
        except (BenchError, KeyError, OSError, ValueError) as error:
            return temp, None, [f"run failed: {str(error).splitlines()[0]}"]
        wake = {"wake_us": figures["model_wake_us"], "vout_1v0": figures["model_vout_1v0"],
                "vout_0v5": figures["model_vout_0v5"]}
        return temp, figures, wake_failures(wake)

    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        results = sorted(pool.map(one, SWEEP_TEMPS), key=lambda result: result[0])

    rows = ["temp_c,trim_code,model_wake_us,model_vout_1v0,model_vout_0v5,status"]
    failures = []
    for temp, figures, reasons in results:
        status = "fail" if reasons else "pass"
        if figures:
            rows.append(f"{temp},{figures['trim_code']},{figures['model_wake_us']:.6g},"
                        f"{figures['model_vout_1v0']:.6g},{figures['model_vout_0v5']:.6g},{status}")
        else:
            rows.append(f"{temp},,,,,{status}")
        failures += [f"{temp} C: {reason}" for reason in reasons]
    origin = f"model with block-bench parameters ({describe(leaf_netlists())}) at {process}, vdd {vdd:g} V, vka {vka:g} V"
    with open(os.path.join(folder, "results.csv"), "w") as handle:
        handle.write("\n".join(rows) + "\n")
    with open(os.path.join(folder, "failures.txt"), "w") as handle:
        handle.write(f"# {origin}\n" + "".join(line + "\n" for line in failures))
    print("\n".join(rows))
    for line in failures:
        print(f"FAIL {line}")
    return len(failures)


def main(argv):
    parser = argparse.ArgumentParser(description="witra real-number model against its transistors")
    parser.add_argument("--local", metavar="FOLDER", help="run outside signoff, in FOLDER")
    parser.add_argument("--sweep", metavar="FOLDER", help="model alone over temperature, in FOLDER")
    parser.add_argument("--predict", action="store_true",
                        help="under signoff, the model's own wake without the transistor run")
    parser.add_argument("--process", default="tt", choices=("tt", "ss", "ff"))
    parser.add_argument("--vdd", type=float, default=2.5)
    parser.add_argument("--vka", type=float, default=1.2)
    parser.add_argument("--temp", type=float, default=27.0)
    args = parser.parse_args(argv[1:])
    root = os.getcwd()
    try:
        if args.sweep:
            return 1 if sweep(root, os.path.abspath(args.sweep), args.process, args.vdd, args.vka) else 0
        if args.local:
            figures = local_run(root, os.path.abspath(args.local), args.process, args.vdd, args.temp,
                                args.vka, True)
        else:
            figures = signoff_run(root, transistors=not args.predict)
        print_figures(figures)
    except (BenchError, KeyError, OSError, ValueError) as error:
        print(f"ERROR: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
