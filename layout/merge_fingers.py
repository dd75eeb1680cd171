"""Reduce Magic's flat extracted netlist of a block for simulation.

usage: python3 layout/merge_fingers.py INPUT OUTPUT

Magic extracts one MOS device per drawn finger. Identical fingers (model, w, l,
nf and other parameters) on the same drain, gate, source and body nets, drain
and source either way round, become one device with m the finger count and
ad, as, pd, ps their mean, so w times m and the area sums are kept.  Summing w
and nf instead changes the device: with ngspice and the kit's g5v0d10v5 models,
28 fingers of 0.89 um carry 5.8 times the weak-inversion current of w=24.92
nf=28, and exactly that of w=0.89 m=28 (doc/notes/finger-width-bins.md).

A MOS whose drain and source are one net and whose gate is on that net, or on
its own body (tied off), is a shorted dummy and is dropped, with a comment in
the output.  Capacitors, resistors and other kit devices are copied as they are.
"""

import re
import sys
from decimal import Decimal, localcontext

MOS_MODEL = re.compile(r"^sky130_fd_pr__(special_)?[np]fet", re.IGNORECASE)
KIT_MODEL = re.compile(r"^sky130_fd_pr__", re.IGNORECASE)
# poly resistors whose width is in the model's name; Magic writes their l only
FIXED_WIDTH = re.compile(r"^sky130_fd_pr__res_(x?high_po)_\dp\d\d$", re.IGNORECASE)
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?")
SCALE = {"t": 12, "g": 9, "meg": 6, "k": 3, "m": -3, "u": -6, "n": -9, "p": -12,
         "f": -15, "a": -18}
AREAS = ("ad", "as", "pd", "ps")


class NetlistError(Exception):
    pass


def number(text):
    """SPICE number, with its scale suffix, as an exact Decimal."""
    match = NUMBER.fullmatch(text.lower())
    if not match:
        raise NetlistError(f"'{text}' is not a number")
    value = Decimal(match.group(1))
    if match.group(2):
        value = value.scaleb(SCALE[match.group(2)])
    return value


def spice(value):
    """Plain notation for everyday magnitudes, exponent otherwise."""
    value = value.normalize()
    if value == 0:
        return "0"
    if -4 <= value.adjusted() < 6:
        return format(value, "f")
    return format(value, "e")


def logical_lines(text):
    """(line number, text) with '+' continuations joined."""
    out = []
    for number_, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if line.startswith("+"):
            if not out or out[-1][1].startswith("*"):
                raise NetlistError(f"line {number_}: continuation with nothing to continue")
            out[-1] = (out[-1][0], out[-1][1] + " " + line[1:].strip())
        else:
            out.append((number_, line))
    return out


class Mos:
    def __init__(self, name, nodes, model, params, where):
        self.name = name
        self.d, self.g, self.s, self.b = nodes
        self.model = model
        self.where = where
        try:
            self.mult = number(params.pop("m", "1"))
            self.areas = {k: number(params.pop(k)) for k in AREAS if k in params}
            self.w = number(params.pop("w"))
            self.l = number(params.pop("l"))
            self.nf = number(params.pop("nf")) if "nf" in params else None
        except NetlistError as error:
            raise NetlistError(f"{where}: {error}") from None
        self.params = params

    def dummy(self):
        return self.d == self.s and self.g in (self.d, self.b)

    def key(self):
        ends = tuple(sorted((self.d, self.s)))
        return (self.name[0].lower(), self.model.lower(), self.w, self.l, self.nf, ends,
                self.g, self.b, tuple(sorted(self.params.items())))


def parse_device(line, where):
    fields = line.split()
    positional, params = [], {}
    for field in fields:
        if "=" in field:
            key, _, value = field.partition("=")
            if not key or not value:
                raise NetlistError(f"{where}: garbled parameter '{field}'")
            params[key.lower()] = value
        elif params:
            raise NetlistError(f"{where}: '{field}' follows the parameters")
        else:
            positional.append(field)
    if len(positional) < 3:
        raise NetlistError(f"{where}: device line with too few fields")
    name, nodes, model = positional[0], positional[1:-1], positional[-1]
    if not KIT_MODEL.match(model):
        raise NetlistError(f"{where}: unknown element '{name}' of '{model}'")
    sizes = ("l",) if FIXED_WIDTH.match(model) else ("w", "l")
    for key in sizes:
        if key not in params:
            raise NetlistError(f"{where}: device {name} has no {key}")
    if MOS_MODEL.match(model):
        if len(nodes) != 4:
            raise NetlistError(f"{where}: MOS {name} has {len(nodes)} terminals, not 4")
        return Mos(name, nodes, model, params, where)
    for key in sizes:
        try:
            number(params[key])
        except NetlistError as error:
            raise NetlistError(f"{where}: {error}") from None
    return None


