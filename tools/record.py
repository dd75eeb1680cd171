#!/usr/bin/env python3
"""Turns the figure lines of signoff sim logs into Markdown tables, one for each bench."""

import re
import sys

# "switch_on ss_hot vdd=1.0: hs_h_on=36.797, ..." or "drain ff_cold: drain_na=81.2, ..."
LINE = re.compile(r"^(?P<bench>[a-z0-9_]+) (?P<where>[a-z0-9_]+(?: [a-z0-9_]+=[-0-9.]+)*): (?P<figures>.+)$")
FIGURE = re.compile(r"^(?P<name>[a-z0-9_]+)=(?P<value>-?[0-9.]+(?:e[-+]?[0-9]+)?)$")


class RecordError(ValueError):
    pass


def parse(lines):
    """{bench: [(where, {figure: value})]} from the lines that carry figures."""
    benches = {}
    for line in lines:
        match = LINE.match(line.strip())
        if not match or "=" not in match.group("figures"):
            continue
        figures = {}
        for item in match.group("figures").split(", "):
            figure = FIGURE.match(item.strip())
            if not figure:
                raise RecordError(f"unparsed figure {item!r} in: {line.strip()}")
            figures[figure.group("name")] = float(figure.group("value"))
        benches.setdefault(match.group("bench"), []).append((match.group("where"), figures))
    if not benches:
        raise RecordError("no figure lines")
    return benches


def table(rows, names):
    lines = ["| Corner | " + " | ".join(names) + " |", "|---|" + "---|" * len(names)]
    for where, figures in rows:
        cells = [f"{figures[name]:g}" if name in figures else "missing" for name in names]
        lines.append(f"| {where} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main(arguments):
    if len(arguments) < 2 or len(arguments) % 2:
        print("usage: record.py BENCH FIGURE,FIGURE... [BENCH FIGURES...] < LOGS", file=sys.stderr)
        return 2
    try:
        benches = parse(sys.stdin.read().splitlines())
        for bench, names in zip(arguments[::2], arguments[1::2]):
            if bench not in benches:
                raise RecordError(f"no lines of bench {bench}")
            print(f"{bench}:\n\n{table(benches[bench], names.split(','))}\n")
    except RecordError as error:
        print(f"record: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
