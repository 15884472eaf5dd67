#!/usr/bin/env python3
"""Write benches/op_guess.inc: Newton's starting guess for the core's operating point.

A fresh operating point of the whole core fails plain Newton from the deck's few nodesets and
takes about 2000 iterations of gmin stepping (about 9 s at tt); from a full guess of every node
it takes 11 to 16 iterations at tt, ff 70 C 3.3 V, ss 70 C 3.3 V and a mismatch sample at 0 C.
The guess is one operating point of the core as benches/fixture.inc builds it: tt, 27 C, vin
2.5 V, vka 1.2 V, trim code 8, every enable high and no load. It moves no solution: a node
named in it that the netlist has lost is ignored by ngspice with a warning, and a guess that is
too far off leaves Newton to gmin and source stepping as before. It follows the fixture's own
nodesets and overrides them for the nodes that both name, since those are rounded values that
would leave the rest of the guess inconsistent.

    python3 scripts/op_guess.py          writes benches/op_guess.inc
    python3 scripts/op_guess.py --check  fails if the committed file names other nodes than a
                                         fresh one
"""

import os
import re
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUTPUT = os.path.join(ROOT, "benches", "op_guess.inc")
CELLS = ("ref", "ota", "pass_1v0", "pass_0v5", "div", "pgcmp", "ovcmp", "pgwin", "uvlo",
         "lvlshift", "ldo_1v0", "ldo_0v5", "witra_core")
OSDI_FILES = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
NODE = re.compile(r"^([A-Za-z0-9_.]+) = (\S+)$")

SET = re.compile(r"v\((\S+?)\)=")


def deck(models, dump, fixture):
    lines = [
        "* operating point for benches/op_guess.inc",
        f".lib {models}/cornerMOSlv.lib mos_tt",
        f".lib {models}/cornerMOShv.lib mos_tt",
        f".lib {models}/cornerRES.lib res_typ",
        f".lib {models}/cornerCAP.lib cap_typ",
        ".temp 27",
        ".param vdd=2.5",
        ".param vka=1.2",
    ]
    lines += [f".include {ROOT}/netlist/{cell}.sp" for cell in CELLS]
    lines += [
        f".include {fixture}",
        "xdut vin vka 0 vout_1v0 vout_0v5 ref_en en_1v0 en_0v5 trim0 trim1 trim2 trim3 ready"
        " vin_ok pg_1v0 pg_0v5 witra_core",
        "cready ready 0 5f",
        "cvin_ok vin_ok 0 5f",
        "cpg1 pg_1v0 0 5f",
        "cpg5 pg_0v5 0 5f",
        ".control",
        "set num_threads=1",
        "optran 1 1 1 0 0 0",
        "op",
        f"print all > {dump}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def guess_lines(dump_text):
    """The .nodeset lines for every node in an ngspice 'print all' dump, the fixture's sources and
    pins too, since Newton otherwise starts them at 0 V; device-internal nodes and branch
    currents (named with #) are left out."""
    out = []
    for line in dump_text.splitlines():
        match = NODE.match(line.strip())
        if not match:
            continue
        name, value = match.group(1).lower(), float(match.group(2))
        if "#" in name:
            continue
        out.append(f".nodeset v({name})={value:.7g}")
    if not out:
        raise RuntimeError("no node of the core in the operating point")
    return sorted(out)


def nodes(text):
    """The node names of a guess file."""
    return sorted(SET.findall(text))


def generate():
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    models = os.path.join(pdk, "ihp-sg13g2", "libs.tech", "ngspice", "models")
    osdi = os.path.join(pdk, "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    with tempfile.TemporaryDirectory() as folder:
        init = ["set ng_nomodcheck", "set numdgt=10"]
        for name in OSDI_FILES:
            path = os.path.join(osdi, name)
            if not os.path.exists(path):
                raise RuntimeError(f"compiled model {path} missing")
            init.append(f"osdi {path}")
        with open(os.path.join(folder, ".spiceinit"), "w") as handle:
            handle.write("\n".join(init) + "\n")
        # the fixture without this guess, so that the guess never feeds itself
        with open(os.path.join(ROOT, "benches", "fixture.inc")) as handle:
            fixture_text = handle.read()
        fixture = os.path.join(folder, "fixture.inc")
        with open(fixture, "w") as handle:
            handle.write("\n".join(line for line in fixture_text.splitlines()
                                   if line.strip() != ".include op_guess.inc") + "\n")
        dump = os.path.join(folder, "op.txt")
        path = os.path.join(folder, "op.sp")
        with open(path, "w") as handle:
            handle.write(deck(models, dump, fixture))
        result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True,
                                text=True, check=False)
        if result.returncode != 0 or not os.path.exists(dump):
            raise RuntimeError("ngspice gave no operating point:\n" + result.stdout[-2000:]
                               + result.stderr[-2000:])
        with open(dump) as handle:
            dump_text = handle.read()
    body = guess_lines(dump_text)
    head = [
        "* GENERATED by scripts/op_guess.py; do not edit, run 'make op-guess' after a netlist",
        "* change. Newton's starting guess for the core's operating point, from one operating",
        "* point at tt, 27 C, vin 2.5 V, vka 1.2 V, trim code 8, every enable high and no load.",
        "* It moves no solution; see scripts/op_guess.py.",
    ]
    return "\n".join(head + body) + "\n"


def main(argv):
    try:
        text = generate()
    except (OSError, RuntimeError, ValueError) as error:
        print(f"ERROR: {error}", file=sys.stderr)
        return 1
    if argv[1:] == ["--check"]:
        # the values are a guess and may move in the last digit; the nodes must be the same
        with open(OUTPUT) as handle:
            if nodes(handle.read()) != nodes(text):
                print("ERROR: benches/op_guess.inc names other nodes than the netlist has; run"
                      " make op-guess", file=sys.stderr)
                return 1
        print("benches/op_guess.inc names the netlist's nodes")
        return 0
    if argv[1:]:
        print(__doc__, file=sys.stderr)
        return 2
    with open(OUTPUT, "w") as handle:
        handle.write(text)
    print(f"wrote {OUTPUT}, {text.count('.nodeset')} nodes")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