def parse(text):
    """Items in order: ('mos', Mos) or ('keep', line); the subckt's lines; its capacitance."""
    items, subckt, ends, capacitance, devices = [], None, None, Decimal(0), 0
    for number_, line in logical_lines(text):
        where = f"line {number_}"
        if not line or line.startswith("*"):
            continue
        word = line.split()[0].lower()
        if word == ".subckt":
            if subckt is not None:
                raise NetlistError(f"{where}: a second .subckt; the netlist must be flat")
            if len(line.split()) < 2:
                raise NetlistError(f"{where}: .subckt without a name")
            subckt = line
            continue
        if word == ".ends":
            if subckt is None or ends is not None:
                raise NetlistError(f"{where}: .ends without its .subckt")
            ends = line
            continue
        if word == ".end":
            continue
        if word.startswith("."):
            raise NetlistError(f"{where}: unknown control line '{word}'")
        if subckt is None or ends is not None:
            raise NetlistError(f"{where}: element outside the .subckt")
        kind = word[0]
        if kind in "xm":
            mos = parse_device(line, where)
            devices += 1
            items.append(("mos", mos) if mos else ("keep", line))
        elif kind in "cr":
            fields = line.split()
            if len(fields) < 4 or "=" in fields[3]:
                raise NetlistError(f"{where}: element {fields[0]} needs two nets and a value")
            try:
                value = number(fields[3])
            except NetlistError as error:
                raise NetlistError(f"{where}: {error}") from None
            if kind == "c":
                capacitance += value
            items.append(("keep", line))
        else:
            raise NetlistError(f"{where}: unknown element '{line.split()[0]}'")
    if subckt is None:
        raise NetlistError("no .subckt")
    if ends is None:
        raise NetlistError("no .ends")
    if devices == 0:
        raise NetlistError("no devices")
    return items, subckt, ends, capacitance


def merge(text):
    """Reduced netlist text, and a summary of what was done."""
    items, subckt, ends, capacitance = parse(text)
    groups, order, dropped, mos_in, kept = {}, [], [], 0, 0
    for kind, item in items:
        if kind != "mos":
            order.append(("keep", item))
            kept += item[0].lower() == "x"
            continue
        mos_in += 1
        if item.dummy():
            dropped.append(item)
            order.append(("drop", item))
            continue
        key = item.key()
        if key not in groups:
            groups[key] = [item]
            order.append(("group", key))
        else:
            groups[key].append(item)

    lines = [f"* {subckt.split()[1]}: parallel fingers merged, shorted dummies dropped", subckt]
    for kind, item in order:
        if kind == "keep":
            lines.append(item)
        elif kind == "drop":
            if item.g == item.d:
                how = f"drain, source and gate on {item.d}, body on {item.b}"
            else:
                how = f"drain and source on {item.d}, gate tied off to body {item.b}"
            lines.append(f"* dropped shorted dummy {item.name} ({item.model}): {how}")
        else:
            lines.append(device_line(groups[item]))
    lines.append(ends)
    summary = {"mos_in": mos_in, "mos_out": len(groups), "dropped": [m.name for m in dropped],
               "other_devices": kept, "capacitance": capacitance}
    return "\n".join(lines) + "\n", summary


def device_line(members):
    """One device for identical parallel fingers: m their count, areas their mean."""
    first = members[0]
    count = sum(mos.mult for mos in members)
    totals = {key: Decimal(0) for key in AREAS}
    given = set(AREAS)
    for mos in members:
        areas = dict(mos.areas)
        if mos.d != first.d:
            for a, b in (("ad", "as"), ("pd", "ps")):
                areas[a], areas[b] = areas.get(b), areas.get(a)
        for key in AREAS:
            if areas.get(key) is None:
                given.discard(key)
            else:
                totals[key] += areas[key] * mos.mult
    fields = [first.name, first.d, first.g, first.s, first.b, first.model,
              f"w={spice(first.w)}", f"l={spice(first.l)}"]
    if first.nf is not None:
        fields.append(f"nf={spice(first.nf)}")
    fields.append(f"m={spice(count)}")
    with localcontext() as context:
        context.prec = 12
        fields += [f"{key}={spice(totals[key] / count)}" for key in AREAS if key in given]
    fields += [f"{key}={value}" for key, value in first.params.items()]
    return " ".join(fields)


def main(argv):
    if len(argv) != 3:
        print("usage: merge_fingers.py INPUT OUTPUT", file=sys.stderr)
        return 2
    source, target = argv[1], argv[2]
    try:
        with open(source) as handle:
            text = handle.read()
        result, summary = merge(text)
    except OSError as error:
        print(f"merge_fingers: {source}: {error.strerror}", file=sys.stderr)
        return 1
    except NetlistError as error:
        print(f"merge_fingers: {source}: {error}", file=sys.stderr)
        return 1
    with open(target, "w") as handle:
        handle.write(result)
    dropped = ", ".join(summary["dropped"]) or "none"
    print(f"merge_fingers: {summary['mos_in']} MOS to {summary['mos_out']}, "
          f"shorted dummies dropped: {dropped}; {summary['other_devices']} other devices "
          f"and {spice(summary['capacitance'] * Decimal('1e15'))} fF of capacitors kept")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
