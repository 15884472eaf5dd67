#!/usr/bin/env python3
"""Write a drawn cell's extraction reduced for the whole-macro transients.

    python3 scripts/reduce_extraction.py IN.spice OUT.spice

Magic writes every finger of a MOS and every segment of a folded rhigh as a device of its own,
and every coupling capacitor between two nets. On the drawn reference that made each Newton
iteration of the macro nine times as costly as on the schematic, and the coupling capacitors
tied the nets into one dense block of the matrix (doc/notes/extracted-coupling.md). The copy
written here is the same circuit with:

- each coupling capacitor under 1 fF between two signal nets replaced by one of the same value
  from each of its nets to vss (those with an end on a supply port, vss, vka or vin, and the
  larger ones kept as they are);
- the fingers of one transistor (same model, gate, bulk, length and source-drain pair) joined
  into one device with their widths, finger counts and junction areas summed;
- transistors with every terminal on one net left out, as LVS leaves them;
- each chain of rhigh segments joined through nets that nothing else touches made one device,
  its length the sum of the segments' plus the length that the dropped contact pairs had
  (2 rz weff / rsh each), with the capacitors of the dropped nets split between its two ends;
  a chain with both ends on one net is left out.

LVS merges parallel devices and series resistors the same way, and every capacitor stays.
"""

import re
import sys

GROUND = "vss"
# supply ports that keep their coupling capacitors: one node each, so they add one dense row and
# column to the matrix, not a dense block
SUPPLIES = {"vss", "vka", "vin"}
# coupling capacitors at least this large stay coupling: on ref they are 147 of the 1958 that do
# not touch vss and hold 85 % of that capacitance (the Miller paths inside its buffer and between
# its bias lines among them), while the many smaller ones, between the tracks of a row and the
# channel lines that cross them, made the dense block (doc/notes/extracted-coupling.md)
KEEP_COUPLING = 1e-15
MOS = re.compile(r"^sg13_(lv|hv)_[np]mos$")
PARAM = re.compile(r"^(\w+)=(\S+)$")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

# rhigh contact resistance and sheet resistance (the kit's resistors_mod.lib: rz = rzspec / w,
# rshspec), and its width shrink
RZSPEC = 80e-6
RSH = 1360.0
SHRINK = 0.04e-6


def value(text):
    match = re.match(r"^([-+0-9.eE]+)([a-zA-Z]?)$", text)
    if not match:
        raise ValueError(f"cannot read the number {text}")
    number, suffix = match.groups()
    if suffix.lower() not in SCALE:
        raise ValueError(f"cannot read the unit of {text}")
    return float(number) * SCALE[suffix.lower()]


def number(metres):
    return f"{metres:.6g}"


class Device:
    def __init__(self, line):
        words = line.split()
        self.name = words[0]
        self.params = {}
        position = len(words)
        for index, word in enumerate(words[1:], start=1):
            match = PARAM.match(word)
            if match:
                position = min(position, index)
                self.params[match.group(1)] = match.group(2)
        self.nodes = words[1:position - 1]
        self.model = words[position - 1]

    def line(self):
        params = " ".join(f"{key}={text}" for key, text in self.params.items())
        return f"{self.name} {' '.join(self.nodes)} {self.model} {params}"


def decouple(capacitors, supplies):
    """Every coupling capacitor below KEEP_COUPLING between two signal nets becomes one of the
    same value from each net to vss (the two ends' loads kept, their coupling dropped). A
    capacitor with an end on a supply port, and every larger one, stays as it is."""
    out = []
    for name, first, second, text in capacitors:
        if not {first, second} & supplies and value(text) < KEEP_COUPLING:
            out.append((name + "a", first, GROUND, text))
            out.append((name + "b", second, GROUND, text))
        else:
            out.append((name, first, second, text))
    return out


