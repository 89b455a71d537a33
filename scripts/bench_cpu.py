#!/usr/bin/env python3
"""Adds up the analysis CPU time that each ngspice run of a sign-off run reports, bench by bench.

usage: bench_cpu.py SPEC_FOLDER [SPEC_FOLDER ...]

Every deck ends with `rusage time`, which prints "Total analysis time (seconds) = N" into its run.log.
A command bench is timed by the ngspice runs that it starts in its run folder, whose logs report the same
line; one that starts none (Icarus, the flow) is listed as not timed.
ngspice restarts that time at every `reset`, so a deck that resets its circuit also reports just before
each reset, and the reports of one run add up. The time spent reading the netlist is not in that figure.
"""

import pathlib
import re
import sys

LINE = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)\s*$")


class CpuError(Exception):
    pass


def run_seconds(log):
    """The analysis time of one run: the sum of the times that its log reports."""
    found = []
    for line in log.read_text(errors="replace").splitlines():
        match = LINE.match(line.strip())
        if line.strip().startswith("Total analysis time") and not match:
            raise CpuError(f"{log}: unparsed line {line.strip()!r}")
        if match:
            try:
                found.append(float(match.group(1)))
            except ValueError as error:
                raise CpuError(f"{log}: unparsed time {match.group(1)!r}") from error
    if not found:
        raise CpuError(f"{log} reports no analysis time")
    return sum(found)


def command_seconds(folder):
    """Analysis time of the ngspice runs that a command bench left in its run folder, or None."""
    found = []
    for log in sorted(pathlib.Path(folder).glob("*.log")):
        if log.name == "command.log":
            continue
        if any(line.strip().startswith("Total analysis time") for line in log.read_text(errors="replace").splitlines()):
            found.append(run_seconds(log))
    return sum(found) if found else None


def bench_seconds(folder):
    """{bench: (runs, seconds, command)} for one sign-off spec folder (SPEC/BENCH/RUN/run.log).

    A command bench leaves command.log instead, and is timed by the ngspice runs that it started, or
    its seconds are None.
    """
    folder = pathlib.Path(folder)
    logs = sorted(folder.glob("*/*/run.log"))
    commands = sorted(log for log in folder.glob("*/*/command.log") if not (log.parent / "run.log").exists())
    if not logs and not commands:
        raise CpuError(f"{folder} holds no run logs")
    result = {}
    for log in logs:
        bench = log.parent.parent.name
        runs, seconds, command = result.get(bench, (0, 0.0, False))
        if command:
            raise CpuError(f"{bench} holds both deck and command runs")
        result[bench] = (runs + 1, seconds + run_seconds(log), False)
    for log in commands:
        bench = log.parent.parent.name
        runs, seconds, command = result.get(bench, (0, 0.0, True))
        if not command:
            raise CpuError(f"{bench} holds both deck and command runs")
        started = command_seconds(log.parent)
        if runs and (seconds is None) != (started is None):
            raise CpuError(f"{bench} started ngspice in some runs and not in others")
        result[bench] = (runs + 1, None if started is None else seconds + started, True)
    return result


def table(results):
    lines = ["| Bench | Runs | Analysis CPU (min) |", "|---|---|---|"]
    decks = {bench: value for bench, value in results.items() if not value[2]}
    commands = {bench: value for bench, value in results.items() if value[2]}
    total = 0.0
    for bench, (runs, seconds, _) in sorted(decks.items(), key=lambda item: -item[1][1]):
        lines.append(f"| {bench} | {runs} | {seconds / 60:.1f} |")
        total += seconds
    lines.append(f"| all decks | {sum(runs for runs, _, _ in decks.values())} | {total / 60:.1f} |")
    timed = {bench: value for bench, value in commands.items() if value[1] is not None}
    for bench, (runs, seconds, _) in sorted(timed.items(), key=lambda item: -item[1][1]):
        lines.append(f"| {bench} | {runs} | {seconds / 60:.1f} (the ngspice runs that the command started) |")
    for bench, (runs, _, _) in sorted(commands.items()):
        if bench not in timed:
            lines.append(f"| {bench} | {runs} | not timed (command bench) |")
    if timed:
        everything = total + sum(seconds for _, seconds, _ in timed.values())
        lines.append(f"| all ngspice runs | {sum(runs for runs, _, _ in decks.values()) + sum(runs for runs, _, _ in timed.values())} "
                     f"| {everything / 60:.1f} |")
    return "\n".join(lines)


def main():
    if len(sys.argv) < 2:
        sys.exit(__doc__)
    results = {}
    try:
        for folder in sys.argv[1:]:
            for bench, value in bench_seconds(folder).items():
                key = f"{pathlib.Path(folder).parent.name}/{bench}"
                results[key] = value
    except CpuError as error:
        sys.exit(f"bench_cpu: {error}")
    print(table(results))


if __name__ == "__main__":
    main()
