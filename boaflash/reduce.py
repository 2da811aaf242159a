"""Reduces the core's extracted netlist for simulation.

Magic writes every finger of a drawn MOSFET as its own device, and every pair of nets that sees
each other as its own capacitor. As extracted, the core holds about 2,100 MOSFETs against the
schematic's 1,250 and 6,500 capacitors, and a bench on it takes over twice the schematic's CPU time.

Fingers that share gate, bulk, model, length and finger width, and join the same two diffusion
nets in either order, become one device with w and nf summed and their junction areas and
perimeters added on the side they sit. The kit's mismatch scales with the device's whole area,
so a merged device draws the same spread as its fingers did together. A device with every
terminal on one net (a shorted dummy) carries no current and no charge, and is dropped.

Capacitors between the same two nets are summed. A coupling under 0.1 fF between two signal nets
is then moved to ground on both sides, so each net keeps its whole capacitance; together such
couplings are under 1 % of the core's wiring capacitance. The floor is applied to a slice's
mirrored couplings together (ra to pp and rb to pn, say): a coupling is kept when it or its mirror
reaches the floor, because keeping one side and grounding the other would simulate an offset
that the layout does not have.
"""

import argparse
import dataclasses
import math
import sys

JUNCTION = ("ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
COUPLING_FLOOR = 0.1e-15

# the two sides of a slice's differential nets, by the last part of the extracted name
MIRROR = {"inp": "inn", "pp": "pn", "dp": "dn", "ra": "rb", "sa": "sb", "q": "qb", "nq": "nqb"}
MIRROR.update({b: a for a, b in MIRROR.items()})


class NetlistError(ValueError):
    pass


@dataclasses.dataclass
class Mosfet:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    params: dict

    @property
    def fingers(self):
        return int(round(self.params.get("nf", 1.0)))

    @property
    def finger_width(self):
        return self.params["w"] / self.fingers

    @property
    def shorted(self):
        return self.drain == self.gate == self.source == self.bulk

    def key(self):
        return (self.model, self.gate, self.bulk, round(self.params["l"], 6),
                round(self.finger_width, 6), frozenset((self.drain, self.source)))


def logical_lines(text):
    """Lines with their '+' continuations joined."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def number(text):
    try:
        value = float(text)
    except ValueError:
        raise NetlistError(f"not a plain number: {text!r}") from None
    if not math.isfinite(value):
        raise NetlistError(f"not a finite number: {text!r}")
    return value


def parse_mosfet(line):
    fields = line.split()
    if len(fields) < 6 or "fet" not in fields[5]:
        return None
    params = {}
    for field in fields[6:]:
        if "=" not in field:
            raise NetlistError(f"unparsed field {field!r} in: {line}")
        key, value = field.split("=", 1)
        params[key.lower()] = number(value)
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"device without {key}: {line}")
    return Mosfet(fields[0], *fields[1:6], params)


def parse_capacitor(line):
    fields = line.split()
    if len(fields) != 4:
        raise NetlistError(f"unparsed capacitor: {line}")
    value = number(fields[3])
    if value < 0:
        raise NetlistError(f"negative capacitor: {line}")
    return fields[1], fields[2], value


def merge(devices):
    """One device from a group of parallel fingers, oriented as the first one."""
    first = devices[0]
    params = dict(first.params)
    params["w"] = sum(device.params["w"] for device in devices)
    params["nf"] = sum(device.fingers for device in devices)
    for key in JUNCTION:
        params[key] = 0.0
    for device in devices:
        same = device.drain == first.drain
        for key in JUNCTION:
            params[key if same else SWAPPED[key]] += device.params.get(key, 0.0)
    return Mosfet(first.name, first.drain, first.gate, first.source, first.bulk, first.model, params)


def format_mosfet(device):
    order = ["ad", "pd", "as", "ps", "w", "l", "nf"]
    keys = order + sorted(key for key in device.params if key not in order)
    values = " ".join(f"{key}={device.params[key]:.6g}" for key in keys if key in device.params)
    return f"{device.name} {device.drain} {device.gate} {device.source} {device.bulk} {device.model} {values}"


def mirror_net(net):
    """The net on the other side of a slice's differential pair, or the net itself."""
    head, _, last = net.rpartition("_")
    if last not in MIRROR:
        return net
    return f"{head}_{MIRROR[last]}" if head else MIRROR[last]


def reduce_capacitors(capacitors, ground, supplies):
    """One capacitor per pair of nets, with small couplings grounded on both sides."""
    summed = {}
    for a, b, value in capacitors:
        pair = tuple(sorted((a, b)))
        summed[pair] = summed.get(pair, 0.0) + value

    total = {}

    def add(a, b, value):
        pair = tuple(sorted((a, b)))
        total[pair] = total.get(pair, 0.0) + value

    for (a, b), value in summed.items():
        mirror = summed.get(tuple(sorted((mirror_net(a), mirror_net(b)))), 0.0)
        if a in supplies or b in supplies or max(value, mirror) >= COUPLING_FLOOR:
            add(a, b, value)
        else:
            add(a, ground, value)
            add(b, ground, value)
    return [f"C{k} {a} {b} {value:.6g}" for k, ((a, b), value) in enumerate(sorted(total.items())) if a != b]


def reduce_netlist(text, ground="vss", supplies=("vss", "vdd")):
    """The reduced netlist, and its counts of MOSFETs and capacitors before and after."""
    lines = logical_lines(text)
    opening = [k for k, line in enumerate(lines) if line.lower().startswith(".subckt")]
    ending = [k for k, line in enumerate(lines) if line.lower().startswith(".ends")]
    if not opening:
        raise NetlistError("no .subckt in the netlist")
    if not ending or ending[-1] < opening[0]:
        raise NetlistError("the netlist ends before .ends")
    ports = set(lines[opening[0]].split()[2:])
    if ground not in ports:
        raise NetlistError(f"the subcircuit has no port {ground}")
    groups, order, kept, slots, capacitors = {}, [], [], [], []
    counts = {"mosfets": 0, "shorted": 0, "capacitors": 0}
    for k, line in enumerate(lines):
        inside = opening[0] < k < ending[-1]
        device = parse_mosfet(line) if inside and line[:1] in "Xx" else None
        if inside and line[:1] in "Cc":
            capacitors.append(parse_capacitor(line))
            counts["capacitors"] += 1
            continue
        if device is None:
            if k == ending[-1]:
                kept.append(None)
                slots.append(("capacitors", len(kept) - 1))
            kept.append(line)
            continue
        counts["mosfets"] += 1
        if device.shorted:
            counts["shorted"] += 1
            continue
        key = device.key()
        if key not in groups:
            groups[key] = []
            order.append(key)
            kept.append(None)
            slots.append((key, len(kept) - 1))
        groups[key].append(device)
    reduced = reduce_capacitors(capacitors, ground, set(supplies))
    for key, slot in slots:
        kept[slot] = "\n".join(reduced) if key == "capacitors" else format_mosfet(merge(groups[key]))
    counts.update({"merged": len(order), "reduced": len(reduced)})
    return "\n".join(line for line in kept if line) + "\n", counts


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("source")
    parser.add_argument("output")
    args = parser.parse_args(argv)
    try:
        with open(args.source) as stream:
            text, counts = reduce_netlist(stream.read())
    except (OSError, NetlistError) as error:
        sys.exit(f"reduce: {error}")
    with open(args.output, "w") as stream:
        stream.write(f"* Generated by `python3 -m boaflash.reduce` from {args.source}\n")
        stream.write(text)
    print(f"reduce: {counts['mosfets']} MOSFETs, {counts['shorted']} shorted dropped, "
          f"{counts['merged']} after merging; {counts['capacitors']} capacitors, "
          f"{counts['reduced']} after reducing", file=sys.stderr)


if __name__ == "__main__":
    main()