def join_fingers(transistors):
    groups = {}
    for device in transistors:
        drain, gate, source, bulk = device.nodes
        if drain == gate == source == bulk:
            continue
        key = (device.model, gate, bulk, frozenset((drain, source)), device.params.get("l"),
               device.params.get("pre_layout"))
        groups.setdefault(key, []).append(device)
    out = []
    for members in groups.values():
        first = members[0]
        drain = first.nodes[0]
        sums = {"w": 0.0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
        fingers = 0
        for device in members:
            flipped = device.nodes[0] != drain
            for key in sums:
                taken = SWAPPED.get(key, key) if flipped else key
                if taken in device.params:
                    sums[key] += value(device.params[taken])
            fingers += int(float(device.params.get("ng", "1")))
        merged = Device(first.line())
        for key, total in sums.items():
            if key in first.params:
                merged.params[key] = number(total)
        merged.params["ng"] = str(fingers)
        out.append(merged)
    return out


def contact_length(width):
    effective = width - SHRINK
    return 2 * (RZSPEC / width) * effective / RSH


def join_segments(resistors, others, capacitors, ports):
    """Series chains of rhigh through nets that only two segment ends and capacitors touch."""
    touched = {}
    for device in others:
        for node in device.nodes:
            touched[node] = touched.get(node, 0) + 2
    ends = {}
    for device in resistors:
        for node in device.nodes[:2]:
            ends.setdefault(node, []).append(device)

    def inner(node):
        if node in ports or node == GROUND or touched.get(node):
            return False
        pair = ends.get(node, [])
        if len(pair) != 2:
            return False
        first, second = pair
        return (first is not second and first.nodes[2] == second.nodes[2]
                and first.params.get("w") == second.params.get("w")
                and first.params.get("b", "0") == "0" and second.params.get("b", "0") == "0")

    moved = {}
    done, out = set(), []
    for start in resistors:
        if id(start) in done:
            continue
        # walk out to both ends of the chain
        chain = [start]
        for side in (0, 1):
            node, device = start.nodes[side], start
            while inner(node):
                other = next(item for item in ends[node] if item is not device)
                if id(other) in {id(item) for item in chain}:
                    break
                chain.insert(0, other) if side == 0 else chain.append(other)
                node = other.nodes[1] if other.nodes[0] == node else other.nodes[0]
                device = other
            if side == 0:
                left = node
            else:
                right = node
        for item in chain:
            done.add(id(item))
        if len(chain) == 1:
            out.append(start)
            continue
        dropped = [node for item in chain for node in item.nodes[:2] if node not in (left, right)]
        for node in set(dropped):
            moved[node] = (left, right)
        if left == right:
            continue
        width = value(start.params["w"])
        length = sum(value(item.params["l"]) for item in chain)
        length += (len(chain) - 1) * contact_length(width)
        merged = Device(start.line())
        merged.nodes = [left, right] + start.nodes[2:]
        merged.params["l"] = number(length)
        out.append(merged)

    # capacitors of the dropped nets go half to each end of their chain, at either end of the
    # capacitor (a kept coupling capacitor can join two dropped nets)
    def shares(node):
        if node in moved:
            left, right = moved[node]
            return [("l", left, 0.5), ("r", right, 0.5)]
        return [("", node, 1.0)]

    caps = []
    for name, first, second, text in capacitors:
        if first not in moved and second not in moved:
            caps.append((name, first, second, text))
            continue
        for tag_a, node_a, part_a in shares(first):
            for tag_b, node_b, part_b in shares(second):
                caps.append((name + tag_a + tag_b, node_a, node_b,
                             number(value(text) * part_a * part_b)))
    return out, [cap for cap in caps if cap[1] != cap[2]]


def reduce(lines):
    head, tail, ports = [], [], None
    transistors, resistors, others, capacitors, raw = [], [], [], [], []
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            (head if ports is None else tail).append(line)
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            ports = set(words[2:])
            if GROUND not in ports:
                raise ValueError(f"subcircuit {words[1]} has no {GROUND} port")
            head.append(line)
        elif keyword == ".ends":
            tail.append(line)
        elif ports is None:
            head.append(line)
        elif keyword.startswith("c") and len(words) == 4:
            capacitors.append(tuple(words))
        elif keyword.startswith("x"):
            device = Device(line)
            if MOS.match(device.model):
                transistors.append(device)
            elif device.model == "rhigh":
                resistors.append(device)
            else:
                others.append(device)
        elif keyword.startswith("r") and len(words) == 4:
            raw.append(line)
            others.append(Device(f"{words[0]} {words[1]} {words[2]} resistor value={words[3]}"))
        else:
            raise ValueError(f"unexpected line: {line}")
    if ports is None:
        raise ValueError("no subcircuit in the netlist")
    transistors = join_fingers(transistors)
    capacitors = decouple(capacitors, SUPPLIES & ports)
    resistors, capacitors = join_segments(resistors, transistors + others, capacitors, ports)
    body = [device.line() for device in transistors + resistors + others
            if device.model != "resistor"] + raw
    body += [" ".join(cap) for cap in capacitors]
    return head + body + tail


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    source, target = argv[1:]
    with open(source) as handle:
        lines = handle.read().splitlines()
    try:
        out = reduce(lines)
    except (ValueError, KeyError) as error:
        print(f"ERROR: {source}: {error}", file=sys.stderr)
        return 1
    with open(target, "w") as handle:
        handle.write(f"* GENERATED by scripts/reduce_extraction.py from {source}\n")
        handle.write("\n".join(out) + "\n")
    devices = sum(1 for line in out if line[:1].lower() == "x")
    print(f"wrote {target}, {devices} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
