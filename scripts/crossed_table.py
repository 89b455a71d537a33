#!/usr/bin/env python3
"""Turns the spec/values.csv of a crossed-corner run into the results table of doc/crossed_corners.rst.

usage: crossed_table.py VALUES.csv CONFIG.toml [--record RECORD.rst --commit SHA [--cpu-seconds N] [--local-changes]]
"""

import argparse
import csv
import dataclasses
import math
import pathlib
import sys
import tomllib

START = ".. crossed results start: written by scripts/crossed_table.py"
END = ".. crossed results end"
HEADER = ["row", "where", "value", "unit", "netlist"]


class TableError(Exception):
    pass


@dataclasses.dataclass
class Row:
    name: str
    unit: str
    least: float | None = None
    most: float | None = None

    def limit(self):
        words = []
        if self.least is not None:
            words.append(f"at least {self.least:g}")
        if self.most is not None:
            words.append(f"at most {self.most:g}")
        return ", ".join(words)

    def shortfall(self, value):
        """How far a value lies outside the limit; zero or less is met."""
        gaps = []
        if self.least is not None:
            gaps.append(self.least - value)
        if self.most is not None:
            gaps.append(value - self.most)
        return max(gaps)


def read_config(path):
    try:
        config = tomllib.loads(pathlib.Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"{path}: {error}") from error
    corners = [corner["name"] for corner in config.get("corner", [])]
    rows = []
    for spec in config.get("spec", []):
        row = Row(spec["name"], spec.get("unit", ""), spec.get("min"), spec.get("max"))
        if row.least is None and row.most is None:
            raise TableError(f"{path}: row {row.name} has no limit")
        rows.append(row)
    if not corners or not rows:
        raise TableError(f"{path}: no corners or no rows")
    return corners, rows


def read_values(path, corners, rows):
    names = {row.name for row in rows}
    values = {}
    netlists = set()
    try:
        with open(path, newline="") as stream:
            reader = csv.reader(stream)
            if next(reader, None) != HEADER:
                raise TableError(f"{path}: not a sign-off values table")
            for number, line in enumerate(reader, start=2):
                if len(line) != len(HEADER):
                    raise TableError(f"{path}:{number}: {len(line)} fields")
                name, where, text, _, netlist = line
                if name not in names or where not in corners:
                    raise TableError(f"{path}:{number}: row {name} at {where} is not in the configuration")
                try:
                    value = float(text)
                except ValueError:
                    raise TableError(f"{path}:{number}: {text!r} is not a number") from None
                if not math.isfinite(value) or (name, where) in values:
                    raise TableError(f"{path}:{number}: {text} for {name} at {where}")
                values[name, where] = value
                netlists.add(netlist)
    except OSError as error:
        raise TableError(str(error)) from error
    return values, netlists


def worst(row, corners, values):
    """The corner whose value lies furthest outside the limit, or least inside it."""
    measured = [(values[row.name, corner], corner) for corner in corners if (row.name, corner) in values]
    if not measured:
        return None
    return max(measured, key=lambda pair: row.shortfall(pair[0]))


def misses(corners, rows, values):
    found = []
    for row in rows:
        for corner in corners:
            value = values.get((row.name, corner))
            if value is None or row.shortfall(value) > 0:
                found.append((row, corner, value))
    return found


def cell(row, value):
    if value is None:
        return "no value"
    text = f"{value:.4g}"
    return f"**{text}**" if row.shortfall(value) > 0 else text


def line(entries, widths):
    return "  ".join(entry.ljust(width) for entry, width in zip(entries, widths)).rstrip()


def render(corners, rows, values, netlists, description):
    if netlists == {"schematic"}:
        description += " Every figure comes from the schematic netlist."
    elif netlists:
        description += f" Figures come from these netlists: {', '.join(sorted(netlists))}."
    header = ["Row", "Unit", "Limit", *corners, "Worst"]
    body = []
    for row in rows:
        pick = worst(row, corners, values)
        last = f"{cell(row, pick[0])} ({pick[1]})" if pick else "no value"
        body.append([row.name, row.unit, row.limit(), *(cell(row, values.get((row.name, corner))) for corner in corners), last])

    # a simple table keeps one row a line, so a later run shows up as a short diff
    widths = [max(len(entries[column]) for entries in [header, *body]) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [description, "", rule, line(header, widths), rule, *(line(entries, widths) for entries in body), rule, ""]

    found = misses(corners, rows, values)
    if not found:
        lines.append("Every row is met at every crossed corner.")
    else:
        lines.append(f"Misses ({len(found)}), in bold above:")
        lines.append("")
        for row, corner, value in found:
            if value is None:
                lines.append(f"- ``{row.name}`` at ``{corner}``: no value, so the run failed.")
            else:
                lines.append(f"- ``{row.name}`` at ``{corner}``: {value:.4g} {row.unit}, against {row.limit()}.")
    return "\n".join(lines)


def describe(commit, cpu_seconds, local_changes, jobs=2):
    text = f"From ``signoff run corners/crossed.toml -j {jobs}`` on commit {commit}"
    if local_changes:
        text += ", with local changes under ``ip/`` or ``benches/``"
    if cpu_seconds is not None:
        text += f", {cpu_seconds / 60:.0f} CPU minutes with at most {jobs} simulations at a time"
    return text + "."


def write_record(path, block):
    record = pathlib.Path(path)
    text = record.read_text()
    head, _, rest = text.partition(START)
    _, found, tail = rest.partition(END)
    if not found:
        raise TableError(f"{path} has no results markers")
    record.write_text(f"{head}{START}\n\n{block}\n\n{END}{tail}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="results table of a crossed-corner run")
    parser.add_argument("values")
    parser.add_argument("config")
    parser.add_argument("--record")
    parser.add_argument("--commit", default="(not given)")
    parser.add_argument("--cpu-seconds", type=float)
    parser.add_argument("--local-changes", action="store_true")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    try:
        corners, rows = read_config(args.config)
        values, netlists = read_values(args.values, corners, rows)
        block = render(corners, rows, values, netlists, describe(args.commit, args.cpu_seconds, args.local_changes, args.jobs))
        if args.record:
            write_record(args.record, block)
        else:
            print(block)
    except TableError as error:
        sys.exit(f"crossed_table: {error}")


if __name__ == "__main__":
    main()
