#!/usr/bin/env python3
"""Turns the figure lines of signoff sim logs into Markdown tables, one for each bench, or
the command logs of a mismatch run into one table of its samples, or a peak sweep's log
into a table of its floors."""

import re
import sys
from pathlib import Path

NUMBER = r"-?[0-9.]+(?:e[-+]?[0-9]+)?"
# "switch_on ss_hot vdd=1.0: hs_h_on=36.797, ..." or "drain ff_cold: drain_na=81.2, ..."
LINE = re.compile(r"^(?P<bench>[a-z0-9_]+) (?P<where>[a-z0-9_]+(?: [a-z0-9_]+=[-0-9.]+)*): (?P<figures>.+)$")
FIGURE = re.compile(rf"^(?P<name>[a-z0-9_]+)=(?P<value>{NUMBER})$")
# "peaks tt vpk_l=1.0: the command of bench peaks exited with 1: ...; see .../command.log"
FAILED = "the command of bench "

ROOT = Path(__file__).resolve().parent.parent


class RecordError(ValueError):
    pass


def parse(lines):
    """{bench: [(where, {figure: value})]} from the lines that carry figures.

    A run whose command failed stands as (where, None).
    """
    benches = {}
    for line in lines:
        match = LINE.match(line.strip())
        if match and match.group("figures").startswith(FAILED):
            benches.setdefault(match.group("bench"), []).append((match.group("where"), None))
            continue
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
        if figures is None:
            cells = ["failed"] * len(names)
        else:
            cells = [f"{figures[name]:g}" if name in figures else "missing" for name in names]
        lines.append(f"| {where} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def sweep(rows):
    """(parameter, {corner: [(value, figures)]}, {value: as written}) of rows that each name a
    corner and one swept value."""
    parameters = set()
    cases = {}
    written = {}
    for where, figures in rows:
        words = where.split()
        if len(words) != 2 or words[1].count("=") != 1:
            raise RecordError(f"{where!r} names no corner and one swept value")
        parameter, text = words[1].split("=")
        try:
            value = float(text)
        except ValueError:
            raise RecordError(f"{where!r}: {text!r} is not a number") from None
        parameters.add(parameter)
        cases.setdefault(words[0], []).append((value, figures))
        written[value] = text
    if len(parameters) != 1:
        raise RecordError("the rows sweep " + (", ".join(sorted(parameters)) or "nothing"))
    return parameters.pop(), cases, written


def floors_table(rows, flags):
    """Lowest swept value at which each flag holds at its target, for each corner."""
    sys.path.insert(0, str(ROOT / "benches"))
    import measure
    import peaks

    parameter, cases, written = sweep(rows)
    lines = ["| Corner | " + " | ".join(f"lowest {parameter} with {flag}" for flag in flags) + " | failed |",
             "|---|" + "---|" * (len(flags) + 1)]
    for corner, corner_cases in cases.items():
        cells = []
        for flag in flags:
            try:
                value = peaks.floor(corner_cases, flag)
            except measure.MeasureError as error:
                raise RecordError(f"{corner}: {error}") from None
            cells.append("none in the sweep" if value is None else written[value])
        failed = [written[value] for value, figures in corner_cases if figures is None]
        lines.append(f"| {corner} | " + " | ".join(cells) + " | " + (", ".join(failed) or "none") + " |")
    return "\n".join(lines)


# "eff_pct = 96.7303" in a bench command's log
SAMPLE_FIGURE = re.compile(rf"^(?P<name>[a-z0-9_]+) = (?P<value>{NUMBER})$")
# build/mismatch/spec/efficiency_l/ss_cold_sample_7/command.log
SAMPLE_FOLDER = re.compile(r"^(?P<corner>[a-z0-9_]+)_sample_(?P<sample>[0-9]+)$")


def sample_figures(text):
    """{figure: value} from the last "name = value" lines of one command log."""
    figures = {}
    for line in text.splitlines():
        match = SAMPLE_FIGURE.match(line.strip())
        if match:
            figures[match.group("name")] = float(match.group("value"))
    if not figures:
        raise RecordError("no figure lines")
    return figures


def samples(spec_dir, names):
    """[(bench, corner, sample, {figure: value})] of every sample folder, in order."""
    rows = []
    for bench_dir in sorted(path for path in Path(spec_dir).iterdir() if path.is_dir()):
        for folder in bench_dir.iterdir():
            match = SAMPLE_FOLDER.match(folder.name)
            if not match:
                continue
            log = folder / "command.log"
            if not log.is_file():
                raise RecordError(f"no command log in {folder}")
            try:
                figures = sample_figures(log.read_text())
            except RecordError as error:
                raise RecordError(f"{log}: {error}") from None
            missing = [name for name in names if name not in figures]
            if missing:
                raise RecordError(f"{log}: no {', '.join(missing)}")
            rows.append((bench_dir.name, match.group("corner"), int(match.group("sample")), figures))
    if not rows:
        raise RecordError(f"no sample folders under {spec_dir}")
    return sorted(rows, key=lambda row: row[:3])


def samples_table(rows, names):
    lines = ["| Bench | Corner | Sample | " + " | ".join(names) + " |", "|---|---|---|" + "---|" * len(names)]
    for bench, corner, sample, figures in rows:
        cells = [f"{figures[name]:g}" for name in names]
        lines.append(f"| {bench} | {corner} | {sample} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main(arguments):
    if len(arguments) == 3 and arguments[0] == "samples":
        try:
            names = arguments[2].split(",")
            print(samples_table(samples(arguments[1], names), names))
        except (RecordError, OSError) as error:
            print(f"record: {error}", file=sys.stderr)
            return 1
        return 0
    if len(arguments) == 3 and arguments[0] == "floors":
        try:
            benches = parse(sys.stdin.read().splitlines())
            if arguments[1] not in benches:
                raise RecordError(f"no lines of bench {arguments[1]}")
            print(f"floors:\n\n{floors_table(benches[arguments[1]], arguments[2].split(','))}")
        except RecordError as error:
            print(f"record: {error}", file=sys.stderr)
            return 1
        return 0
    if len(arguments) < 2 or len(arguments) % 2:
        print("usage: record.py BENCH FIGURE,FIGURE... [BENCH FIGURES...] < LOGS\n"
              "       record.py samples SPEC_DIR FIGURE,FIGURE...\n"
              "       record.py floors BENCH FLAG,FLAG... < LOGS", file=sys.stderr)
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
